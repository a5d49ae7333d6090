"""Set-up check: the EDA tools and the IHP SG13G2 kit must be present.

`python -m ringvco.env` exits 1 with a message naming everything that is missing.
The project always sets PDK=ihp-sg13g2 itself (the machines default to sky130A).
"""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

PDK = "ihp-sg13g2"
TOOLS = ("ngspice", "xschem", "magic", "klayout", "netgen", "yosys", "iverilog", "vvp", "openroad")
KIT_PY_MODULES = ("klayout.db", "pandas", "docopt")     # what the kit's run_drc.py/run_lvs.py import


class SetupError(RuntimeError):
    """Raised when a tool or the process kit is missing."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SetupError("PDK_ROOT is not set: export PDK_ROOT=<dir holding ihp-sg13g2> (e.g. /opt/pdk)")
    kit = Path(root) / PDK
    if not kit.is_dir():
        raise SetupError(f"PDK_ROOT={root}: no {PDK} kit there ({kit} does not exist)")
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SetupError(f"PDK_ROOT={root}: kit incomplete, {init} missing")
    return Path(root)


def pdk_name() -> str:
    """The kit this project is built on.  $PDK, when set, must name it: a set-up that points
    the tools at another kit is refused (the Makefile exports PDK itself)."""
    v = os.environ.get("PDK", "").strip()
    if v and v != PDK:
        raise SetupError(f"PDK={v} names another kit: this project is built on {PDK} only "
                         f"(the Makefile exports PDK; outside make, export it yourself)")
    return PDK


def kit_dir() -> Path:
    return pdk_root() / PDK


def jobs() -> int:
    """The worker count of every parallel runner (ngspice processes, cells checked at once, the
    tests' planted bugs and their controls, the register's place and route), defined here once: $JOBS when set (the Makefile exports it),
    else the CPUs this process may run on (what `nproc` prints)."""
    v = os.environ.get("JOBS", "").strip()
    if v:
        try:
            n = int(v)
        except ValueError:
            raise SetupError(f"JOBS={v!r} is not a whole number of workers") from None
        if n < 1:
            raise SetupError(f"JOBS={n}: at least one worker")
        return n
    return max(1, len(os.sched_getaffinity(0)))


def sim_env() -> dict:
    """Environment for every tool run: PDK_ROOT checked, PDK forced to ihp-sg13g2."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK
    return env


def _imports(py: str) -> bool:
    import subprocess
    try:
        return subprocess.run([py, "-c", "import " + ", ".join(KIT_PY_MODULES)],
                              capture_output=True).returncode == 0
    except OSError:             # no such interpreter
        return False


def kit_python() -> str:
    """The Python that runs the kit's KLayout decks: this one (the project's .venv, which gets
    klayout, pandas and docopt from requirements.txt), else $PYTHON_EXE.  Named when neither
    can import them."""
    for py in (sys.executable, os.environ.get("PYTHON_EXE", "")):
        if py and _imports(py):
            return py
    raise SetupError(f"no Python imports {', '.join(KIT_PY_MODULES)} for the kit's run_drc.py/"
                     f"run_lvs.py: {sys.executable} (install requirements.txt into it: `make venv`) "
                     f"nor PYTHON_EXE={os.environ.get('PYTHON_EXE') or '(unset)'}")


def flow_home() -> Path:
    """OpenROAD-flow-scripts' flow/ directory ($FLOW_HOME), for the register's place and route."""
    fh = os.environ.get("FLOW_HOME", "")
    if not fh:
        raise SetupError("FLOW_HOME is not set: export FLOW_HOME=<OpenROAD-flow-scripts>/flow "
                         "(the trim register's place and route)")
    if not (Path(fh) / "Makefile").is_file() or not (Path(fh) / "platforms" / PDK).is_dir():
        raise SetupError(f"FLOW_HOME={fh}: no OpenROAD-flow-scripts flow with the {PDK} platform there")
    return Path(fh)


def check(tools=TOOLS) -> list[str]:
    """Return a list of problems (empty when everything is present)."""
    problems = [f"tool '{t}' not found on PATH" for t in tools if shutil.which(t) is None]
    for fn in (pdk_name, pdk_root, flow_home, kit_python, jobs):
        try:
            fn()
        except SetupError as e:
            problems.append(str(e))
    return problems


def main() -> int:
    problems = check()
    if problems:
        print("SET-UP CHECK FAILED:", file=sys.stderr)
        for p in problems:
            print(f"  - {p}", file=sys.stderr)
        return 1
    print(f"set-up ok: tools {', '.join(TOOLS)}; kit {kit_dir()}; PDK={PDK}; FLOW_HOME {flow_home()}; "
          f"kit-deck Python {kit_python()}; {jobs()} worker(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
