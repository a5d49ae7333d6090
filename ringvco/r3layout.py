"""Magic layout of the revision-3 ring (issue 14): `stage3` and `ring3`, sizes from
ringvco.design.CORE3.  Same flow as ringvco.layout (kit generators for every device, one Magic
Tcl script per cell).

    python -m ringvco.r3layout [stage3] [ring3]     # -> build/layout/<cell>.{tcl,mag,gds}

Stage floorplan, bottom to top (mirror symmetric about the vertical centre line: every device
of the outn half has its twin of the outp half at the mirrored place):

    vss rail over a p-substrate tap (runs through abutted stages)
    NMOS row, diffusions top-aligned:  ff3 | main1 | latch5 | latch6 | main2 | ff4
    gate channel (1.0 um, the NWell edge in its middle)
    PMOS row, the same columns, diffusions bottom-aligned
    this stage's rail vr (metal1, stops 0.5 um short of the cell edges: a rail per stage)
    vbp rail (the tail's gate bar, runs through)
    tail MT: 12 fingers, sources up to vdd, drains down to vr in metal2
    vdd rail over an n-well tap; ONE n-well from the PMOS row up (every PMOS bulk at vdd)

Each inverter is drawn as in a standard cell: the NMOS and PMOS fingers are aligned and ONE
poly line per finger runs from the NMOS through the gate channel into the PMOS (the kit
generator draws the devices without gate contacts; the poly, the bar joining the fingers and
the one poly contact are drawn here, in the channel), and the drain contact column continues in
metal1 through the channel from the NMOS drain to the PMOS drain.  So a phase node has no
vertical metal2 gate or drain strap: the input is the poly bar's contact in the channel, the
output a metal1 column per device joined by ONE horizontal metal2 wire per half (outn over the
NMOS row, outp over the PMOS row, 1.7 um apart).  Main and feed-forward devices have 2 fingers
with the drain in the middle (the least drain area on the phase node); the latch 1 finger.
Dummy poly lines (no diffusion) at both row ends, at the poly spacing of a finger pitch.
"""
from __future__ import annotations

import sys

import re
import shutil

from .design import CORE3 as D3
from .layout import (OUT, Cell, Dev, M2W, M3W, _bbox, _rects, build, g, generate, wdraw)
from .paths import ROOT

# The committed text views: stage3.mag, ring3.mag and the kit-generated device cells they use,
# each under a name made from its parameters (Dev.key) and with every timestamp 0, so that a
# rebuild from the sources writes the same bytes (tests/test_ring3.py).
VIEWS = ROOT / "layout" / "ring3"

NM, PM = "sg13_lv_nmos", "sg13_lv_pmos"
CHANNEL = 1.00          # NMOS diffusion top -> PMOS diffusion bottom (NW.c + NW.d = 0.62, pSD 0.30 + 0.30)
PITCH_GAP = 0.30        # diffusion to diffusion between device columns (Act.b 0.21)
GATE_CONT_DX = 0.26     # poly contact centre beyond the outer finger's centre... see _gate_x
OUT_DY = 0.35           # output wires: 0.35 um into the NMOS / PMOS rows from the channel
NOG = "nog"             # device variant without gate contacts (topc 0 botc 0)
OUT_PIN_AT = (("5", "outn"), ("6", "outp"))   # output pins at these devices' drains


def plan3():
    """Device columns left to right: (name, nf, wn_f, wp_f, L, gate net, drain net, side).
    side: +1 the drain column of a 1-finger device is its right one; the gate contact sits on
    the side away from the drain (2 fingers: drain in the middle, contact on side -side)."""
    L, nf = D3["L"], D3["nf"]
    ff = (D3["wfn_f"], D3["wfp_f"], D3["lff"])
    mn = (D3["wn_f"], D3["wp_f"], L)
    la = (D3["wln"], D3["wlp"], D3["ll"])
    return [("3", nf, *ff, "skp", "outn", +1),
            ("1", nf, *mn, "inp", "outn", +1),
            ("5", 1, *la, "outp", "outn", +1),
            ("6", 1, *la, "outn", "outp", -1),
            ("2", nf, *mn, "inn", "outp", -1),
            ("4", nf, *ff, "skn", "outp", -1)]


def devs3():
    """The device variants: (list, tail)."""
    out = []
    for nm, nf, wn, wp, l, *_ in plan3():
        out += [Dev(NM, wdraw(wn), l, nf, NOG), Dev(PM, wdraw(wp), l, nf, NOG)]
    tail = Dev(PM, wdraw(D3["wt_f"]), D3["lt"], D3["ngt"], "bot")
    return list(dict.fromkeys(out + [tail])), tail


def gen_geoms(devs: list[Dev]) -> dict:
    """Generate each variant with the kit generator (one Magic run) and read back: contact
    columns (metal1 over each S/D contact column, left to right), poly fingers (x1, x2),
    diffusion and well boxes, the gate bar (variants with a contact row)."""
    gdir = generate(devs, "geom3.tcl")
    out = {}
    for d in devs:
        r = _rects((gdir / f"{d.key}.mag").read_text())
        dc = sorted(r.get("ndiffc", []) + r.get("pdiffc", []))
        m1 = r.get("metal1", [])
        cols = [_bbox([m for m in m1 if m[0] <= c[2] and m[2] >= c[0] and m[1] < c[3] and m[3] > c[1]] + [c])
                for c in dc]
        gates = sorted(r.get("nmos", []) + r.get("pmos", []))
        diff = _bbox(r.get("ndiff", []) + r.get("pdiff", []) + gates)
        gb = None
        if "polycont" in r:
            pc = _bbox(r["polycont"])
            gb = _bbox([m for m in m1 if m[1] >= pc[1] - 1e-6 and m[3] <= pc[3] + 1e-6] + [pc])
        out[d] = dict(cols=cols, fingers=[(x1, x2) for x1, _, x2, _ in gates], diff=diff,
                      well=_bbox(r["nwell"]) if "nwell" in r else None, gbar=gb)
    return out


def _gate_x(G: dict, side: int) -> float:
    """x of the poly contact of a device (relative): 0.45 um beyond the outermost finger's
    centre on the side away from the drain (clear of the drain metal1 column)."""
    f = G["fingers"][0] if side > 0 else G["fingers"][-1]
    xc = (f[0] + f[1]) / 2
    return g(xc - side * 0.45) if len(G["fingers"]) == 1 else g(xc - side * GATE_CONT_DX - side * 0.19)


def draw_stage3(geo, name="stage3") -> Cell:
    c = Cell(name)
    plan = plan3()
    _, tail = devs3()
    gn = {p[0]: geo[Dev(NM, wdraw(p[2]), p[4], p[1], NOG)] for p in plan}
    gp = {p[0]: geo[Dev(PM, wdraw(p[3]), p[4], p[1], NOG)] for p in plan}
    half = {nm: max(abs(gn[nm]["diff"][0]), abs(gp[nm]["diff"][0])) for nm in gn}
    gx_rel = {p[0]: _gate_x(gn[p[0]], p[7] if p[1] == 1 else -p[7]) for p in plan}
    # columns: diffusion to diffusion PITCH_GAP apart; the gate contact (poly 0.15 beyond its
    # centre) must also clear the neighbour's diffusion by 0.2
    xs, x = [], 0.0
    for i, p in enumerate(plan):
        left = max(half[p[0]], -gx_rel[p[0]] + 0.15 + 0.1)
        if i:
            prev = plan[i - 1][0]
            right_prev = max(half[prev], gx_rel[prev] + 0.15 + 0.1)
            x = g(x + right_prev + PITCH_GAP + left)
        else:
            x = g(left + 1.6)                      # room for the dummy poly and the ring strap
        xs.append(x)
    last = plan[-1][0]
    width = g(xs[-1] + max(half[last], gx_rel[last] + 0.25) + 1.6)

    # y: NMOS diffusion tops at 0, PMOS diffusion bottoms at CHANNEL
    y_nt, y_pb = 0.0, CHANNEL
    yg = g(CHANNEL / 2)                    # poly bar and contact row
    y_outn, y_outp = g(y_nt - OUT_DY), g(y_pb + OUT_DY)
    ngeo, pgeo = {}, {}
    for (nm, nf, wn, wp, l, gnet, dnet, s), x in zip(plan, xs):
        Gn, Gp = gn[nm], gp[nm]
        yn, yp = g(y_nt - Gn["diff"][3]), g(y_pb - Gp["diff"][1])
        ngeo[nm], pgeo[nm] = (Gn, yn), (Gp, yp)
        c.place(Dev(NM, wdraw(wn), l, nf, NOG), f"MN{nm}", x, yn)
        c.place(Dev(PM, wdraw(wp), l, nf, NOG), f"MP{nm}", x, yp)
        # poly: each finger from the NMOS to the PMOS, a bar joining the fingers, the contact
        for f1, f2 in Gn["fingers"]:
            c.rect("poly", x + f1, y_nt, x + f2, y_pb)
        gx = g(x + gx_rel[nm])
        fx = [x + (f1 + f2) / 2 for f1, f2 in Gn["fingers"]]
        c.rect("poly", min(fx + [gx]) - 0.15, yg - 0.15, max(fx + [gx]) + 0.15, yg + 0.15)
        c.rect("polycont", gx - 0.08, yg - 0.08, gx + 0.08, yg + 0.08)
        c.rect("metal1", gx - 0.13, yg - 0.18, gx + 0.13, yg + 0.18)    # M1.d area 0.09
    # dummy poly at both row ends, a finger pitch beyond the outer fingers, N to P
    for i, sgn in ((0, -1), (len(plan) - 1, +1)):
        nm, l = plan[i][0], plan[i][4]
        Gn, yn = ngeo[nm]
        Gp, yp = pgeo[nm]
        f = Gn["fingers"][0] if sgn < 0 else Gn["fingers"][-1]
        pitch_f = 2 * abs(Gn["cols"][0][0] - Gn["cols"][1][0]) if len(Gn["cols"]) > 1 else 0.56
        xd = g(xs[i] + (f[0] + f[1]) / 2 + sgn * (half[nm] + 0.35))
        c.rect("poly", xd - l / 2, Gn["diff"][1] + yn - 0.18, xd + l / 2, Gp["diff"][3] + yp + 0.18)

    # rails
    n_bot = min(G["cols"][0][1] + y for G, y in ngeo.values())
    vss = (g(n_bot - 1.0), g(n_bot - 0.40))
    p_top = max(G["cols"][0][3] + y for G, y in pgeo.values())
    vr = (g(p_top + 0.40), g(p_top + 1.0))
    c.rect("psubdiff", 0.3, vss[0] + 0.05, width - 0.3, vss[1] - 0.05)
    c.rect("psubdiffcont", 0.4, vss[0] + 0.15, width - 0.4, vss[1] - 0.15)
    c.rect("metal1", 0, vss[0], width, vss[1])
    vr_x = (0.5, g(width - 0.5))             # a rail per stage: not abutted
    c.rect("metal1", vr_x[0], vr[0], vr_x[1], vr[1])

    inputs, wires = {}, {"outn": [], "outp": []}
    for (nm, nf, wn, wp, l, gnet, dnet, s), x in zip(plan, xs):
        Gn, yn = ngeo[nm]
        Gp, yp = pgeo[nm]
        ncols = [(C[0] + x, C[1] + yn, C[2] + x, C[3] + yn) for C in Gn["cols"]]
        pcols = [(C[0] + x, C[1] + yp, C[2] + x, C[3] + yp) for C in Gp["cols"]]
        if nf == 1:
            di = len(ncols) - 1 if s > 0 else 0
        else:
            di = len(ncols) // 2
        for i in range(len(ncols)):
            if i == di:
                continue
            if nf > 1 and i % 2 != 0:
                continue
            c.rect("metal1", ncols[i][0], vss[1] - 0.1, ncols[i][2], ncols[i][1] + 0.05)
            c.rect("metal1", pcols[i][0], pcols[i][3] - 0.05, pcols[i][2], vr[0] + 0.1)
        nd, pd = ncols[di], pcols[di]
        dx = g((nd[0] + nd[2]) / 2)
        c.rect("metal1", nd[0], nd[1], nd[2], pd[3])            # drain: N -> P in metal1
        yv = y_outn if dnet == "outn" else y_outp
        c.cut("via1", dx, yv)
        wires[dnet].append(dx)
        gx = g(x + gx_rel[nm])
        c.cut("via1", gx, yg)
        if gnet in wires:                    # latch gate: a metal2 jog to the other half's wire
            yw = y_outn if gnet == "outn" else y_outp
            c.rect("metal2", gx - M2W / 2, min(yg, yw) - 0.15, gx + M2W / 2, max(yg, yw) + 0.15)
            wires[gnet].append(gx)
        else:                                # input: metal2 and metal3 pads, the pin on metal3
            c.rect("metal2", gx - 0.15, yg - 0.25, gx + 0.15, yg + 0.25)    # M2.d area 0.144
            c.cut("via2", gx, yg)
            c.rect("metal3", gx - 0.15, yg - 0.30, gx + 0.15, yg + 0.30)
            c.pin(gnet, "metal3", gx - 0.1, yg - 0.1, gx + 0.1, yg + 0.1)
            inputs[gnet] = (gx, yg)
    outputs = {}
    for net, yw in (("outn", y_outn), ("outp", y_outp)):
        x1, x2 = min(wires[net]) - 0.15, max(wires[net]) + 0.15
        c.rect("metal2", x1, yw - M2W / 2, x2, yw + M2W / 2)
    # output pins: via2 + metal3 pad on the wire at the latch drain (next to the centre line)
    for nm, net in OUT_PIN_AT:
        i = [p[0] for p in plan].index(nm)
        Gn, yn = ngeo[nm]
        s = plan[i][7]
        col = Gn["cols"][-1] if s > 0 else Gn["cols"][0]
        ox = g(xs[i] + (col[0] + col[2]) / 2)
        yw = y_outn if net == "outn" else y_outp
        c.cut("via2", ox, yw)
        c.rect("metal3", ox - 0.15, yw - 0.30, ox + 0.15, yw + 0.30)
        c.pin(net, "metal3", ox - 0.1, yw - 0.1, ox + 0.1, yw + 0.1)
        outputs[net] = (ox, yw)

    # ---- tail MT (gate vbp, gate bar at its bottom = the vbp rail), same n-well
    Gt = geo[tail]
    vbp_h = 0.30
    yt = g(vr[1] + 0.45 + vbp_h - Gt["gbar"][3])       # vbp rail bottom 0.45 um above vr
    xt = g(width / 2)
    c.place(tail, "MT", xt, yt)
    tcols = [(C[0] + xt, C[1] + yt, C[2] + xt, C[3] + yt) for C in Gt["cols"]]
    tgb = (Gt["gbar"][0] + xt, Gt["gbar"][1] + yt, Gt["gbar"][2] + xt, Gt["gbar"][3] + yt)
    vbp = (g(tgb[3] - vbp_h), g(tgb[3]))
    c.rect("metal1", 0, vbp[0], width, vbp[1])
    vdd_bot = g(max(C[3] for C in tcols) + 0.40)
    vdd = (vdd_bot, g(vdd_bot + 0.60))
    c.rect("nwell", 0, g(yg), width, g(vdd[1] + 0.35))
    c.rect("nsubdiff", 0.3, vdd[0] + 0.05, width - 0.3, vdd[1] - 0.05)
    c.rect("nsubdiffcont", 0.4, vdd[0] + 0.15, width - 0.4, vdd[1] - 0.15)
    c.rect("metal1", 0, vdd[0], width, vdd[1])
    yvr = g((vr[0] + vr[1]) / 2)
    for j, col in enumerate(tcols):
        if j % 2 == 0:          # sources up to vdd
            c.rect("metal1", col[0], col[3] - 0.1, col[2], vdd[0] + 0.1)
        else:                   # drains: metal2 down across the vbp rail to vr
            dx = g((col[0] + col[2]) / 2)
            c.cut("via1", dx, col[1] + 0.15)
            c.cut("via1", dx, yvr)
            c.rect("metal2", dx - M2W / 2, yvr - 0.15, dx + M2W / 2, col[1] + 0.3)
    for net, (y1, y2), x0 in (("vss", vss, 0.05), ("vr", vr, vr_x[0] + 0.05),
                              ("vdd", vdd, 0.05), ("vbp", vbp, 0.05)):
        c.pin(net, "metal1", x0, y1 + 0.02, x0 + 0.2, y2 - 0.02)
    c.geom = dict(width=width, xs=xs, vss=vss, vr=vr, vdd=vdd, vbp=vbp,
                  inputs=inputs, outputs=outputs, top=g(vdd[1] + 0.35), chan_top=y_outp,
                  tail_x=xt, tail_y=yt,
                  tail_diff=tuple(round(v, 4) for v in (Gt["diff"][0] + xt, Gt["diff"][1] + yt,
                                                        Gt["diff"][2] + xt, Gt["diff"][3] + yt)),
                  bottom=vss[0])
    return c


def _fixed_stamps(paths):
    """Every `timestamp N` line of these .mag files set to 0 (Magic writes the wall clock)."""
    for p in paths:
        p.write_text(re.sub(r"^timestamp \d+$", "timestamp 0", p.read_text(), flags=re.M))


def build_stage3(name="stage3") -> dict:
    devs, _ = devs3()
    geo = gen_geoms(devs)
    keys = sorted(d.key for d in devs)
    for k in keys:                       # the device cells under their parameter names
        shutil.copy(OUT / "geom" / f"{k}.mag", OUT / f"{k}.mag")
    c = draw_stage3(geo, name)
    c.lines[:0] = [f"set dev({k}) {k}" for k in keys]
    res = build(c, [])
    _fixed_stamps([OUT / f"{name}.mag"] + [OUT / f"{k}.mag" for k in keys])
    res["geom"] = c.geom
    res["views"] = [f"{name}.mag"] + [f"{k}.mag" for k in keys]
    return res


# ---------------------------------------------------------------- the ring: 2 x 2
# Stages 1 2 in the top row, 4 3 below it (ring order clockwise); the bottom row is the top row
# flipped about the outer edge of its vss rail (the two rails abut) and shifted right by R3_DX (so that no
# two pins of the rows share an x: their metal4 drops would short), and the four pin rows sit
# within 4 um of that line.  Every node (its output and the two inputs it drives) spans both
# rows and both columns.  Its metal5 track runs over that central band, one track length for
# all; the tracks are in phase order p1 p2 p3 p4 n1 n2 n3 n4 (each track's neighbours 45 deg
# away: a coupling counts 1 - cos 45 = 0.29 of a quiet one), no shield between them, and a vss
# shield beyond each end track at the distance where it loads that track as much as the
# missing 45-deg neighbour would (Magic's metal5 sidewall coefficient 53.1 aF/um / (gap +
# 0.021 um)).
R3_PITCH = 1.10            # metal5 track pitch (gap 0.84 um)
R3_DX = 2.95               # bottom row shift: every pin x 0.45 um from every pin x of the top row
M5_SIDE = (53.1, 0.021)    # Magic metal5 sidewall coupling: aF/um / (gap + 0.021 um)
PHASE_ORDER = ("p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4")
# The track order (bottom to top), the track pitch and the bottom row's shift were chosen among
# the 16 orders that keep 45-deg neighbours (rotations and reversals of PHASE_ORDER), pitches 0.9
# and 1.1 um and shifts 2.6 / 2.8 / 2.95 um (96 layouts) by the phase-spacing error of the
# RC-extracted ring without mismatch (tt, vbp 0.64 V, 8 ns at 10 ps): 0.31 deg rms for this one
# (0.22 / 0.30 deg at ss / ff), 0.30-1.64 deg for the others; the previous choice (pitch 0.9,
# shift 2.8) gave 0.51.  The layout with the least spread of effective wire C (5.0 %) gave 0.74:
# the spread of C alone does not decide it.  2026-12-17.
R3_ORDER = ("p3", "p2", "p1", "n4", "n3", "n2", "n1", "p4")


def end_shield_gap(pitch: float = R3_PITCH, w: float = M3W) -> float:
    """Gap from an end track to its shield that loads it as one 45-deg neighbour does."""
    import math
    k, d0 = M5_SIDE
    return (pitch - w + d0) / (1 - math.cos(math.radians(45))) - d0


def ring3_place(W: float, yc: float) -> list[tuple[float, float, bool]]:
    """(x, y, flipped) of stage instances x1..x4: the child origin's place in the ring; yc: the
    stage's vss rail centre (the flip axis)."""
    return [(0.0, -yc, False), (W, -yc, False), (g(W + R3_DX), yc, True), (R3_DX, yc, True)]


def _xy(pl, px, py):
    x, y, flip = pl
    return g(x + px), g(y - py if flip else y + py)


def track_order(pins: dict, ys: list[float]) -> dict:
    """The phase order (rotated or reversed: it stays a chain of 45-deg neighbours) whose
    largest total drop length of a node is least (ties: least sum); pins {net: [(x, y), ...]}.
    Returns {net: y}."""
    cyc = list(PHASE_ORDER)
    cands = [cyc[k:] + cyc[:k] for k in range(8)]
    cands += [list(reversed(c_)) for c_ in cands]
    best = None
    for order in cands:
        cost = [sum(abs(y - py) for _, py in pins[n]) for n, y in zip(order, ys)]
        key = (round(max(cost), 3), round(sum(cost), 3))
        if best is None or key < best[0]:
            best = (key, order)
    return dict(zip(best[1], ys))


def draw_ring3(sg: dict, name="ring3", order=None) -> Cell:
    from .layout import ring_conn
    c = Cell(name)
    W = sg["width"]
    yc = g(sg["vss"][0])               # flip axis: the vss rail's outer edge (the rails abut)
    place = ring3_place(W, yc)
    for i, (x, y, flip) in enumerate(place):
        c.tcl(f"place stage3 x{i + 1} {g(x)} {g(y)}" + (" v" if flip else ""))
    x_right = g(2 * W + R3_DX)
    # the two rows' substrate taps abut at y = 0 with 0.1 um between their diffusions: one
    # diffusion across (contacts of different cells must not touch, diffusion may)
    c.rect("psubdiff", g(R3_DX + 0.3), -0.1, g(2 * W - 0.3), 0.1)
    pins = {}
    for i, conn in enumerate(ring_conn()):
        spins = {**{k: sg["inputs"][k] for k in ("inp", "inn", "skp", "skn")}, **sg["outputs"]}
        for port, net in conn.items():
            pins.setdefault(net, []).append(_xy(place[i], *spins[port]))
    allx = sorted(x for v in pins.values() for x, _ in v)
    if min(b - a for a, b in zip(allx, allx[1:])) < 0.45 - 1e-9:
        raise ValueError("two ring3 pins closer than 0.45 um in x: their drops would touch")
    p = R3_PITCH
    ys = [g((k - 3.5) * p) for k in range(8)]
    tracks = dict(zip(order or R3_ORDER, ys))
    d_end = g(end_shield_gap(p) + M3W)
    shields = [g(ys[0] - d_end), g(ys[-1] + d_end)]
    # one track length for all: the longest pin span + 0.3 um at each end
    L_t = g(max(max(x for x, _ in v) - min(x for x, _ in v) for v in pins.values()) + 0.6)
    x_lo, x_hi = -0.2, g(x_right + 0.2)
    tx0 = {}
    for net, y in tracks.items():
        xs_ = [x for x, _ in pins[net]]
        x0 = g(min(max(min(xs_) - 0.3, x_lo + 0.3), x_hi - 0.3 - L_t))
        tx0[net] = x0
        c.rect("metal5", x0, y - M3W / 2, x0 + L_t, y + M3W / 2)
        c.pin(net, "metal5", x0 + 0.05, y - 0.1, x0 + 0.25, y + 0.1)
    for y in shields:
        c.rect("metal5", x_lo, y - M3W / 2, x_hi, y + M3W / 2)
    # shield straps: metal4, a via stack to the shared vss rail (y = 0), clear of every pin
    straps = [1.2, g(W + 1.2), g(x_right - 1.2)]
    for xs_ in straps:
        if min(abs(xs_ - x) for x in allx) < 0.6:
            raise ValueError(f"shield strap at x={xs_} too close to a drop")
        c.rect("metal1", xs_ - 0.2, -0.2, xs_ + 0.2, 0.2)      # on one or both abutted rails
        c.cut("via1", xs_, 0.0)
        c.rect("metal2", xs_ - 0.2, -0.2, xs_ + 0.2, 0.2)
        c.cut("via2", xs_, 0.0)
        c.rect("metal3", xs_ - 0.2, -0.2, xs_ + 0.2, 0.2)
        c.cut("via3", xs_, 0.0)
        c.rect("metal4", xs_ - 0.15, min(shields) - 0.15, xs_ + 0.15, max(shields) + 0.15)
        for y in shields:
            c.cut("via4", xs_, y)
    # drops: metal4 from each pin to its node's track; every node's drops padded to one total
    # length (the pad extends the node's shortest drop past its pin, away from the track)
    tot = {n: sum(abs(tracks[n] - py) for _, py in v) for n, v in pins.items()}
    need = max(tot.values())
    lengths = {}
    for net, v in pins.items():
        pad = g(need - tot[net])
        y_t = tracks[net]
        short = min(range(len(v)), key=lambda k: abs(v[k][1] - y_t))
        for k, (px, py) in enumerate(v):
            y1, y2 = sorted((py, y_t))
            if k == short and pad > 0:
                if py >= y_t:
                    y2 = g(y2 + pad)
                else:
                    y1 = g(y1 - pad)
            y1, y2 = y1 - 0.15, y2 + 0.15
            if y2 - y1 < 0.76:                  # M4.d minimum area 0.144 um2 at 0.2 um width
                y1, y2 = g((y1 + y2) / 2 - 0.38), g((y1 + y2) / 2 + 0.38)
            c.rect("metal4", px - 0.1, y1, px + 0.1, y2)
            c.cut("via3", px, py)
            c.cut("via4", px, y_t)
            lengths.setdefault(net, []).append(round(y2 - y1 - 0.3, 3))
    # rails: vbp of the two rows joined in metal2 at the left edge (the bottom row starts R3_DX
    # to the right: a metal2 jog onto its rail), vdd likewise at the right edge
    vb, vd = sg["vbp"], sg["vdd"]
    yb_t, yb_b = _xy(place[0], 0, (vb[0] + vb[1]) / 2)[1], _xy(place[3], 0, (vb[0] + vb[1]) / 2)[1]
    yd_t, yd_b = _xy(place[0], 0, (vd[0] + vd[1]) / 2)[1], _xy(place[3], 0, (vd[0] + vd[1]) / 2)[1]
    for x_v, y_a, y_b, x_a, x_b in ((0.3, yb_b, yb_t, g(R3_DX + 0.3), 0.3),
                                    (g(x_right - 0.3), yd_b, yd_t, g(x_right - 0.3), g(2 * W - 0.3))):
        c.rect("metal2", x_v - M2W / 2, y_a - M2W / 2, x_v + M2W / 2, y_b + M2W / 2)
        for x_end, y_end in ((x_a, y_a), (x_b, y_b)):
            c.rect("metal2", min(x_v, x_end) - 0.2, y_end - M2W / 2, max(x_v, x_end) + 0.2,
                   y_end + M2W / 2)                 # 0.2: via1 end enclosure (M2.c1)
            c.cut("via1", x_end, y_end)
    for net, key in (("vss", "vss"), ("vdd", "vdd"), ("vbp", "vbp")):
        y1, y2 = sg[key]
        ya, yb = sorted((_xy(place[0], 0, y1)[1], _xy(place[0], 0, y2)[1]))
        c.pin(net, "metal1", 0.55, ya + 0.02, 0.75, yb - 0.02)
    for i in range(4):
        y1, y2 = sg["vr"]
        ya, yb = sorted((_xy(place[i], 0, y1)[1], _xy(place[i], 0, y2)[1]))
        xm = g(place[i][0] + W / 2)
        c.pin(f"vr{i + 1}", "metal1", xm - 0.1, ya + 0.02, xm + 0.1, yb - 0.02)
    c.geom = dict(drop_lengths=lengths, drop_total=round(need, 3), track_length=L_t,
                  tracks=tracks, track_x0=tx0, pins=pins, plan="2x2", pin_layer="metal5",
                  shields=shields, pitch=p)
    return c


def build_ring3(name="ring3", order=None) -> dict:
    """4 stage3 in a 2 x 2 (draw_ring3); no rail decoupling (each stage's rail is its own
    port vr<i>)."""
    st = build_stage3()
    c = draw_ring3(st["geom"], name, order)
    res = build(c, [], subcells=["stage3"])
    _fixed_stamps([OUT / f"{name}.mag"] + [OUT / v for v in st["views"]])
    res["geom"] = c.geom
    res["stage"] = st["geom"]
    res["views"] = [f"{name}.mag"] + st["views"]
    return res


def save_views() -> list:
    """Copy the built text views of ring3 (and stage3, and its devices) into layout/ring3/."""
    r = build_ring3()
    VIEWS.mkdir(parents=True, exist_ok=True)
    for old in VIEWS.glob("*.mag"):
        if old.name not in r["views"]:
            old.unlink()
    for v in r["views"]:
        shutil.copy(OUT / v, VIEWS / v)
    return r["views"]


CELLS = {"stage3": build_stage3, "ring3": build_ring3}


def main(argv=None) -> int:
    """python -m ringvco.r3layout [stage3] [ring3]   build the cells into build/layout
       python -m ringvco.r3layout --views            rebuild and copy the .mag views to layout/ring3"""
    argv = argv if argv is not None else sys.argv[1:]
    if "--views" in argv:
        v = save_views()
        print(f"{len(v)} views -> {VIEWS}: {', '.join(v)}")
        return 0
    names = [a for a in argv if not a.startswith("-")] or list(CELLS)
    for n in names:
        r = CELLS[n]()
        print(f"{n}: {r['gds']} (magic DRC errors: {r['magic_drc']}, {r['seconds']} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
