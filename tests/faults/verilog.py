"""Deliberate test bugs in Verilog (the register's RTL and gate-level netlists), made on copies
at test time.  The first line of each copy is a comment that says it is a deliberate test bug
and what it changes; apply=False makes the same copy the same way, unedited (a test control)."""
from __future__ import annotations

import re
from pathlib import Path

from . import netlist as _n


class FaultError(RuntimeError):
    pass


def _write(dst: Path, text: str, what: str, apply: bool) -> Path:
    return _n.write(dst, text, what, apply, comment="//")


def crossed_d(src: Path, dst: Path, apply: bool = True) -> tuple[Path, str]:
    """The D connections of the first two flip-flops whose D nets differ swapped (two wires
    crossed in the netlist).  Returns (dst, what)."""
    net = Path(src).read_text()
    flops = list(re.finditer(r"sg13g2_df\w+\s+(\S+)\s*\((.*?)\);", net, re.S))
    pairs = [(f, re.search(r"\.D\(([^)]*)\)", f.group(2))) for f in flops]
    pairs = [(f, d) for f, d in pairs if d]
    for i in range(len(pairs)):
        for j in range(i + 1, len(pairs)):
            (fa, da), (fb, db) = pairs[i], pairs[j]
            if da.group(1) != db.group(1):
                a0, b0 = fa.start(2) + da.start(1), fb.start(2) + db.start(1)
                a1, b1 = a0 + len(da.group(1)), b0 + len(db.group(1))
                out = net[:a0] + db.group(1) + net[a1:b0] + da.group(1) + net[b1:]
                what = (f"D of {fa.group(1)} ({da.group(1)}) swapped with D of {fb.group(1)} "
                        f"({db.group(1)})")
                return _write(dst, out if apply else net, what, apply), what
    raise FaultError("no two flip-flops with different D nets")


def replace_once(src: Path, dst: Path, old: str, new: str, what: str, apply: bool = True) -> Path:
    """`old` (found exactly once) replaced by `new`."""
    text = Path(src).read_text()
    if text.count(old) != 1:
        raise FaultError(f"{src}: {old!r} found {text.count(old)} times, not once")
    return _write(dst, text.replace(old, new) if apply else text, what, apply)
