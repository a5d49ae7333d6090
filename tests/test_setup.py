"""The set-up check fails loudly when PDK_ROOT points nowhere, when PDK names another kit, and
names every missing tool."""
import os
import subprocess
import sys

from conftest import ROOT


def _run(args, **envmod):
    env = dict(os.environ, **envmod)
    return subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True)


def test_env_module_names_missing_pdk():
    p = _run([sys.executable, "-m", "ringvco.env"], PDK_ROOT="/nonexistent/pdk")
    assert p.returncode == 1
    assert "PDK_ROOT=/nonexistent/pdk" in p.stderr and "ihp-sg13g2" in p.stderr


def test_make_setup_check_stops_with_message():
    p = _run(["make", "-s", "setup-check", "PDK_ROOT=/nonexistent/pdk"])
    assert p.returncode != 0
    assert "PDK_ROOT" in (p.stdout + p.stderr)


def test_env_ok_on_this_machine():
    p = _run([sys.executable, "-m", "ringvco.env"])
    assert p.returncode == 0, p.stderr


def test_env_names_a_missing_flow_home_openroad_and_kit_python(tmp_path):
    """FLOW_HOME unset, openroad not on PATH, and a Python for the kit decks that cannot import
    klayout: each named (the venv's Python is tried first, so it is replaced here by a bare one)."""
    bare = tmp_path / "bin"
    bare.mkdir()
    for tool in ("ngspice", "xschem", "magic", "klayout", "netgen", "yosys", "iverilog", "vvp"):
        (bare / tool).symlink_to(subprocess.run(["which", tool], capture_output=True, text=True).stdout.strip())
    code = ("import sys; sys.executable = '/usr/bin/false'; from ringvco import env; "
            "print('\\n'.join(env.check()))")
    p = _run([sys.executable, "-c", code], FLOW_HOME="", PATH=str(bare), PYTHON_EXE="/nonexistent/python")
    out = p.stdout
    assert "tool 'openroad' not found" in out, out
    assert "FLOW_HOME is not set" in out, out
    assert "PYTHON_EXE=/nonexistent/python" in out and "klayout.db" in out, out


def test_jobs_is_the_one_worker_count():
    code = "from ringvco import env, ngspice; print(env.jobs(), ngspice.workers())"
    assert _run([sys.executable, "-c", code], JOBS="3").stdout.split() == ["3", "3"]
    p = _run([sys.executable, "-c", code], JOBS="many")
    assert p.returncode != 0 and "JOBS='many'" in p.stderr


def test_make_exports_jobs_from_nproc():
    show = ["make", "-s", "--no-print-directory", "--eval", "show-jobs: ; @echo $$JOBS", "show-jobs"]
    nproc = subprocess.run(["nproc"], capture_output=True, text=True).stdout.strip()
    env = {k: v for k, v in os.environ.items() if k not in ("JOBS", "MAKEFLAGS", "MFLAGS")}
    run = lambda a: subprocess.run(a, cwd=ROOT, env=env, capture_output=True, text=True).stdout.strip()
    assert run(show) == nproc
    assert run(show + ["JOBS=3"]) == "3"


def test_env_refuses_another_kit():
    """A wrong-kit set-up (PDK=nokit, a kit that is not on any machine here) is refused by name,
    run directly and through make (a command-line PDK overrides the Makefile's export)."""
    p = _run([sys.executable, "-m", "ringvco.env"], PDK="nokit")
    assert p.returncode == 1 and "PDK=nokit names another kit" in p.stderr, p.stderr
    p = _run(["make", "-s", "setup-check", "PDK=nokit"])
    assert p.returncode != 0 and "PDK=nokit names another kit" in (p.stdout + p.stderr)
