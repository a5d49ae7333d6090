"""The set-up check fails loudly when PDK_ROOT points nowhere."""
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
