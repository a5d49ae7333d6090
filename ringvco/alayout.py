"""Layouts of the bias cells (vref, trimdac, vtoi, repbias), sizes from ringvco.design.CORE.

Same flow as the stage (ringvco.layout): kit generators for every device (sg13_lv_nmos,
sg13_lv_pmos, rhigh), a Magic Tcl script per cell, two Magic runs (geometry read back from
the generated devices, then placement and wiring).  One floorplan for all four cells, from
bottom to top:

    resistor row (rhigh, turned horizontal; poly dummy strips above and below)
    vss rail over a p-substrate tap
    NMOS row (gate bars on top)
    routing channel: one metal3 track per net
    PMOS row (gate bars at the bottom) in one vdd n-well
    vdd rail over an n-well tap

Wiring rules (the same in every cell): a source/drain column on the row's rail net goes to
the rail in metal1; every other column gets a via1 at its channel end and a metal2 stub to
its net's track (via2).  A gate gets a metal1 pad left of the device (or joins the gate bar
of its left neighbour when both share the gate net and size), via1 and a metal2 stub.
Resistor heads reach their track through a via stack and a metal4 drop.  Where an NMOS
stub and a PMOS stub of different nets would meet (same x), the NMOS net's track is put
below the PMOS net's track; the track order is solved for that (and the PMOS row shifted
if no order exists).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .design import CORE as D
from .layout import (Cell, Dev, Geom, M2W, M3W, PAD, build, finger_split, g,
                     make_geoms, wdraw, OUT)

NM, PM = "sg13_lv_nmos", "sg13_lv_pmos"
TRACK_PITCH = 0.60    # channel track pitch (stub ends of different nets 0.3 apart)
V2_PITCH = 0.40        # via2 0.19 + spacing 0.21
STUB_CLEAR = 0.50      # metal2 stubs of different nets closer than this in x must not overlap in y


@dataclass
class Inst:
    name: str
    dev: Dev
    cols: list           # net of each source/drain column, left to right
    gate: str
    row: str             # n | p
    pre_gap: float = 0.0  # extra space left of the instance (room for dummy gates)


@dataclass
class Res:
    name: str
    l: float
    p: str
    m: str


def mos(row, name, w, l, s, g_, d, flip=False, kind=None):
    """row n: lower row (gate bars up, to the channel); row p: upper row (gate bars down).
    The upper row holds PMOS (vdd rail, n-well) or, in a cell without PMOS, NMOS (second
    vss rail)."""
    kind = kind or (NM if row == "n" else PM)
    dev = Dev(kind, wdraw(w), l, 1, "top" if row == "n" else "bot")
    return Inst(name, dev, [d, s] if flip else [s, d], g_, row)


def mos_split(row, name, w_total, l, ng, s, g_, d):
    """ng fingers as single-finger generator instances, widths as finger_split (the same
    split as the ring's MSRC, so a replica finger is the same drawn finger)."""
    out, k = [], 0
    for nf, wf in finger_split(w_total, ng):
        for _ in range(nf):
            out.append(mos(row, f"{name}_{k}", wf, l, s, g_, d, flip=k % 2 == 1))
            k += 1
    return out


# ---------------------------------------------------------------- cell contents
def plan_vref():
    L1 = D["lu"]
    n = [mos("n", "MS1", 1.0, 0.5, "vss", "s", "vbpr"),
         mos("n", "MS2", 0.5, 0.5, "vss", "y", "s"),
         mos("n", "MR2", D["wr2"], D["lr2"], "x", "y", "vbpr"),
         mos("n", "MR1", D["wr1"], D["lr1"], "vss", "x", "y", flip=True),
         mos("n", "MND", D["wnd"], L1, "vss", "vbn", "vbn")]
    # compensation mirror 1:ncm: MNC2 in the middle of the MNC1 units (common centroid)
    k = D["ncm"]
    units = [mos("n", f"MNC1_{i}", D["wnc"], L1, "vss", "nc", "nc") for i in range(k)]
    mid = [mos("n", "MNC2", D["wnc"], L1, "vss", "nc", "vbn")]
    n += units[:k // 2] + mid + units[k // 2:]
    p = [mos("p", "MP1", D["wpr"], D["lpr"], "vdd", "vbpr", "vbpr"),
         mos("p", "MP2", D["wpr"], D["lpr"], "vdd", "vbpr", "y"),
         mos("p", "MP3", D["wpr"], D["lpr"], "vdd", "vbpr", "vbn"),
         mos("p", "MS3", 0.3, 3.0, "vdd", "vss", "s")]
    r = [Res("RREF", D["rref_l"], "x", "vss"), Res("RC", D["rc_l"], "vdd", "nc")]
    ports = ["vbn", "vbpr", "y"]
    return n, p, r, ports, {}


def dac_order():
    """Interdigitated, common-centroid order of the DAC unit devices (1-D, mirror symmetric):
    every leg with an even unit count sits in mirror pairs; the odd base leg and the single
    LSB unit share the centre pair."""
    legs = {"B": D["nbase"], "0": 1, "1": 2, "2": 4, "3": 8}
    n = sum(legs.values())
    half = []
    pairs = {k: v // 2 for k, v in legs.items()}
    # spread each leg's pairs over the half row (largest legs first, evenly)
    slots = n // 2 - 1
    seq = [None] * slots
    for leg in sorted(pairs, key=lambda k: -pairs[k]):
        cnt = pairs[leg]
        if not cnt:
            continue
        free = [i for i, s in enumerate(seq) if s is None]
        step = len(free) / cnt
        for j in range(cnt):
            seq[free[int(j * step)]] = leg
    assert None not in seq, seq
    half = seq
    centre = ["B", "0"]
    order = half + centre + half[::-1]
    assert sorted(order) == sorted(k for k, v in legs.items() for _ in range(v))
    return order


def unit_width():
    """DAC unit width as drawn: the nearest width on the kit generator's 10 nm finger grid,
    and whether CORE['wu'] is off that grid (LVS would then flag W; a test guards it)."""
    w = D["wu"]
    wd = round(round(w / 0.01) * 0.01, 3)
    return wd, abs(wd - w) > 1e-9


def plan_trimdac():
    """Unit array in two rows facing the channel (lower row gates up, upper row gates down),
    11 units each: the upper row is the lower row's point mirror (dac_order is mirror
    symmetric), so every leg's centroid is the array centre (2-D common centroid) except
    the centre pair, which holds one base unit and the single LSB unit.  Gate-poly dummies
    at both ends of both unit rows.  Cascode and bit switches follow the units."""
    (w, off), l = unit_width(), D["lu"]
    if off:
        print(f"WARNING trimdac: wu={D['wu']} um is off the 10 nm generator grid; drawn {w} um "
              "(LVS will report the W difference)")
    order = dac_order()
    half = len(order) // 2
    rows = {"n": [], "p": []}
    cnt = {}
    for k, leg in enumerate(order):
        row = "n" if k < half else "p"
        i = cnt[leg] = cnt.get(leg, -1) + 1
        net = "ic" if leg == "B" else f"d{leg}"
        nm = f"MB_{i}" if leg == "B" else f"ML{leg}_{i}"
        rows[row].append(mos(row, nm, w, l, "vss", "vbn", net, kind=NM))
    n, p = rows["n"], rows["p"]
    n.append(mos("n", "MCAS", D["wcas"], D["lcas"], "ic", "vcas", "iout"))
    for b in range(4):
        row = "p" if b == 3 else "n"
        rows[row] += [mos(row, f"MSW{b}_{i}", D["wsw"], 0.13, f"d{b}", f"b{b}", "ic",
                          flip=i % 2 == 1, kind=NM) for i in range(2 ** b)]
    n[0].pre_gap = p[0].pre_gap = 1.0      # room for the dummy gates at both ends
    n[half].pre_gap = p[len(order) - half].pre_gap = 1.0 + 0.6
    dummies = [("n", 0, half), ("p", 0, len(order) - half)]
    return n, p, [], ["vbn", "vcas", "b0", "b1", "b2", "b3", "iout"], {"dummies": dummies}


def plan_vtoi():
    n = [mos("n", "MNA", D["wota_n"], D["lota"], "vss", "da", "da"),
         mos("n", "MNB", D["wota_n"], D["lota"], "vss", "da", "og", ),
         mos("n", "MT", D["wmt"], D["lmt"], "st", "og", "iout"),
         mos("n", "MCC", D["wcc"], D["lcc"], "vss", "og", "vss")]
    p = [mos("p", "MPA", D["wota_p"], D["lota"], "tail", "vh", "da", flip=True),
         mos("p", "MTL", D["wtail"], D["lpr"], "vdd", "vbpr", "tail"),
         mos("p", "MPB", D["wota_p"], D["lota"], "tail", "st", "og")]
    r = [Res("RD1", D["rdiv_l"], "vtune", "vh"), Res("RD2", D["rdiv_l"], "vh", "vss"),
         Res("RT", D["rt_l"], "st", "vss")]
    return n, p, r, ["vtune", "vbpr", "iout"], {}


def plan_repbias():
    n = [mos("n", "MIA", D["wrin"], D["lrin"], "tl", "vr", "da"),
         mos("n", "MTL", D["wrtl"], D["lrtl"], "vss", "vbn", "tl"),
         mos("n", "MIB", D["wrin"], D["lrin"], "tl", "x", "gc", flip=True)]
    p = (mos_split("p", "MREF", D["wref"], D["lsrc"], D["ngref"], "vdd", "vbp", "x")
         + mos_split("p", "MC", D["wcas_r"], 0.13, D["ngref"], "x", "gc", "vbp")
         + [mos("p", "MLA", D["wrld"], D["lrld"], "vdd", "da", "da"),
            mos("p", "MLB", D["wrld"], D["lrld"], "vdd", "da", "gc")])
    return n, p, [], ["vbn", "vr", "vbp", "x"], {}


PLANS = {"vref": plan_vref, "trimdac": plan_trimdac, "vtoi": plan_vtoi, "repbias": plan_repbias}


# ---------------------------------------------------------------- placement and wiring
def _order_tracks(nets, cons):
    """Topological order (bottom to top) of the channel nets under 'a below b' constraints;
    None if cyclic."""
    nets = list(nets)
    below = {n: set() for n in nets}
    for a, b in cons:
        below[b].add(a)
    out = []
    while nets:
        ready = [n for n in nets if not (below[n] - set(out))]
        if not ready:
            return None
        out.append(ready[0])
        nets.remove(ready[0])
    return out


def _place_row(insts, geo, x0, gap=0.45):
    """x of each instance (left to right) and its gate-pad x (None when it joins its left
    neighbour's gate bar)."""
    xs, pads, x = [], [], x0
    prev = None
    for it in insts:
        G = geo[it.dev]
        x += it.pre_gap
        left = min(G.cols[0][0], G.diff[0])
        join = prev is not None and prev.gate == it.gate and prev.dev == it.dev
        if join:
            xi = x - left + gap
            pads.append(None)
        else:
            padx = g(x + gap + 0.15)
            xi = padx + 0.45 + 0.15 - left
            pads.append(padx)
        xi = g(xi)
        xs.append(xi)
        x = xi + max(G.cols[-1][2], G.diff[2])
        prev = it
    return xs, pads, x


def draw_cell(name, geo, rgeo):
    n, p, res, ports, opts = PLANS[name]()
    c = Cell(name)
    stubs = []            # (net, x, y_from, side) side n: stub goes up, p: goes down
    m1 = lambda *r: c.rect("metal1", *r)
    x_start = 1.2
    xn, padn, xn_end = _place_row(n, geo, x_start)
    # N row: gate bar tops at y = 0
    ny = {it.name: g(-geo[it.dev].gbar[3]) for it in n}
    n_bot = min(geo[it.dev].cols[0][1] + ny[it.name] for it in n)
    # a short column is extended 0.5 um down (below): keep the rail 0.18 um clear of it
    # (no change for cells whose extensions already clear it)
    n_bot = min([n_bot] + [C[3] + ny[it.name] - 0.5 + 0.22 for it in n for C in geo[it.dev].cols
                           if C[3] - C[1] < 0.5])
    vss = (g(n_bot - 1.0), g(n_bot - 0.4))

    placed = {}            # instance name -> (x, y) of its placement (in the drawn geometry)

    def n_dev(it, x, padx, y):
        G = geo[it.dev]
        c.place(it.dev, it.name, x, y)
        placed[it.name] = (x, y)
        for col, net in zip(G.cols, it.cols):
            X1, Y1, X2, Y2 = col[0] + x, col[1] + y, col[2] + x, col[3] + y
            if net == "vss":
                m1(X1, vss[1] - 0.1, X2, Y1 + 0.1)
            else:
                if Y2 - Y1 < 0.5:        # short column: metal1 extended away from the gate
                    Y1 = Y2 - 0.5
                    m1(X1, Y1, X2, Y2)
                cx, cy = (X1 + X2) / 2, Y2 - 0.15 if Y2 - Y1 >= 0.5 else (Y1 + Y2) / 2
                c.cut("via1", cx, cy)
                stubs.append((net, g(cx), cy, "n"))
        gb = (G.gbar[0] + x, G.gbar[1] + y, G.gbar[2] + x, G.gbar[3] + y)
        return gb

    def gate_pad(gb, padx, net, side):
        if side == "n":
            m1(padx - PAD / 2, gb[1], gb[0] + 0.1, gb[1] + PAD)
            cy = gb[1] + PAD / 2
        else:
            m1(padx - PAD / 2, gb[3] - PAD, gb[0] + 0.1, gb[3])
            cy = gb[3] - PAD / 2
        c.cut("via1", padx, cy)
        stubs.append((net, g(padx), cy, side))

    prev_gb = None
    for it, x, padx in zip(n, xn, padn):
        gb = n_dev(it, x, padx, ny[it.name])
        if padx is None:
            m1(prev_gb[2] - 0.1, gb[1], gb[0] + 0.1, gb[3])
        else:
            gate_pad(gb, padx, it.gate, "n")
        prev_gb = gb

    def dummies(row, insts, xs_, ys_):
        # gate-poly dummies at the pitch of the unit row, both ends (no diffusion: the
        # schematic has no dummy transistors and the kit LVS keeps shorted ones)
        for r_, a, b in opts.get("dummies", []):
            if r_ != row:
                continue
            G = geo[insts[a].dev]
            pitch = xs_[a + 1] - xs_[a]
            for xd in (xs_[a] - pitch, xs_[b - 1] + pitch):
                y = ys_[insts[a].name]
                c.rect("poly", xd - insts[a].dev.l / 2, G.diff[1] + y - 0.18, xd + insts[a].dev.l / 2,
                       G.diff[3] + y + 0.18)
    dummies("n", n, xn, ny)
    n_top = max(max(gb[3] for gb in [(0, 0, 0, 0.0)]), 0.0) + 0.14   # pads reach 0.14 above bar top

    # P row geometry (placed after the track order is known)
    nets_n = {s[0] for s in stubs}
    # resistor stack below the vss rail: each rhigh as k equal series segments (turned
    # horizontal, one per row, linked head to head in metal1: a snake of kit devices that
    # the kit LVS merges in series), poly dummy strips above and below the stack
    rrow, r_term = [], []           # (seg dev, name, xc, y); (net, head x, head y)
    links, jogs = [], []
    if res:
        j = 0
        for ri, r in enumerate(res):
            k, lseg = rgeo[r.l]["k"], rgeo[r.l]["lseg"]
            hx = rgeo[r.l]["head"]
            xc = g(x_start + 1.0 + 1.8 * ri + rgeo[r.l]["half"])
            ys = []
            for i in range(k):
                y = g(vss[0] - 1.3 - (j + 1) * RPITCH)
                j += 1
                rrow.append((rgeo[r.l]["dev"], f"{r.name}_{i}" if k > 1 else r.name, xc, y, rgeo[r.l]["half"]))
                ys.append(y)
            r_term.append((r.p, g(xc - hx), ys[0]))
            for i in range(k - 1):
                side = 1 if i % 2 == 0 else -1
                links.append((g(xc + side * hx), ys[i], ys[i + 1]))
            if k % 2 == 0:     # both ends on the left: jog the second one 0.9 um outwards
                jogs.append((g(xc - hx - 0.9), g(xc - hx), ys[-1]))
                r_term.append((r.m, g(xc - hx - 0.9), ys[-1]))
            else:
                r_term.append((r.m, g(xc + hx), ys[-1]))
        r_right = max(xc + half for _, _, xc, _, half in rrow) + 0.5
        txs = sorted(x for _, x, _ in r_term)
        assert all(b_ - a_ > 0.6 for a_, b_ in zip(txs, txs[1:])), f"{name}: resistor drops too close {txs}"
    else:
        r_right = 0
    r_stubs = [(net, x) for net, x, _ in r_term if net != "vss"]

    pxs0, padp0, xp_end0 = _place_row(p, geo, x_start) if p else ([], [], 0)
    # PMOS stub candidates relative to the row (x only) to solve the track order
    kinds = {it.dev.kind for it in p}
    if len(kinds) > 1:
        raise ValueError(f"{name}: upper row mixes NMOS and PMOS")
    prail = "vss" if kinds == {NM} else "vdd"      # rail net of the upper row

    def p_stub_xs(dx):
        out = []
        for it, x, padx in zip(p, pxs0, padp0):
            G = geo[it.dev]
            for col, net in zip(G.cols, it.cols):
                if net != prail:
                    out.append((net, g((col[0] + col[2]) / 2 + x + dx)))
            if padx is not None:
                out.append((it.gate, g(padx + dx)))
        return out

    rail_nets = {"vss", "vdd"}
    need_vss = any(s[0] == "vss" for s in p_stub_xs(0)) or any(n_ == "vss" for n_, _ in r_stubs)
    need_vdd = any(s[0] == "vdd" for s in stubs) or any(n_ == "vdd" for n_, _ in r_stubs)
    vss_x = g(x_start - 0.55)
    best = None
    for k in range(0, 80):
        dx = round(k * 0.1, 2)
        pst = p_stub_xs(dx)
        xp_end = xp_end0 + dx
        right = max(xn_end, xp_end, r_right) + 0.8
        vdd_x = g(right - 0.3)
        nst = [(s[0], s[1]) for s in stubs] + ([("vss", vss_x)] if need_vss else [])
        pst2 = pst + ([("vdd", vdd_x)] if need_vdd else [])
        cons = set()
        for a, xa in nst:
            for b, xb in pst2:
                if a != b and abs(xa - xb) < STUB_CLEAR:
                    cons.add((a, b))
        # metal4 resistor drops vs nothing else on metal4 in the cell
        nets = sorted({s[0] for s in nst} | {s[0] for s in pst2} | {s[0] for s in r_stubs})
        order = _order_tracks(nets, cons)
        if order is not None:
            best = (dx, order, right, vdd_x)
            break
    if best is None:
        raise RuntimeError(f"{name}: no track order found")
    dx, order, right, vdd_x = best
    y_tr0 = g(0.14 + 0.45)
    track = {net: g(y_tr0 + i * TRACK_PITCH) for i, net in enumerate(order)}
    y_top_tr = max(track.values()) if track else y_tr0

    # n stubs up to their tracks
    m2stubs = []                        # (net, x, y1, y2) of every stub
    v2 = {}                             # net -> x of its via2 cuts on its track

    def stub_via2(net, x):
        # two stubs of one net closer than a via2 pitch share one via2 (V2.b); their metal2
        # is bridged below
        if all(abs(x - xo) >= V2_PITCH for xo in v2.get(net, [])):
            c.cut("via2", x, track[net])
            v2.setdefault(net, []).append(x)

    for net, x, y, side in list(stubs):
        c.rect("metal2", x - M2W / 2, y - 0.15, x + M2W / 2, track[net] + 0.15)
        stub_via2(net, x)
        m2stubs.append((net, x, y - 0.15, track[net] + 0.15))

    # ---- P row: gate bar bottoms at yPg
    pst_all = []
    yPg = g(y_top_tr + 0.45 + 0.14)
    p_rows = []
    vdd = trail = None
    if p:
        py = {it.name: g(yPg - geo[it.dev].gbar[1]) for it in p}
        p_top = max(geo[it.dev].cols[0][3] + py[it.name] for it in p)
        trail = (g(p_top + 0.4), g(p_top + 1.0))
        if prail == "vdd":
            vdd = trail
        prev_gb = None
        for it, x0, padx in zip(p, pxs0, padp0):
            x = g(x0 + dx)
            G = geo[it.dev]
            y = py[it.name]
            c.place(it.dev, it.name, x, y)
            placed[it.name] = (x, y)
            for col, net in zip(G.cols, it.cols):
                X1, Y1, X2, Y2 = col[0] + x, col[1] + y, col[2] + x, col[3] + y
                if net == prail:
                    m1(X1, Y2 - 0.1, X2, trail[0] + 0.1)
                else:
                    if Y2 - Y1 < 0.5:    # short column: metal1 extended away from the gate
                        Y2 = Y1 + 0.5
                        m1(X1, Y1, X2, Y2)
                    cx, cy = (X1 + X2) / 2, Y1 + 0.15
                    c.cut("via1", cx, cy)
                    pst_all.append((net, g(cx), cy))
            gb = (G.gbar[0] + x, G.gbar[1] + y, G.gbar[2] + x, G.gbar[3] + y)
            if padx is None:
                m1(prev_gb[2] - 0.1, gb[1], gb[0] + 0.1, gb[3])
            else:
                pxx = g(padx + dx)
                m1(pxx - PAD / 2, gb[3] - PAD, gb[0] + 0.1, gb[3])
                c.cut("via1", pxx, gb[3] - PAD / 2)
                pst_all.append((it.gate, pxx, gb[3] - PAD / 2))
            prev_gb = gb
        for net, x, y in pst_all:
            c.rect("metal2", x - M2W / 2, track[net] - 0.15, x + M2W / 2, y + 0.15)
            stub_via2(net, x)
            m2stubs.append((net, x, track[net] - 0.15, y + 0.15))
    # stubs of one net closer than a metal2 space: bridged where they overlap (M2.b)
    for i, (na, xa, a1, a2) in enumerate(m2stubs):
        for nb, xb, b1, b2 in m2stubs[i + 1:]:
            if na == nb and 0 < abs(xa - xb) < STUB_CLEAR and min(a2, b2) > max(a1, b1):
                c.rect("metal2", min(xa, xb), max(a1, b1), max(xa, xb), min(a2, b2))
        dummies("p", p, [g(x0 + dx) for x0 in pxs0], py)
        if prail == "vdd":
            well_bot = min(geo[it.dev].well[1] + py[it.name] for it in p)
            c.rect("nwell", 0, g(well_bot), right, vdd[1] + 0.35)
            c.rect("nsubdiff", 0.3, vdd[0] + 0.05, right - 0.3, vdd[1] - 0.05)
            c.rect("nsubdiffcont", 0.4, vdd[0] + 0.15, right - 0.4, vdd[1] - 0.15)
        else:
            c.rect("psubdiff", 0.3, trail[0] + 0.05, right - 0.3, trail[1] - 0.05)
            c.rect("psubdiffcont", 0.4, trail[0] + 0.15, right - 0.4, trail[1] - 0.15)
        m1(0, trail[0], right, trail[1])
    # vss rail and its substrate tap
    c.rect("psubdiff", 0.3, vss[0] + 0.05, right - 0.3, vss[1] - 0.05)
    c.rect("psubdiffcont", 0.4, vss[0] + 0.15, right - 0.4, vss[1] - 0.15)
    m1(0, vss[0], right, vss[1])
    # rail nets needed in the channel: margin stubs to the rails
    if trail is not None and prail == "vss":       # upper vss rail tied to the lower one
        for yv in ((vss[0] + vss[1]) / 2, (trail[0] + trail[1]) / 2):
            c.cut("via1", vss_x, yv)
        c.rect("metal2", vss_x - M2W / 2, (vss[0] + vss[1]) / 2 - 0.15, vss_x + M2W / 2,
               (trail[0] + trail[1]) / 2 + 0.15)
    if need_vss:
        c.cut("via1", vss_x, (vss[0] + vss[1]) / 2)
        c.rect("metal2", vss_x - M2W / 2, (vss[0] + vss[1]) / 2 - 0.15, vss_x + M2W / 2, track["vss"] + 0.15)
        c.cut("via2", vss_x, track["vss"])
        pst_all.append(("vss", vss_x, None))
    if need_vdd:
        if vdd is None:
            raise RuntimeError("vdd track without a PMOS row")
        c.cut("via1", vdd_x, (vdd[0] + vdd[1]) / 2)
        c.rect("metal2", vdd_x - M2W / 2, track["vdd"] - 0.15, vdd_x + M2W / 2, (vdd[0] + vdd[1]) / 2 + 0.15)
        c.cut("via2", vdd_x, track["vdd"])
        pst_all.append(("vdd", vdd_x, None))
    # resistors: segments, links, heads to their nets
    m4 = []
    for dev, nm, xc, y, half in rrow:
        c.place(dev, nm, xc, y, orient="90")
    for _, _, xc, y, half in rrow:       # head pads: metal1/metal2 enclosure of the contact bar
        for xh in (xc - half + 0.19, xc + half - 0.19):
            m1(xh - 0.3, y - 0.3, xh + 0.3, y + 0.3)
            c.rect("metal2", xh - 0.25, y - 0.25, xh + 0.25, y + 0.25)
    for x, y1, y2 in links:
        m1(x - 0.145, y2 - 0.23, x + 0.145, y1 + 0.23)
    for x1, x2, y in jogs:
        m1(x1 - 0.2, y - 0.2, x2, y + 0.2)
        c.cut("via1", x1, y)
    for net, xh, ry in r_term:
        c.rect("metal2", xh - 0.2, ry - 0.2, xh + 0.2, ry + 0.2)
        c.cut("via2", xh, ry)
        c.rect("metal3", xh - 0.2, ry - 0.2, xh + 0.2, ry + 0.2)
        c.cut("via3", xh, ry)
        if net == "vss":            # down the stack onto the vss rail
            yr = (vss[0] + vss[1]) / 2
            c.rect("metal4", xh - 0.15, ry - 0.2, xh + 0.15, yr + 0.2)
            c.cut("via3", xh, yr)
            c.rect("metal3", xh - 0.2, yr - 0.2, xh + 0.2, yr + 0.2)
            c.cut("via2", xh, yr)
            c.rect("metal2", xh - 0.2, yr - 0.2, xh + 0.2, yr + 0.2)
            c.cut("via1", xh, yr)
        else:
            c.rect("metal4", xh - 0.15, ry - 0.2, xh + 0.15, track[net] + 0.2)
            c.rect("metal3", xh - 0.2, track[net] - M3W / 2, xh + 0.2, track[net] + M3W / 2)
            c.cut("via3", xh, track[net])
        m4.append(g(xh))
    if rrow:
        lmax = max(half for *_, half in rrow)
        xl = min(xc - half for _, _, xc, _, half in rrow)
        xr = max(xc + half for _, _, xc, _, half in rrow)
        for yd in (rrow[0][3] + RPITCH, rrow[-1][3] - RPITCH):
            c.rect("poly", xl, yd - D["rw"] / 2, xr, yd + D["rw"] / 2)
    # tracks
    all_x = {}
    for net, x, *_ in stubs + [(s[0], s[1]) for s in pst_all]:
        all_x.setdefault(net, []).append(x)
    for net, _ in r_stubs:
        pass
    for net, xh in r_stubs:
        all_x.setdefault(net, []).append(g(xh))
    spans = {}
    for net, y in track.items():
        xs_ = all_x[net]
        x1, x2 = min(xs_) - 0.3, max(xs_) + 0.3
        if (net in ports and not opts.get("short_ports")) or net in opts.get("wide", ()):
            # port tracks (and nets the parent routes: opts 'wide', labelled but not pins)
            # run the cell width (drop anywhere at the top level); opts 'short_ports': port
            # tracks span only their own stubs (the parent lands on them where they are)
            x1, x2 = min(x1, 0.4), max(x2, right - 0.4)
        c.rect("metal3", x1, y - M3W / 2, x2, y + M3W / 2)
        spans[net] = (g(x1), g(x2))
    for net in track:             # internal nets named too (the finger check compares by name)
        if net not in ports and net not in ("vss", "vdd"):
            x1, _ = spans[net]
            y = track[net]
            c.tcl(f"netlabel {net} metal3 {g(x1 + 0.05)} {g(y - 0.1)} {g(x1 + 0.25)} {g(y + 0.1)}")
    for net in ports:
        x1, _ = spans[net]
        y = track[net]
        c.pin(net, "metal3", x1 + 0.05, y - 0.1, x1 + 0.25, y + 0.1)
    c.pin("vss", "metal1", 0.05, vss[0] + 0.02, 0.25, vss[1] - 0.02)
    if vdd:
        c.pin("vdd", "metal1", 0.05, vdd[0] + 0.02, 0.25, vdd[1] - 0.02)
    else:
        # a cell without PMOS (trimdac) has vdd in its port list but no vdd device: its
        # port is a short metal3 stub one track pitch above the top track, at the left end,
        # joined to nothing (the layout has every port of the symbol, in its order)
        yv = g(max(track.values()) + TRACK_PITCH) if track else g(vss[1] + 1.0)
        c.rect("metal3", 0.05, yv - 0.15, 0.65, yv + 0.15)
        c.pin("vdd", "metal3", 0.05, yv - 0.1, 0.25, yv + 0.1)
    bottom = (rrow[-1][3] - RPITCH - 0.5) if rrow else vss[0]
    top = (trail[1] + 0.35) if trail else (y_top_tr + 0.5)
    c.geom = dict(track=track, spans=spans, m4=m4, vss=vss, vdd=vdd, right=right,
                  bottom=g(bottom), top=g(top), ports=ports, placed=placed)
    return c


RPITCH = 1.5          # resistor row pitch
LSEG_MAX = 12.0       # longest resistor segment


def rhigh_geom(l):
    """rhigh split into k equal series segments (each on the generator's 10 nm grid), turned
    by 90 degrees in the cell: head (via) centre offset and poly half length of a segment,
    as the kit generator draws them (poly end l/2 + 0.43, head via l/2 + 0.24)."""
    k = 1
    while True:
        lseg = l / k
        if lseg <= LSEG_MAX and abs(round(lseg / 0.01) * 0.01 - lseg) < 1e-9:
            break
        k += 1
    lseg = round(lseg, 3)
    return {"k": k, "lseg": lseg, "half": g(lseg / 2 + 0.43), "head": g(lseg / 2 + 0.24),
            "dev": RDev(lseg)}


def build_cell(name):
    n, p, res, _, _ = PLANS[name]()
    devs = list(dict.fromkeys(it.dev for it in n + p))
    geo = make_geoms(devs)
    rgeo = {}
    for r in res:
        rgeo[r.l] = rhigh_geom(r.l)
    c = draw_cell(name, geo, rgeo)
    res_ = build(c, devs + list(dict.fromkeys(v["dev"] for v in rgeo.values())))
    if res:
        from .verify import klayout_script
        klayout_script("fix_rhigh.py", gds=res_["gds"])
    res_["geom"] = c.geom
    return res_


@dataclass(frozen=True)
class RDev:
    l: float
    w: float = D["rw"]
    kind: str = "rhigh"

    @property
    def key(self):
        return f"rhigh_w{self.w:g}_l{self.l:g}".replace(".", "p")

    def args(self):
        return f"w {self.w:g} l {self.l:g} m 1 nx 1 guard 0 snake 0"


# ---------------------------------------------------------------- vco_core
CORE_CELLS_TOP = ["ring", "vref"]                  # above the bus, drops go down
CORE_CELLS_BOT = ["trimdac", "vtoi", "repbias"]    # below the bus, drops go up
# top-level net of each cell port (as ringvco.cells.vco_core connects them)
CORE_CONN = {
    "vref": {"vbn": "vbn", "vbpr": "vbpr", "y": "vcas"},
    "trimdac": {"vbn": "vbn", "vcas": "vcas", "iout": "vbp", "b0": "b0", "b1": "b1", "b2": "b2", "b3": "b3"},
    "vtoi": {"vtune": "vtune", "vbpr": "vbpr", "iout": "vbp"},
    "repbias": {"vbn": "vbn", "vr": "vr", "vbp": "vbp", "x": "x"},
}
BUS_NETS = ["vss", "vbn", "vcas", "vbpr", "vbp", "vr", "vdd"]
GUARD_W = 0.8            # p+ guard ring: psubdiff width


def guard_ring(c: Cell, X1, Y1, X2, Y2, gw=GUARD_W):
    """Closed p+ ring (psubdiff, contacts all along, metal1) outside (X1,Y1)-(X2,Y2); one
    continuous cut region per side (Magic splits it into cuts)."""
    for (a, b_, cc, d) in ((X1 - gw, Y1 - gw, X2 + gw, Y1), (X1 - gw, Y2, X2 + gw, Y2 + gw),
                           (X1 - gw, Y1, X1, Y2), (X2, Y1, X2 + gw, Y2)):
        c.rect("psubdiff", a, b_, cc, d)
        c.rect("metal1", a, b_, cc, d)
    h = 0.2
    for (a, b_, cc, d) in ((X1 - gw + h, Y1 - gw + h, X2 + gw - h, Y1 - h),
                           (X1 - gw + h, Y2 + h, X2 + gw - h, Y2 + gw - h),
                           (X1 - gw + h, Y1 - h, X1 - h, Y2 + h),
                           (X2 + h, Y1 - h, X2 + gw - h, Y2 + h)):
        c.rect("psubdiffcont", a, b_, cc, d)
GUARD_GAP = 1.5          # guard ring inner edge to the core's cells


def _bbox(gds, cell):
    import json
    from .verify import klayout_script
    return json.loads(klayout_script("bbox.py", gds=gds, cell=cell).strip().splitlines()[-1])["bbox"]


def build_core(name="vco_core"):
    from .layout import build_stage, build_ring
    st = build_stage()
    rg = build_ring()
    cells = {n: build_cell(n) for n in ("vref", "trimdac", "vtoi", "repbias")}
    bb = {n: _bbox(cells[n]["gds"], n) for n in cells}
    bb["ring"] = _bbox(rg["gds"], "ring")
    c = Cell(name)
    m4w = 0.3
    # ---- ring rails: metal1 stubs to the left, via stacks at x < 0
    sg = st["geom"]
    ring_x0 = 5.0                       # room left of the ring for its rail drops
    rails = {"vss": sg["vss"], "vr": sg["vr"], "vdd": sg["vdd"], "vbp": sg["vbp"]}
    # row placement
    gap = 2.0
    n_bus = len(BUS_NETS)
    bus_pitch = 0.8
    # top row: bottoms aligned at y_top_row; bottom row: tops aligned at y_bot_row
    y_bot_row = 0.0
    y_bus0 = y_bot_row + 1.5
    bus = {net: g(y_bus0 + i * bus_pitch) for i, net in enumerate(BUS_NETS)}
    y_top_row = g(max(bus.values()) + 1.5)
    offs = {}
    x = ring_x0
    for n in CORE_CELLS_TOP:
        b = bb[n]
        offs[n] = (g(x - b[0]), g(y_top_row - b[1]))
        x = x + (b[2] - b[0]) + gap
    x = ring_x0 + 1.2
    for n in CORE_CELLS_BOT:
        b = bb[n]
        offs[n] = (g(x - b[0]), g(y_bot_row - b[3]))
        x = x + (b[2] - b[0]) + gap
    for n, (ox, oy) in offs.items():
        c.tcl(f"place {n} x_{n} {ox} {oy}")
    drops = {}          # net -> list of x
    used = []           # (x, net) of every top-level metal4 drop

    def stack(x, y, top="metal4"):
        """via stack metal1 -> metal4 at (x, y)"""
        c.cut("via1", x, y)
        c.rect("metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        c.cut("via2", x, y)
        c.rect("metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        c.cut("via3", x, y)
        c.rect("metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def drop(net, x, y_from):
        yb = bus[net]
        c.rect("metal4", x - m4w / 2, min(y_from, yb) - 0.2, x + m4w / 2, max(y_from, yb) + 0.2)
        c.cut("via4", x, yb)
        drops.setdefault(net, []).append(g(x))
        used.append((g(x), net))

    # ring rails
    ox, oy = offs["ring"]
    for k, (net, (y1, y2)) in enumerate(rails.items()):
        xs_ = g(ox - 1.0 - 0.9 * k)
        ym = g(oy + (y1 + y2) / 2)
        c.rect("metal1", xs_ - 0.3, oy + y1, ox + 0.3, oy + y2)
        stack(xs_, ym)
        drop(net, xs_, ym)
    # phase outputs: labels on small shapes over the ring's track ends (metal3 for the bus
    # below the stages, metal5 for the bus over them)
    lay = rg["geom"].get("pin_layer", "metal3")
    for net, y in rg["geom"]["tracks"].items():
        tx = rg["geom"].get("track_x0", {}).get(net, 0.3)
        c.rect(lay, ox + tx, oy + y - 0.13, ox + tx + 0.5, oy + y + 0.13)
        c.pin(net, lay, ox + tx + 0.05, oy + y - 0.1, ox + tx + 0.25, oy + y + 0.1)
    # ---- analog cells: rails and ports
    def clear(x, net):
        return all(abs(x - u) > 0.6 or un == net for u, un in used)

    for n in ("vref", "trimdac", "vtoi", "repbias"):
        G = cells[n]["geom"]
        ox, oy = offs[n]
        # rails: metal1 stubs out of the cell's left edge (no tap contact under the stack)
        for net in ("vss", "vdd"):
            r = G[net]
            if r is None:
                continue
            ok = [g(ox - 0.5 - 0.1 * i) for i in range(12) if clear(g(ox - 0.5 - 0.1 * i), net)]
            if not ok:
                raise RuntimeError(f"vco_core: no room for the {n} {net} rail drop")
            xs_ = ok[0]
            ym = g(oy + (r[0] + r[1]) / 2)
            c.rect("metal1", xs_ - 0.3, oy + r[0], ox + 0.3, oy + r[1])
            stack(xs_, ym)
            drop(net, xs_, ym)
    for n in ("vref", "trimdac", "vtoi", "repbias"):
        G = cells[n]["geom"]
        ox, oy = offs[n]
        busy = list(G["m4"])
        for port, net in CORE_CONN[n].items():
            y = G["track"][port]
            x1, x2 = G["spans"][port]
            if net in BUS_NETS:
                # a drop x on the track, clear of the cell's own metal4 and other drops
                cand = [round(x1 + 0.3 + 0.05 * i, 3) for i in range(int((x2 - x1 - 0.6) / 0.05) + 1)]
                ok = [xc for xc in cand if all(abs(xc - b) > 0.8 for b in busy) and clear(ox + xc, net)]
                if not ok:
                    raise RuntimeError(f"vco_core: no drop position for {n}.{port}")
                xc = ok[len(ok) // 2]
                busy.append(xc)
                c.cut("via3", g(ox + xc), g(oy + y))
                c.rect("metal3", ox + xc - 0.2, oy + y - 0.13, ox + xc + 0.2, oy + y + 0.13)
                drop(net, g(ox + xc), g(oy + y))
            else:
                # core port served by one cell only: label on a top-level shape over its track
                c.rect("metal3", ox + x1, oy + y - 0.13, ox + x1 + 0.5, oy + y + 0.13)
                c.pin(net, "metal3", ox + x1 + 0.05, oy + y - 0.1, ox + x1 + 0.25, oy + y + 0.1)
    # ---- bus (metal5)
    for net, y in bus.items():
        xs_ = drops[net]
        c.rect("metal5", min(xs_) - 0.3, y - 0.2, max(xs_) + 0.3, y + 0.2)
    for net in ("vbn", "vcas", "vbpr"):      # internal nets named (finger check)
        x0 = min(drops[net]) - 0.25
        c.tcl(f"netlabel {net} metal5 {g(x0)} {g(bus[net] - 0.1)} {g(x0 + 0.2)} {g(bus[net] + 0.1)}")
    for net in ("vbp", "vr"):
        c.pin(net, "metal5", min(drops[net]) - 0.25, bus[net] - 0.1, min(drops[net]) - 0.05, bus[net] + 0.1)
    # ---- bounding box of the cells and the guard ring around them
    xs1 = [offs[n][0] + bb[n][0] for n in offs] + [min(min(v) for v in drops.values()) - 0.5]
    xs2 = [offs[n][0] + bb[n][2] for n in offs]
    ys1 = [offs[n][1] + bb[n][1] for n in offs]
    ys2 = [offs[n][1] + bb[n][3] for n in offs]
    X1, X2, Y1, Y2 = min(xs1) - GUARD_GAP, max(xs2) + GUARD_GAP, min(ys1) - GUARD_GAP, max(ys2) + GUARD_GAP
    X1, X2, Y1, Y2 = g(X1), g(X2), g(Y1), g(Y2)
    gw = GUARD_W
    guard_ring(c, X1, Y1, X2, Y2, gw)
    # tie to vss: the ring's vss rail stub carried on to the guard ring
    ox, oy = offs["ring"]
    y1, y2 = rails["vss"]
    c.rect("metal1", X1 - 0.1, oy + y1, ox - 1.0 + 0.3, oy + y2)
    # vss port label on the ring's vss rail stub (not on the guard ring: the guard check
    # must see the ring tied to vss through metal, not by its own label)
    ox, oy = offs["ring"]
    y1, y2 = rails["vss"]
    c.pin("vss", "metal1", ox - 0.6, oy + y1 + 0.02, ox - 0.4, oy + y2 - 0.02)
    ox, oy = offs["ring"]
    y1, y2 = rails["vdd"]
    xv = g(ox - 1.0 - 0.9 * 2)
    c.pin("vdd", "metal1", xv - 0.25, oy + y1 + 0.02, xv - 0.05, oy + y2 - 0.02)
    outer = (g(X1 - gw), g(Y1 - gw), g(X2 + gw), g(Y2 + gw))
    c.geom = dict(outer=outer, inner=(X1, Y1, X2, Y2), offs=offs, bus=bus)
    res = build(c, [], subcells=["stage", "ring", "vref", "trimdac", "vtoi", "repbias"])
    from .verify import klayout_script
    klayout_script("fix_rhigh.py", gds=res["gds"])
    res["geom"] = c.geom
    res["area_um2"] = round((outer[2] - outer[0]) * (outer[3] - outer[1]), 1)
    return res
