"""Deliberate test bugs in GDS copies of the real generated layouts (plant_layout.py, run in
KLayout batch mode).  plant(..., apply=False) makes the control: the same copy made the same
way, unedited."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from ringvco import env

SCRIPT = Path(__file__).with_name("plant_layout.py")


def plant(gds: Path, out: Path, cell: str, fault: str, apply: bool = True, mag: bool = True,
          **kw) -> str:
    """Write the copy `out` of `gds` (the bug, or with apply=False its control); returns the
    script's line naming what it changed.  mag: also copy the cell's Magic view beside `out`
    (the faults touch no port, and the LVS gate reads the layout's port order from it)."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    cmd = ["klayout", "-b", "-rd", f"gds={gds}", "-rd", f"out={out}", "-rd", f"cell={cell}",
           "-rd", f"fault={fault}", "-rd", f"apply={1 if apply else 0}"]
    for k, v in kw.items():
        cmd += ["-rd", f"{k}={v}"]
    cmd += ["-r", str(SCRIPT)]
    p = subprocess.run(cmd, capture_output=True, text=True, env=env.sim_env())
    if p.returncode != 0 or not out.is_file():
        raise RuntimeError(f"plant_layout {fault} failed: {p.stdout[-1500:]}{p.stderr[-1500:]}")
    if mag and Path(gds).with_suffix(".mag").is_file():
        shutil.copy(Path(gds).with_suffix(".mag"), out.with_suffix(".mag"))
    return p.stdout.strip().splitlines()[-1]

