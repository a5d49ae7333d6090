"""The corner set (defined once in spec/corners.csv, with reasons)."""
from __future__ import annotations

import csv
from dataclasses import dataclass

from .paths import CORNERS_CSV


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    temp_c: float
    vdd: float
    set: str
    reason: str

    def lib_lines(self, mismatch: bool = False) -> str:
        sfx = "_mismatch" if mismatch else ""
        return (f".lib cornerMOSlv.lib {self.mos}{sfx}\n.lib cornerRES.lib {self.res}{sfx}\n"
                f".lib cornerCAP.lib {self.cap}{sfx}\n.temp {self.temp_c:g}\n")


def load() -> dict[str, Corner]:
    with open(CORNERS_CSV, newline="") as f:
        rows = list(csv.DictReader(f))
    out = {}
    for r in rows:
        out[r["name"]] = Corner(r["name"], r["mos"], r["res"], r["cap"], float(r["temp_c"]),
                                float(r["vdd"]), r["set"], r["reason"])
    return out


def names(which: str = "all") -> list[str]:
    """'ci' -> the corners CI checks (tt + extremes); 'full'/'all' -> every corner."""
    c = load()
    if which == "ci":
        return [n for n, k in c.items() if k.set == "ci"]
    if which in ("full", "all"):
        return list(c)
    wanted = [w.strip() for w in which.split(",") if w.strip()]
    bad = [w for w in wanted if w not in c]
    if bad:
        raise ValueError(f"unknown corner(s) {bad}; defined: {list(c)}")
    return wanted
