"""Magic layouts of the periphery: the 50-ohm output buffer `buf50` and the divide-by-4
`div4` (with its subcell `tspc_div2`), sizes read only from ringvco.design.BUF / DIV.

    python -m ringvco.layout buf50 tspc_div2 div4      # -> build/layout/<cell>.{tcl,mag,gds}

Same flow as the core cells (ringvco.layout, ringvco.alayout): every device comes from
the kit's Magic generators (sg13_lv_nmos/pmos, rppd, cap_cmim), one Magic Tcl script per
cell sourcing layout/lib.tcl, two Magic runs (device geometry read back, then placement
and wiring), pins labelled with the schematic's port names.  No kit cell is copied.

buf50 (docs/layout.md, "buf50"): one generator of its own, because its output path
carries several mA.  Columns left to right: stage 1, stage 2, output stage, then the
rppd series resistor; NMOS row (gate bars up) over a vss rail, a routing channel, PMOS row
(gate bars down) under a vdd rail.  The output stage's drain net d is a metal3 bus of
BUF_BUS_W in the channel; every output source/drain column has via1 cuts all along it and
a metal2 strap; rails are metal1 and metal2 in parallel.  Widths are set from the kit's
DC current-density rule (sg13g2_tech.lef DCCURRENTDENSITY AVERAGE: Metal1 1 mA/um,
Metal2-5 2 mA/um, Via1-4 0.4 mA per cut) for I_OUT_DESIGN.

tspc_div2 and div4: the bias-cell generator (ringvco.alayout.draw_cell: NMOS row, metal3
channel tracks, PMOS row), with two plans added here; every track spans only its own
stubs.  div4 is hierarchical as its schematic: its own devices (input buffer, self-biased
inverter with its feedback pair, sharpening, inter-stage and output inverters) drawn by
draw_cell, the two tspc_div2 side by side right under them (one metal4 drop per signal,
no bus), and the cap_cmim coupling capacitor right above the input buffer.
Each block has a closed p+ guard ring tied to vss.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, replace

from . import alayout
from .alayout import GUARD_W, guard_ring, mos
from .design import BUF as B, DIV as DV
from .layout import OUT, Cell, Dev, M2W, PAD, build, g, make_geoms, wdraw

NM, PM = "sg13_lv_nmos", "sg13_lv_pmos"

# ---- current budget of the buffer's output path (docs/buf50.md): high level 0.6 V /
# (50 + R_S + R_on,p) = 4.4 mA, low level 4.9 mA, one polarity per half period; wiring
# sized for I_OUT_DESIGN with the kit's average DC current density limits (tech LEF)
I_OUT_DESIGN = 5.0     # mA
J_M1, J_MX, I_VIA = 1.0, 2.0, 0.4      # mA/um Metal1, mA/um Metal2-5, mA per Via1-4 cut
BUF_BUS_W = 3.0        # um, metal3 bus of net d (6 mA)
RAIL_W = 2.0           # um, vss/vdd rails: metal1 + metal2 in parallel (6 mA)
OUT_PAD_H = 1.85       # um, metal1/2/3 pads on the resistor heads (3.96 um wide)
STRAP_W = 0.30         # um, metal2 strap over each output S/D column (0.51 um column pitch)
VIA_PITCH = 0.50       # um, via1/via2 cut pitch in arrays (V1.b1/Vn.b1: 0.29 um space in arrays > 3x3)
GUARD_GAP = 1.2        # guard ring inner edge to the cell contents


@dataclass(frozen=True)
class KitDev:
    """A kit generator device other than a MOS (rppd, cap_cmim) with its parameters."""
    kind: str
    w: float
    l: float

    @property
    def key(self):
        return f"{self.kind}_w{self.w:g}_l{self.l:g}".replace(".", "p")

    def args(self):
        if self.kind == "rppd":
            return f"w {self.w:g} l {self.l:g} m 1 nx 1 guard 0 snake 0"
        return f"w {self.w:g} l {self.l:g} nx 1 ny 1"


def via_array(c: Cell, typ, x1, y1, x2, y2, pitch=VIA_PITCH):
    """Single 0.2 um cuts of `typ` on a pitch inside (x1,y1)-(x2,y2) (cut centres); returns
    the number of cuts."""
    nx = max(1, int((x2 - x1) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1) / pitch + 1e-6) + 1)
    ox = (x2 - x1 - (nx - 1) * pitch) / 2
    oy = (y2 - y1 - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            c.cut(typ, x1 + ox + i * pitch, y1 + oy + j * pitch)
    return nx * ny


# ================================================================ buf50
def buf_devs():
    L = B["L"]
    st = [("1", Dev(NM, wdraw(B["wn1"]), L, 1, "top"), Dev(PM, wdraw(B["wp1"]), L, 1, "bot")),
          ("2", Dev(NM, wdraw(B["wn2"] / B["ng2"]), L, B["ng2"], "top"),
           Dev(PM, wdraw(B["wp2"] / B["ng2"]), L, B["ng2"], "bot")),
          ("O", Dev(NM, wdraw(B["wno"] / B["ngo"]), L, B["ngo"], "top"),
           Dev(PM, wdraw(B["wpo"] / B["ngpo"]), L, B["ngpo"], "bot"))]
    rs = KitDev("rppd", B["rs_w"], B["rs_l"])
    return st, rs


def draw_buf50(geo, name="buf50"):
    st, rs = buf_devs()
    c = Cell(name)
    m1 = lambda *r: c.rect("metal1", *r)
    m2 = lambda *r: c.rect("metal2", *r)
    m3 = lambda *r: c.rect("metal3", *r)
    nets_in = {"1": "in", "2": "a1", "O": "a2"}
    nets_out = {"1": "a1", "2": "a2", "O": "d"}
    # channel between the rows: N gate bars' tops at y = 0, P gate bars' bottoms at yPg
    bus = (0.55, 0.55 + BUF_BUS_W)          # metal3 bus of d
    y_s = g((bus[0] + bus[1]) / 2)          # signal track (in, a1, a2: disjoint segments)
    yPg = g(bus[1] + 0.65)
    x = 1.0
    placed = []                              # (stage, dev N, xN, yN, dev P, xP, yP, padx)
    for s, dn, dp in st:
        Gn, Gp = geo[dn], geo[dp]
        padx = g(x + 0.15)
        leftn = min(Gn.cols[0][0], Gn.diff[0])
        leftp = min(Gp.cols[0][0], Gp.diff[0])
        if s == "O":            # left-aligned: N and P drain columns then share x (pitch 0.51)
            xn, xp = g(padx + 0.6 - leftn), g(padx + 0.6 - leftp)
        else:
            xn = xp = g(padx + 0.6 - min(leftn, leftp))
        yn, yp = g(-Gn.gbar[3]), g(yPg - Gp.gbar[1])
        c.place(dn, f"MN{s}", xn, yn)
        c.place(dp, f"MP{s}", xp, yp)
        placed.append((s, dn, xn, yn, dp, xp, yp, padx))
        x = max(xn + max(Gn.cols[-1][2], Gn.diff[2]), xp + max(Gp.cols[-1][2], Gp.diff[2])) + 0.8

    def cols(G, x0, y0):
        return [(C[0] + x0, C[1] + y0, C[2] + x0, C[3] + y0) for C in G.cols]

    n_bot = min(geo[p[1]].cols[0][1] + p[3] for p in placed)
    p_top = max(geo[p[4]].cols[0][3] + p[6] for p in placed)
    vss = (g(n_bot - 0.4 - RAIL_W), g(n_bot - 0.4))
    vdd = (g(p_top + 0.4), g(p_top + 0.4 + RAIL_W))
    seg = {}                                 # signal track segments: net -> [x...]
    d_x = []                                 # x of the output drain straps
    for s, dn, xn, yn, dp, xp, yp, padx in placed:
        Gn, Gp = geo[dn], geo[dp]
        nc, pc = cols(Gn, xn, yn), cols(Gp, xp, yp)
        ngb = (Gn.gbar[0] + xn, Gn.gbar[1] + yn, Gn.gbar[2] + xn, Gn.gbar[3] + yn)
        pgb = (Gp.gbar[0] + xp, Gp.gbar[1] + yp, Gp.gbar[2] + xp, Gp.gbar[3] + yp)
        # gate: metal1 pads left of the devices, via1, metal2 strap N -> P, via2 to the track
        m1(padx - PAD / 2, ngb[1], ngb[0] + 0.1, ngb[1] + PAD)
        m1(padx - PAD / 2, pgb[3] - PAD, pgb[0] + 0.1, pgb[3])
        c.cut("via1", padx, ngb[1] + PAD / 2)
        c.cut("via1", padx, pgb[3] - PAD / 2)
        m2(padx - M2W / 2, ngb[1] + PAD / 2 - 0.15, padx + M2W / 2, pgb[3] - PAD / 2 + 0.15)
        c.cut("via2", padx, y_s)
        seg.setdefault(nets_in[s], []).append(padx)
        # columns: even index = source (rail), odd = drain (nf=1: [S, D])
        for k, C in enumerate(nc):
            cx = (C[0] + C[2]) / 2
            if k % 2 == 0:          # source: metal1 to the vss rail
                m1(C[0], vss[1] - 0.1, C[2], C[1] + 0.1)
                if s == "O":        # ... and a metal2 strap with via1 cuts along the column
                    via_array(c, "via1", cx, C[1] + 0.2, cx, C[3] - 0.2)
                    m2(cx - STRAP_W / 2, vss[1] - 0.1, cx + STRAP_W / 2, C[3] - 0.05)
            else:
                via_array(c, "via1", cx, C[1] + 0.2, cx, C[3] - 0.2)
                top = bus[1] if s == "O" else y_s + 0.15
                m2(cx - STRAP_W / 2, C[1] + 0.05, cx + STRAP_W / 2, top)
                if s == "O":
                    via_array(c, "via2", cx, bus[0] + 0.2, cx, bus[1] - 0.2)
                    d_x.append(g(cx))
                else:
                    c.cut("via2", cx, y_s)
                    seg.setdefault(nets_out[s], []).append(g(cx))
        for k, C in enumerate(pc):
            cx = (C[0] + C[2]) / 2
            if k % 2 == 0:          # source: metal1 to the vdd rail
                m1(C[0], C[3] - 0.1, C[2], vdd[0] + 0.1)
                if s == "O":
                    via_array(c, "via1", cx, C[1] + 0.2, cx, C[3] - 0.2)
                    m2(cx - STRAP_W / 2, C[1] + 0.05, cx + STRAP_W / 2, vdd[0] + 0.1)
            else:
                via_array(c, "via1", cx, C[1] + 0.2, cx, C[3] - 0.2)
                bot = bus[0] if s == "O" else y_s - 0.15
                m2(cx - STRAP_W / 2, bot, cx + STRAP_W / 2, C[3] - 0.05)
                if s == "O":
                    if g(cx) not in d_x:
                        via_array(c, "via2", cx, bus[0] + 0.2, cx, bus[1] - 0.2)
                        d_x.append(g(cx))
                elif g(cx) not in seg.get(nets_out[s], []):
                    c.cut("via2", cx, y_s)
                    seg.setdefault(nets_out[s], []).append(g(cx))
    # signal track segments (metal3); 'in' is a pin on its pad
    for net, xs_ in seg.items():
        m3(min(xs_) - 0.25, y_s - 0.15, max(xs_) + 0.25, y_s + 0.15)
        if net == "in":
            c.pin("in", "metal3", xs_[0] - 0.1, y_s - 0.1, xs_[0] + 0.1, y_s + 0.1)
        else:
            c.tcl(f"netlabel {net} metal3 {g(max(xs_) - 0.1)} {g(y_s - 0.1)} {g(max(xs_) + 0.1)} {g(y_s + 0.1)}")
    # n-well of the PMOS row (with its tap under the vdd rail)
    p_well_bot = min(geo[p[4]].well[1] + p[6] for p in placed)
    p_right = max(geo[p[4]].well[2] + p[5] for p in placed)
    well = (0.0, g(p_well_bot), g(p_right + 0.3), g(vdd[1] + 0.35))
    c.rect("nwell", *well)
    # ---- series resistor R_S (kit rppd), current along y, right of the n-well in p-substrate
    half_x = B["rs_w"] / 2 - 0.02             # head metal half length (1.98 um at w = 4)
    xr = g(well[2] + 1.6 + B["rs_w"] / 2 + 0.2)
    hd = B["rs_l"] / 2 + 0.095                # inner edge of a head's metal1 (0.345 at l=0.5)
    yr = g(bus[1] - 0.3 + hd + OUT_PAD_H + 0.45)      # the d pad overlaps the bus by 0.3 um
    c.place(rs, "RS", xr, yr)
    ncuts = {}
    for side, net in ((-1, "d"), (1, "out")):
        y_in = yr + side * hd                 # head metal1 inner edge
        y_out = yr + side * (hd + OUT_PAD_H + 0.45)
        lo, hi = sorted((y_in, y_out))
        m1(xr - half_x, lo, xr + half_x, hi)              # also CntB.h1 (0.05 enclosure)
        m2(xr - half_x, lo, xr + half_x, hi)
        m3(xr - half_x, min(y_out, yr + side * (hd + 0.55)), xr + half_x, max(y_out, yr + side * (hd + 0.55)))
        a, b_ = sorted((yr + side * (hd + 0.75), y_out - side * 0.2))
        ncuts[net] = (via_array(c, "via1", xr - half_x + 0.2, a, xr + half_x - 0.2, b_),
                      via_array(c, "via2", xr - half_x + 0.2, a, xr + half_x - 0.2, b_))
        if net == "out":
            c.pin("out", "metal3", xr - 0.1, y_out - 0.45, xr + 0.1, y_out - 0.25)
            out_top = y_out
        else:
            d_bot = y_out
    # d bus: from the first output drain strap to the resistor head pad
    m3(min(d_x) - 0.3, bus[0], xr + half_x, bus[1])
    assert d_bot <= bus[1] - 0.3, (d_bot, bus)
    c.tcl(f"netlabel d metal3 {g(min(d_x) - 0.2)} {g(bus[0] + 0.1)} {g(min(d_x))} {g(bus[0] + 0.3)}")
    right = g(xr + half_x + 0.6)
    # rails: metal1 + metal2 in parallel, via1 cuts along them, taps under them
    for (y1, y2), tap, tapc in ((vss, "psubdiff", "psubdiffcont"), (vdd, "nsubdiff", "nsubdiffcont")):
        x2 = right if tap == "psubdiff" else well[2] - 0.3
        m1(0, y1, x2, y2)
        m2(0, y1, x2, y2)
        c.rect(tap, 0.3, y1 + 0.05, x2 - 0.3, y2 - 0.05)
        c.rect(tapc, 0.4, y1 + 0.15, x2 - 0.4, y2 - 0.15)
        via_array(c, "via1", 0.5, y1 + 0.4, x2 - 0.5, y2 - 0.4, pitch=1.0)
    c.pin("vss", "metal1", 0.3, vss[0] + 0.1, 0.5, vss[1] - 0.1)
    c.pin("vdd", "metal1", 0.3, vdd[0] + 0.1, 0.5, vdd[1] - 0.1)
    # guard ring, tied to vss by the rail carried on to it in metal1
    X1, Y1 = -GUARD_GAP, vss[0] - GUARD_GAP
    X2, Y2 = right + GUARD_GAP, max(well[3], out_top) + GUARD_GAP
    guard_ring(c, X1, Y1, X2, Y2)
    m1(X1 - 0.1, vss[0], 0.1, vss[1])
    c.geom = dict(bus=bus, d_x=d_x, vss=vss, vdd=vdd, xr=xr, yr=yr, cuts_head=ncuts,
                  outer=(g(X1 - GUARD_W), g(Y1 - GUARD_W), g(X2 + GUARD_W), g(Y2 + GUARD_W)),
                  out_stage=[(p[2], p[3]) for p in placed if p[0] == "O"][0])
    return c, [d for _, dn, dp in st for d in (dn, dp)] + [rs]


def fix_res(gds):
    from .verify import klayout_script
    klayout_script("fix_rhigh.py", gds=gds)


def build_buf50(name="buf50"):
    st, _ = buf_devs()
    devs = [d for _, dn, dp in st for d in (dn, dp)]
    geo = make_geoms(devs)
    c, used = draw_buf50(geo, name)
    used = list(dict.fromkeys(d for d in used if not isinstance(d, Dev) or d in geo))
    res = build(c, used)
    fix_res(res["gds"])
    res["geom"] = c.geom
    return res


# ================================================================ tspc_div2, div4
def plan_tspc_div2():
    """The 9-device TSPC divide-by-2 (ringvco.div4.tspc_div2), rows for draw_cell: stacks
    side by side (MN3 under MN2, MN5 under MN4; MP1 feeding MP2)."""
    L = DV["l"]
    n = [mos("n", "MN3", DV["wn3"], L, "vss", "clk", "b"),
         mos("n", "MN2", DV["wn2"], L, "b", "x", "y"),
         mos("n", "MN1", DV["wn1"], L, "vss", "qb", "x"),
         mos("n", "MN5", DV["wn5"], L, "vss", "y", "c"),
         mos("n", "MN4", DV["wn4"], L, "c", "clk", "qb")]
    p = [mos("p", "MP1", DV["wp1"], L, "vdd", "qb", "a"),
         mos("p", "MP2", DV["wp2"], L, "a", "clk", "x"),
         mos("p", "MP3", DV["wp3"], L, "vdd", "clk", "y"),
         mos("p", "MP4", DV["wp4"], L, "vdd", "y", "qb")]
    return n, p, [], ["clk", "qb"], {"short_ports": True}


def _mid_gate(it):
    """The feedback pair (W 0.15, L 4): gate contact drawn at the gate's middle
    (ringvco.layout.GATE_SHAPES), not the generator's contact row (M1.b)."""
    it.dev = replace(it.dev, gate=it.dev.gate + "0")
    return it


def plan_div4():
    """div4's own devices (ringvco.div4.div4 without the two tspc_div2 and the cap):
    input buffer, self-biased inverter and its feedback pair, sharpening, inter-stage and
    output inverters, in signal order.  Every track (ports too) spans only its own stubs
    ('short_ports'); the parent lands its drops on them where they are."""
    L = DV["l"]
    n = [mos("n", "MNBUF", DV["buf_wn"], L, "vss", "in", "bo"),
         mos("n", "MNSB", DV["sb_wn"], L, "vss", "g", "so"),
         _mid_gate(mos("n", "MNFB", DV["fb_w"], DV["fb_l"], "g", "vdd", "so")),
         mos("n", "MNSHP", DV["shp_wn"], L, "vss", "so", "clk"),
         mos("n", "MNMID", DV["mid_wn"], L, "vss", "q1", "clk2"),
         mos("n", "MNOUT", DV["out_wn"], L, "vss", "q2", "out")]
    p = [mos("p", "MPBUF", DV["buf_wp"], L, "vdd", "in", "bo"),
         mos("p", "MPSB", DV["sb_wp"], L, "vdd", "g", "so"),
         _mid_gate(mos("p", "MPFB", DV["fb_w"], DV["fb_l"], "g", "vss", "so")),
         mos("p", "MPSHP", DV["shp_wp"], L, "vdd", "so", "clk"),
         mos("p", "MPMID", DV["mid_wp"], L, "vdd", "q1", "clk2"),
         mos("p", "MPOUT", DV["out_wp"], L, "vdd", "q2", "out")]
    return n, p, [], ["in", "out"], {"short_ports": True}


alayout.PLANS["tspc_div2"] = plan_tspc_div2
alayout.PLANS["div4"] = plan_div4


def build_tspc_div2(name="tspc_div2"):
    return alayout.build_cell(name)


def _bbox(gds, cell):
    from .verify import klayout_script
    return json.loads(klayout_script("bbox.py", gds=gds, cell=cell).strip().splitlines()[-1])["bbox"]


FF_CONN = {"xff1": {"clk": "clk", "qb": "q1"}, "xff2": {"clk": "clk2", "qb": "q2"}}
FF_GAP = 1.0       # between the two flip-flops (n-well space)
ROW_GAP = 1.2      # devices' vss rail to the flip-flops' n-well
M4W = 0.30         # metal4 drop width
M4_CLEAR = 2.0     # centre distance of metal4 drops of different nets (less coupling)


def build_div4(name="div4"):
    """Compact floorplan (docs/div4.md, "Layout"): div4's own devices in one row (input
    buffer, self-biased inverter + feedback pair, sharpening, inter-stage, output inverter,
    left to right, N and P of a stage in one column), the two tspc_div2 side by side right
    under it, the coupling cap right above the input buffer / self-biased inverter.  Every
    signal between the blocks is a short metal4 drop between the two tracks it joins (no
    bus, no full-width track); the rails are joined by metal1/metal2 straps left of the
    cells."""
    ff = build_tspc_div2()
    fb = _bbox(ff["gds"], "tspc_div2")
    fg = ff["geom"]
    n, p, _, _, _ = plan_div4()
    devs = list(dict.fromkeys(it.dev for it in n + p))
    geo = make_geoms(devs)
    c = alayout.draw_cell(name, geo, {})
    G = c.geom
    right, bottom, top = G["right"], G["bottom"], G["top"]
    m3w = 0.26

    # ---- flip-flops: one row right under the devices, left edges from x = 0
    ffw = fb[2] - fb[0]
    oy = g(bottom - ROW_GAP - fb[3])
    offs = {"xff1": (g(-fb[0]), oy), "xff2": (g(-fb[0] + ffw + FF_GAP), oy)}
    for inst, (ox, oy_) in offs.items():
        c.tcl(f"place tspc_div2 {inst} {ox} {oy_}")
    # rails between the two flip-flops: metal1 bridges over the gap
    x_r1, x_l2 = g(offs["xff1"][0] + fg["right"]), g(offs["xff2"][0])
    for y1, y2 in (fg["vss"], fg["vdd"]):
        c.rect("metal1", x_r1 - 0.3, oy + y1, x_l2 + 0.3, oy + y2)
    # rails to the devices' rails: metal2 straps left of the cells, metal1 stubs, via1
    xv, xd = -0.7, -1.5                      # vss strap, vdd strap (x centres)
    for net, xs_, rails in (("vss", xv, [(0.0, G["vss"]), (oy, fg["vss"])]),
                            ("vdd", xd, [(0.0, G["vdd"]), (oy, fg["vdd"])])):
        ys = []
        for oy_, (y1, y2) in rails:
            c.rect("metal1", xs_ - 0.25, oy_ + y1, 0.3, oy_ + y2)
            ym = g(oy_ + (y1 + y2) / 2)
            c.cut("via1", xs_, ym)
            ys.append(ym)
        c.rect("metal2", xs_ - 0.25, min(ys) - 0.35, xs_ + 0.25, max(ys) + 0.35)

    used = []                                # metal4 drops: (x, y_lo, y_hi)

    def clear(x, ylo, yhi):
        return all(abs(x - u) >= M4_CLEAR or yhi < a - 0.5 or ylo > b + 0.5 for u, a, b in used)

    def land(x, y, span):
        """via3 on a metal3 track at (x, y); the track is extended to x if x is outside it."""
        x1, x2 = span
        if x - 0.2 < x1 or x + 0.2 > x2:
            c.rect("metal3", min(x1, x - 0.2), y - m3w / 2, max(x2, x + 0.2), y + m3w / 2)
        c.rect("metal3", x - 0.2, y - 0.13, x + 0.2, y + 0.13)
        c.cut("via3", x, y)
        c.rect("metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def m4drop(x, y1, y2):
        c.rect("metal4", x - M4W / 2, min(y1, y2) - 0.2, x + M4W / 2, max(y1, y2) + 0.2)
        used.append((g(x), min(y1, y2), max(y1, y2)))

    # ---- device track <-> flip-flop track: one metal4 drop each, at the x that needs the
    # least metal3 extension (inside the flip-flop's own cell)
    links = []
    for inst, (ox, oy_) in offs.items():
        for pt, net in FF_CONN[inst].items():
            fs = (g(ox + fg["spans"][pt][0]), g(ox + fg["spans"][pt][1]))
            links.append((net, G["track"][net], G["spans"][net], g(oy_ + fg["track"][pt]), fs, ox))
    for net, yd, ds, yf, fs, ox in links:
        a = (ds[0] + 0.3, ds[1] - 0.3)       # stub range of the device track
        b = (fs[0] + 0.3, fs[1] - 0.3)
        lo, hi = g(ox + 0.6), g(ox + ffw - 0.6)
        cand = [g(lo + 0.05 * i) for i in range(int((hi - lo) / 0.05) + 1)]
        dist = lambda x, r: max(0.0, r[0] - x, x - r[1])
        cand = [x for x in cand if clear(x, yf, yd)]
        if not cand:
            raise RuntimeError(f"div4: no drop position for {net}")
        x = min(cand, key=lambda x: (round(dist(x, a) + dist(x, b), 3), abs(x - (a[0] + a[1]) / 2)))
        land(x, yd, ds)
        land(x, yf, fs)
        m4drop(x, yf, yd)

    # ---- coupling cap (kit cap_cmim) above the devices: bottom plate (metal5) -> g through a
    # metal5 tab right of the plate; top plate -> bo through a TopVia2/TopMetal2 bridge to an
    # exit left of the plate (TopMetal1 may not leave the MIM area: MIM.e); each goes down a
    # metal4 drop onto its own device track
    cap = KitDev("cap_cmim", DV["cc_w"], DV["cc_l"])
    hw = DV["cc_w"] / 2
    plate = hw + 0.6                         # metal5 bottom plate half size (generator)
    ex_d, tab_d = plate + 1.5 + 1.3, plate + 0.9   # exit / tab centre from the cap centre
    bo_mid = sum(G["spans"]["bo"]) / 2
    g_lo, g_hi = G["spans"]["g"][0] + 0.3, G["spans"]["g"][1] - 0.3
    xc = g(max(bo_mid + ex_d, g_lo - tab_d))
    xe, xg = g(xc - ex_d), g(xc + tab_d)
    yc = g(top + 0.8 + max(plate, 1.6))
    c.place(cap, "CC", xc, yc)
    vm = hw - 0.2
    c.rect("metal6", xc - vm, yc - vm, xc + vm, yc + vm)
    c.rect("via6", xc - 1.0, yc - 1.0, xc + 1.0, yc + 1.0)
    c.rect("metal7", xe - 1.6, yc - 1.6, xc + 1.6, yc + 1.6)
    c.rect("via6", xe - 1.0, yc - 1.0, xe + 1.0, yc + 1.0)
    c.rect("metal6", xe - 1.3, yc - 1.3, xe + 1.3, yc + 1.3)
    c.rect("via5", xe - 0.6, yc - 0.6, xe + 0.6, yc + 0.6)
    c.rect("metal5", xe - 0.9, yc - 0.9, xe + 0.9, yc + 0.9)
    c.rect("metal5", xc + plate - 0.1, yc - 0.5, xg + 0.35, yc + 0.5)
    for net, xv_ in (("bo", xe), ("g", xg)):
        yt = G["track"][net]
        if not clear(xv_, yt, yc):
            raise RuntimeError(f"div4: cap drop of {net} at x={xv_} collides")
        c.cut("via4", xv_, yc)
        c.rect("metal4", xv_ - 0.2, yc - 0.2, xv_ + 0.2, yc + 0.2)
        land(xv_, yt, G["spans"][net])
        m4drop(xv_, yt, yc)
    # ---- guard ring around everything, tied to the devices' vss rail stub
    X1 = min(xd - 0.25, xe - 1.6) - GUARD_GAP
    X2 = max(right, offs["xff2"][0] + fb[2], xg + 0.35, xc + 1.6) + GUARD_GAP
    Y1 = oy + fb[1] - GUARD_GAP
    Y2 = max(top, yc + max(plate, 1.6)) + GUARD_GAP
    guard_ring(c, X1, Y1, X2, Y2)
    y1, y2 = G["vss"]
    c.rect("metal1", X1 - 0.1, y1, xv, y2)
    c.geom = dict(outer=(g(X1 - GUARD_W), g(Y1 - GUARD_W), g(X2 + GUARD_W), g(Y2 + GUARD_W)),
                  offs=offs, cap=(xc, yc), track=G["track"], drops=used)
    res = build(c, devs + [cap], subcells=["tspc_div2"])
    res["geom"] = c.geom
    return res
