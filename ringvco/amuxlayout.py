"""Magic layout of the analog test mux `amux` (ringvco.amux), sizes read only from
ringvco.design.MUX.

    python -m ringvco.layout amux        # -> build/layout/amux.{tcl,mag,gds}, docs/layout_amux.png

Same flow as the other periphery cells (ringvco.playout): every device from the kit's
Magic generator (sg13_lv_nmos/pmos), one Magic Tcl script for the cell sourcing
layout/lib.tcl, two Magic runs, pins labelled with the schematic's port names; no kit cell
copied.  Floorplan: the bias-cell generator (ringvco.alayout.draw_cell): NMOS row (gate
bars up) over a vss rail, a routing channel with one metal3 track per net, PMOS row (gate
bars down) under a vdd rail in one n-well; a closed p+ guard ring (alayout.guard_ring)
around the cell, tied to vss by the rail carried on to it in metal1.

Device order, left to right in both rows: decoder (s0/s1 inverters, the three NAND2 and
their enable inverters, the NOR2 of the off line), then the three transmission gates
(NMOS under its PMOS, one column per channel) and the output shunt.  The analog inputs
in1..in3 and aout are channel tracks run the cell width (pins at the left end), so the
tile can reach them from either side.
"""
from __future__ import annotations

from . import alayout
from .alayout import GUARD_W, guard_ring, mos
from .design import MUX as M
from .layout import build, g, make_geoms

GUARD_GAP = 1.2          # guard ring inner edge to the cell contents
PORTS = ["s0", "s1", "in1", "in2", "in3", "aout"]


def plan_amux():
    """Rows for draw_cell, device for device as ringvco.amux.amux() (same names)."""
    wn, wp, ll = M["wn_lg"], M["wp_lg"], M["l_lg"]
    n, p = [], []

    def inv(name, out, a):
        n.append(mos("n", f"MN{name}", wn, ll, "vss", a, out))
        p.append(mos("p", f"MP{name}", wp, ll, "vdd", a, out))

    def nand2(name, out, a, b):
        mid = f"{name.lower()}_m"
        n.append(mos("n", f"MN{name}B", wn, ll, "vss", b, mid))
        n.append(mos("n", f"MN{name}A", wn, ll, mid, a, out))
        p.append(mos("p", f"MP{name}A", wp, ll, "vdd", a, out))
        p.append(mos("p", f"MP{name}B", wp, ll, "vdd", b, out))

    def nor2(name, out, a, b):
        mid = f"{name.lower()}_m"
        n.append(mos("n", f"MN{name}A", wn, ll, "vss", a, out))
        n.append(mos("n", f"MN{name}B", wn, ll, "vss", b, out))
        p.append(mos("p", f"MP{name}A", wp, ll, "vdd", a, mid))
        p.append(mos("p", f"MP{name}B", wp, ll, mid, b, out))

    inv("I0", "s0b", "s0")
    inv("I1", "s1b", "s1")
    nand2("D1", "en1b", "s0", "s1b")
    nand2("D2", "en2b", "s0b", "s1")
    nand2("D3", "en3b", "s0", "s1")
    for k in (1, 2, 3):
        inv(f"E{k}", f"en{k}", f"en{k}b")
    nor2("OFF", "off", "s0", "s1")
    for k in (1, 2, 3):
        n.append(mos("n", f"MNT{k}", M["wn_tg"], M["l_tg"], f"in{k}", f"en{k}", "aout"))
        p.append(mos("p", f"MPT{k}", M["wp_tg"], M["l_tg"], f"in{k}", f"en{k}b", "aout"))
    n.append(mos("n", "MSH", M["w_sh"], M["l_sh"], "vss", "off", "aout"))
    return n, p, [], list(PORTS), {}


alayout.PLANS["amux"] = plan_amux


def build_amux(name="amux"):
    n, p, _, _, _ = plan_amux()
    devs = list(dict.fromkeys(it.dev for it in n + p))
    geo = make_geoms(devs)
    alayout.PLANS[name] = plan_amux
    c = alayout.draw_cell(name, geo, {})
    G = c.geom
    X1, Y1 = -GUARD_GAP, G["bottom"] - GUARD_GAP
    X2, Y2 = G["right"] + GUARD_GAP, G["top"] + GUARD_GAP
    guard_ring(c, X1, Y1, X2, Y2)
    y1, y2 = G["vss"]
    c.rect("metal1", X1 - 0.1, y1, 0.1, y2)
    c.geom = dict(G, outer=(g(X1 - GUARD_W), g(Y1 - GUARD_W), g(X2 + GUARD_W), g(Y2 + GUARD_W)))
    res = build(c, devs)
    res["geom"] = c.geom
    return res
