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
TOOLS = ("ngspice", "xschem", "magic", "klayout", "netgen", "yosys", "iverilog", "vvp")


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


def kit_dir() -> Path:
    return pdk_root() / PDK


def sim_env() -> dict:
    """Environment for every tool run: PDK_ROOT checked, PDK forced to ihp-sg13g2."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK
    return env


def check(tools=TOOLS) -> list[str]:
    """Return a list of problems (empty when everything is present)."""
    problems = [f"tool '{t}' not found on PATH" for t in tools if shutil.which(t) is None]
    try:
        pdk_root()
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
    print(f"set-up ok: tools {', '.join(TOOLS)}; kit {kit_dir()}; PDK={PDK}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
