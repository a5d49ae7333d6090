"""The 50-ohm output buffer's xschem schematic and symbol, written from ringvco.design.BUF.

    python -m ringvco.buf50        # write xschem/buf50.{sch,sym} and netlist it

Topology (docs/buf50.md): two-stage tapered inverter chain (x4 per stage) into a CMOS
output inverter with a series rppd resistor (source-terminated driver); the pad is
driven through the resistor.  Only kit devices; no ideal element.  The core's netlist
is not touched (separate cell).
"""
from __future__ import annotations

import sys
from pathlib import Path

from .cells import nmos, pmos
from .design import BUF as B
from .xschem import Schematic, netlist

RPPD = "sg13g2_pr/rppd.sym"


def buf50() -> Schematic:
    s = Schematic("buf50", ports=[("in", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")])
    s.comment("50-ohm output buffer: inverters x1 -> x4 -> x16 (tapered), series rppd R_S "
              "(source termination) to the pad; drives external 50 ohm, AC coupled")
    L = B["L"]
    nmos(s, "MN1", "a1", "in", "vss", "vss", B["wn1"], L)
    pmos(s, "MP1", "a1", "in", "vdd", "vdd", B["wp1"], L)
    nmos(s, "MN2", "a2", "a1", "vss", "vss", B["wn2"], L, B["ng2"])
    pmos(s, "MP2", "a2", "a1", "vdd", "vdd", B["wp2"], L, B["ng2"])
    nmos(s, "MNO", "d", "a2", "vss", "vss", B["wno"], L, B["ngo"])
    pmos(s, "MPO", "d", "a2", "vdd", "vdd", B["wpo"], L, B["ngpo"])
    s.add(RPPD, f"name=RS w={B['rs_w']:g}e-6 l={B['rs_l']:g}e-6 model=rppd body=vss "
          f"spiceprefix=X b=0 m={B['rs_m']}", dict(P="d", M="out"))
    return s


def build_netlist() -> Path:
    buf50().write()
    return netlist("buf50")


if __name__ == "__main__":
    p = build_netlist()
    print(f"wrote xschem/buf50.sch, .sym; netlist {p}", file=sys.stderr)
    print(p.read_text())
