"""Divide-by-4 schematic and symbol (issue 6), written from ringvco.design.DIV.

    python -m ringvco.div4         # rewrite xschem/{tspc_div2,div4}.sch/.sym, netlist div4

Kept apart from ringvco.cells.CELLS so the core's schematics and netlist are unchanged.
Hierarchy: div4 -> input buffer, 2 x tspc_div2, inter-stage and output inverters.
Only kit devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim); no ideal element.
"""
from __future__ import annotations

import sys
from pathlib import Path

from .cells import inv, nmos, pmos
from .design import DIV as D
from .xschem import Schematic, netlist

CSYM = "sg13g2_pr/cap_cmim.sym"

CELLS_DIV = []


def _cell(f):
    CELLS_DIV.append(f)
    return f


@_cell
def tspc_div2():
    """TSPC positive-edge D flip-flop with D tied to its own output qb: toggles on every
    rising clk edge.  qb is a dynamic node while clk is low (held by its capacitance)."""
    s = Schematic("tspc_div2", ports=[("clk", "in"), ("qb", "out"),
                                      ("vdd", "inout"), ("vss", "inout")])
    s.comment("TSPC divide-by-2: 9-device true single-phase-clock D flip-flop, D = qb. "
              "Stage 1 (clk low: x = not D), stage 2 (clk low: precharge y; clk high: "
              "y = not x), stage 3 (clk high: qb = not y)")
    L = D["l"]
    w = {n: D[n] for n in ("wp1", "wp2", "wn1", "wp3", "wn2", "wn3", "wp4", "wn4", "wn5")}
    pmos(s, "MP1", "a", "qb", "vdd", "vdd", w["wp1"], L)
    pmos(s, "MP2", "x", "clk", "a", "vdd", w["wp2"], L)
    nmos(s, "MN1", "x", "qb", "vss", "vss", w["wn1"], L)
    pmos(s, "MP3", "y", "clk", "vdd", "vdd", w["wp3"], L)
    nmos(s, "MN2", "y", "x", "b", "vss", w["wn2"], L)
    nmos(s, "MN3", "b", "clk", "vss", "vss", w["wn3"], L)
    pmos(s, "MP4", "qb", "y", "vdd", "vdd", w["wp4"], L)
    nmos(s, "MN4", "qb", "clk", "c", "vss", w["wn4"], L)
    nmos(s, "MN5", "c", "y", "vss", "vss", w["wn5"], L)
    return s


@_cell
def div4():
    s = Schematic("div4", ports=[("in", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")])
    s.comment("Divide-by-4: input buffer (the phase-load inverter), AC-coupled self-biased inverter, sharpening inverter, TSPC /2, inverter, "
              "TSPC /2, output inverter. out = in / 4")
    L = D["l"]
    inv(s, "BUF", "bo", "in", D["buf_wn"], D["buf_wp"], L, top="vdd")
    s.add(CSYM, f"name=CC model=cap_cmim w={D['cc_w']:g}e-6 l={D['cc_l']:g}e-6 m=1 spiceprefix=X",
          dict(c0="bo", c1="g"))
    inv(s, "SB", "so", "g", D["sb_wn"], D["sb_wp"], L, top="vdd")
    nmos(s, "MNFB", "so", "vdd", "g", "vss", D["fb_w"], D["fb_l"])
    pmos(s, "MPFB", "so", "vss", "g", "vdd", D["fb_w"], D["fb_l"])
    inv(s, "SHP", "clk", "so", D["shp_wn"], D["shp_wp"], L, top="vdd")
    s.add("tspc_div2.sym", "name=xff1", dict(clk="clk", qb="q1", vdd="vdd", vss="vss"))
    inv(s, "MID", "clk2", "q1", D["mid_wn"], D["mid_wp"], L, top="vdd")
    s.add("tspc_div2.sym", "name=xff2", dict(clk="clk2", qb="q2", vdd="vdd", vss="vss"))
    inv(s, "OUT", "out", "q2", D["out_wn"], D["out_wp"], L, top="vdd")
    return s


def write_all():
    for c in CELLS_DIV:
        c().write()


def build_netlist(lvs: bool = False) -> Path:
    write_all()
    return netlist("div4", lvs=lvs)


if __name__ == "__main__":
    p = build_netlist()
    print(f"wrote xschem/tspc_div2.*, div4.*; netlist {p}", file=sys.stderr)
    print(p.read_text())
