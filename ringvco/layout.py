"""Magic layout generators of the core cells, sizes read from ringvco.design.CORE.

    python -m ringvco.layout [stage ring ...]      # -> build/layout/<cell>.{tcl,mag,gds}

Every cell is a Magic Tcl script written here (build/layout/<cell>.tcl, sourcing the
committed helper procs layout/lib.tcl) and run by Magic with the kit's magicrc.  Kit
devices come only from the kit's Magic generators (magic::gencell_makecell); this module
adds taps, wells, wiring and pin labels.  Two Magic runs per cell: the first generates each
device variant once and saves it, so its geometry (contact columns, gate bar, wells) can be
read back; the second places the devices and draws the wiring around that geometry.  A size
change in design.py therefore moves the wiring with it.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import env
from .design import CORE as D, ff_widths, latch_widths
from .paths import BUILD, ROOT

OUT = BUILD / "layout"
LIB_TCL = ROOT / "layout" / "lib.tcl"
GRID = 0.005          # Magic internal grid (um)

# routing rules used here (kit values, with margin where noted)
M2W = 0.26            # metal2 strap width (via1 0.19 + enclosure)
M3W = 0.26            # metal3 track width
PAD = 0.30            # metal1 pad side around a via1 on a gate bar
TRACK_PITCH = 0.50    # stage channel: input pad row -> outn -> outp track pitch
# Phase bus below the ring: every phase track is 40 um long and at the minimum metal3 space
# each neighbour adds 8.6 fF (Magic extraction, sidewall ~215 aF/um at 0.24 um).  With phase
# tracks as neighbours (p_i beside n_i) that was half of the 31 fF per node, weighted up to
# 2x by the opposite swing, and unequal between the outer and inner tracks (3.7 deg phase
# error after extraction).  Since 2026-12-16 vss shields separate every two tracks, at a
# 0.8 um pitch (0.54 um gaps): effective node C 42.8 -> 36.6 fF (shields, 0.5 um) -> 29.1 fF
# (0.8 um), for +310 and +426 um2 of core (docs/pex.md, "Shielded phase bus").
BUS_PITCH = 0.80
M1_AREA = 0.09        # metal1 minimum area (M1.d), um2
WGRID = 0.01          # finger width grid of the kit generator (gate centred on 5 nm)


def g(x: float) -> float:
    """Snap to the internal grid."""
    return round(round(x / GRID) * GRID, 4)


def magicrc() -> Path:
    return env.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def magic_cmd(script: Path) -> list[str]:
    """Magic in batch mode with the kit's rc file, address-space randomisation off: Magic orders
    devices and extresist sub-nodes by pointer hashes, so with it on two extractions of the same
    layout list the devices in different orders (measured: every device line moved), ngspice
    then pivots differently and an operating point that converged once can hit a singular
    matrix the next time.  With `setarch -R` the output is byte-identical run to run
    (tests/test_pex.py)."""
    import platform
    return ["setarch", platform.machine(), "-R", "magic", "-dnull", "-noconsole", "-rcfile",
            str(magicrc()), str(script)]


def run_magic(script: Path, cwd: Path) -> str:
    p = subprocess.run(magic_cmd(script),
                       cwd=cwd, capture_output=True, text=True, env=env.sim_env())
    if p.returncode != 0:
        raise RuntimeError(f"magic {script.name} failed rc={p.returncode}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    return p.stdout


# ---------------------------------------------------------------- device variants
@dataclass(frozen=True)
class Dev:
    kind: str          # sg13_lv_nmos | sg13_lv_pmos
    w: float           # width per finger (um)
    l: float
    nf: int = 1
    gate: str = "top"  # gate contact row: top | bot; top0 | bot0: no generator contact row,
                       # a single contact drawn by the parent at the gate's middle (GATE_SHAPES)

    @property
    def key(self) -> str:
        return f"{self.kind}_w{self.w:g}_l{self.l:g}_nf{self.nf}_{self.gate}".replace(".", "p")

    def args(self) -> str:
        topc, botc = {"top": (1, 0), "bot": (0, 1)}.get(self.gate, (0, 0))
        return (f"w {self.w:g} l {self.l:g} nf {self.nf} m 1 guard 0 conn_gates 1 "
                f"viasrc 0 viadrn 0 viagate 0 topc {topc} botc {botc}")


def finger_split(w_total: float, ng: int) -> list[tuple[int, float]]:
    """ng fingers summing exactly to w_total on the 5 nm grid: [(nf, w_finger), ...].

    The kit generator centres the gate, so a finger width is drawn on a 10 nm grid (WGRID).
    When w_total/ng is off that grid (104 um / 12 = 8.6667 um), n_hi fingers are drawn one
    step wider than the rest (8 x 8.67 + 4 x 8.66 = 104.00 um); the wider fingers are
    split between both ends so the device stays mirror symmetric.  The finger count stays ng.
    """
    n_units = round(w_total / WGRID)
    if abs(n_units * WGRID - w_total) > 1e-9:
        raise ValueError(f"W={w_total} um is off the {WGRID} um grid")
    lo, n_hi = divmod(n_units, ng)
    w_lo, w_hi = g(lo * WGRID), g((lo + 1) * WGRID)
    n_lo = ng - n_hi
    if n_hi == 0:
        return [(ng, w_lo)]
    if n_hi % 2 == 0:
        return [(n_hi // 2, w_hi), (n_lo, w_lo), (n_hi // 2, w_hi)]
    if n_lo % 2 == 0:
        return [(n_lo // 2, w_lo), (n_hi, w_hi), (n_lo // 2, w_lo)]
    return [(n_lo, w_lo), (n_hi, w_hi)]


def wdraw(w: float) -> float:
    """A single-finger width as the generator draws it; refuse one it cannot draw exactly."""
    if abs(round(w / WGRID) * WGRID - w) > 1e-9:
        raise ValueError(f"W={w} um is off the {WGRID} um finger-width grid of the kit generator")
    return g(w)


def _rects(text: str) -> dict[str, list[tuple[float, float, float, float]]]:
    """Rectangles per layer of a .mag file, in um.  Magic writes `magscale 1 2` (5 nm units)
    only when the cell needs it; a file without the line is in 10 nm units."""
    out, layer = {}, None
    m = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    unit = 0.01 * int(m.group(1)) / int(m.group(2)) if m else 0.01
    for ln in text.splitlines():
        m = re.match(r"<< (\S+) >>", ln)
        if m:
            layer = m.group(1)
            continue
        if ln.startswith("rect ") and layer:
            x1, y1, x2, y2 = (int(v) * unit for v in ln.split()[1:5])
            out.setdefault(layer, []).append((round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4)))
    return out


def _bbox(rs):
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


@dataclass
class Geom:
    cols: list            # metal1 over each S/D contact column, left to right (x1,y1,x2,y2)
    gbar: tuple           # metal1 gate bar
    diff: tuple           # active bbox
    well: tuple | None    # nwell bbox (pmos)

    @property
    def xext(self) -> float:
        return max(abs(self.cols[0][0]), abs(self.cols[-1][2]), abs(self.diff[0]), abs(self.diff[2]))


# Parent-drawn gate contact of the 'top0'/'bot0' variants, per device key: [(layer, rect)]
# relative to the device origin.  For a narrow long device (W 0.15, L 4 in div4) the kit
# generator's gate contact row ends 0.145 um from the S/D contact metal (M1.b 0.18), so
# the generator draws no contact row and a single poly contact sits at the gate's middle,
# past the poly end cap: poly 0.4 x 0.35, contact 0.16, metal1 1.0 x 0.26.
GATE_SHAPES: dict = {}


def _gate_shapes(r, top: bool):
    pb = _bbox(r["poly"])
    if top:
        y = pb[3]
        return [("poly", (-0.2, y - 0.05, 0.2, y + 0.30)), ("polycont", (-0.08, y + 0.07, 0.08, y + 0.23)),
                ("metal1", (-0.5, y + 0.02, 0.5, y + 0.28))]
    y = pb[1]
    return [("poly", (-0.2, y - 0.30, 0.2, y + 0.05)), ("polycont", (-0.08, y - 0.23, 0.08, y - 0.07)),
            ("metal1", (-0.5, y - 0.28, 0.5, y - 0.02))]


def parse_geom(mag: Path) -> Geom:
    r = _rects(mag.read_text())
    if "polycont" not in r:                 # a top0/bot0 variant: the parent draws the contact
        top = mag.stem.endswith("top0")
        sh = _gate_shapes(r, top)
        GATE_SHAPES[mag.stem] = sh
        r = dict(r)
        r["polycont"] = [sh[2][1]]          # the gate bar is the drawn metal1
        r["metal1"] = list(r.get("metal1", [])) + [sh[2][1]]
    diffc = sorted(r.get("ndiffc", []) + r.get("pdiffc", []))
    m1 = r["metal1"]
    cols = []
    for c in diffc:
        ov = [m for m in m1 if m[0] <= c[2] and m[2] >= c[0] and m[1] < c[3] and m[3] > c[1]]
        cols.append(_bbox(ov + [c]))
    pc = _bbox(r["polycont"])
    gb = _bbox([m for m in m1 if m[1] >= pc[1] - 1e-6 and m[3] <= pc[3] + 1e-6] + [pc])
    diff = _bbox(r.get("ndiff", []) + r.get("pdiff", []))
    well = _bbox(r["nwell"]) if "nwell" in r else None
    return Geom(cols, gb, diff, well)


def generate(devs: list[Dev], script: str = "geom.tcl") -> Path:
    """Generate each device variant once with the kit generator (one Magic run), saved as
    build/layout/geom/<Dev.key>.mag; returns that folder."""
    gdir = OUT / "geom"
    gdir.mkdir(parents=True, exist_ok=True)
    lines = [f"source {LIB_TCL}"]
    for d in devs:
        lines += [f"set c [device {d.kind} {d.args()}]", "load $c", f"save {d.key}"]
    lines.append("quit -noprompt")
    s = gdir / script
    s.write_text("\n".join(lines) + "\n")
    run_magic(s, gdir)
    return gdir


def make_geoms(devs: list[Dev]) -> dict[Dev, Geom]:
    """Generate each device variant once with the kit generator and read its geometry back."""
    gdir = generate(devs)
    return {d: parse_geom(gdir / f"{d.key}.mag") for d in devs}


# ---------------------------------------------------------------- cell script builder
@dataclass
class Cell:
    name: str
    lines: list = field(default_factory=list)
    ndev: int = 0
    symbol: str | None = None     # the xschem symbol this cell draws (default: its name)

    def tcl(self, s: str):
        self.lines.append(s)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((g(x1), g(x2)))
        y1, y2 = sorted((g(y1), g(y2)))
        self.lines.append(f"rect {layer} {x1} {y1} {x2} {y2}")

    def cut(self, typ, x, y):
        self.lines.append(f"cut {typ} {g(x)} {g(y)}")

    def pin(self, name, layer, x1, y1, x2, y2):
        """A port label.  A cell with an xschem symbol numbers its ports in the symbol's pin
        order (the order of the schematic netlist's .subckt line), so that the layout's port
        order can be held against both (ringvco.verify.port_order); a pin that the symbol
        does not have is an error.  A cell without a symbol numbers them as drawn."""
        order = self.symbol_order()
        idx = ""
        if order is not None:
            if name not in order:
                raise ValueError(f"{self.name}: pin {name} is not a pin of xschem/{self.name}.sym {order}")
            idx = f" {order.index(name) + 1}"
        self.lines.append(f"pin {name} {layer} {g(x1)} {g(y1)} {g(x2)} {g(y2)}{idx}")

    def symbol_order(self) -> list[str] | None:
        from .xschem import XDIR, sym_pins
        sym = XDIR / f"{self.symbol or self.name}.sym"
        return [p for p, _, _ in sym_pins(sym.name)] if sym.is_file() else None

    def place(self, dev: Dev, name: str, x: float, y: float, orient: str = "0"):
        o = "" if orient == "0" else f" {orient}"
        self.lines.append(f"place $dev({dev.key}) {name} {g(x)} {g(y)}{o}")
        for layer, (x1, y1, x2, y2) in GATE_SHAPES.get(dev.key, []) if orient == "0" else []:
            self.rect(layer, x + x1, y + y1, x + x2, y + y2)

    def script(self, devs: list[Dev], subcells=()) -> str:
        head = [f"source {LIB_TCL}", "drc off"]
        for d in devs:
            head.append(f"set dev({d.key}) [device {d.kind} {d.args()}]")
        for sc in subcells:
            head.append(f"load {sc}")
        head += [f"load {self.name}", "select clear"]
        tail = ["select top cell", "drc on", "drc style drc(full)", "drc check", "drc catchup",
                "set n [drc list count total]", 'puts "MAGIC_DRC_COUNT $n"',
                "puts \"MAGIC_DRC_WHY [drc listall why]\"", "writeall force", f"load {self.name}",
                f"gds write {self.name}.gds", "quit -noprompt"]
        return "\n".join(head + self.lines + tail) + "\n"


def build(cell: Cell, devs: list[Dev], subcells=()) -> dict:
    OUT.mkdir(parents=True, exist_ok=True)
    s = OUT / f"{cell.name}.tcl"
    for f in (OUT / f"{cell.name}.mag", OUT / f"{cell.name}.gds"):
        f.unlink(missing_ok=True)        # Magic would load and add to a stale cell
    s.write_text(cell.script(devs, subcells))
    t0 = time.monotonic()
    log = run_magic(s, OUT)
    (OUT / f"{cell.name}.magic.txt").write_text(log)
    m = re.search(r"MAGIC_DRC_COUNT (\d+)", log)
    return {"cell": cell.name, "magic_drc": int(m.group(1)) if m else -1,
            "gds": OUT / f"{cell.name}.gds", "seconds": round(time.monotonic() - t0, 1)}


# ---------------------------------------------------------------- the stage
def stage_plan():
    """Device columns of the stage, left to right: (name, N size, P size, drain side, gate net,
    drain net, L).  Mirror symmetric about the centre line: every p-side device has its n-side
    twin at the mirrored position (inp<->inn, skp<->skn, outn<->outp).

    Follows two design keys when ringvco.design.CORE has them: 'nsplit' (main and
    feed-forward inverters as nsplit parallel devices of W/nsplit each, one column per
    device, names 1_1, 1_2, ...; widths split on the generator grid as finger_split does)
    and 'llatch' (latch L; its W scaled by llatch/L so that W/L stays at the latch ratio)."""
    L, wn, wp, k, q = D["L"], D["wn"], D["wp"], D["ff"], D["latch"]
    ns = int(D.get("nsplit", 1))
    ll = D.get("llatch", L)
    wln, wlp = latch_widths()
    lf = D["lff"]
    wfn, wfp = ff_widths()

    def split(nm, w_n, w_p, s, gnet, dnet, l=L):
        if ns == 1:
            return [(nm, w_n, w_p, s, gnet, dnet, l)]
        wns = [w for nf, w in finger_split(round(w_n, 4), ns) for _ in range(nf)]
        wps = [w for nf, w in finger_split(round(w_p, 4), ns) for _ in range(nf)]
        return [(f"{nm}_{i + 1}", a, b, s, gnet, dnet, l) for i, (a, b) in enumerate(zip(wns, wps))]

    left = ([("D1", wn, wp, +1, None, None, L),                      # dummy gate poly (no device)
             ("5", wln, wlp, +1, "outp", "outn", ll)]         # latch
            + split("3", wfn, wfp, +1, "skp", "outn", lf)             # feed-forward
            + split("1", wn, wp, +1, "inp", "outn"))                  # main
    right = (split("2", wn, wp, -1, "inn", "outp")[::-1]
             + split("4", wfn, wfp, -1, "skn", "outp", lf)[::-1]
             + [("6", wln, wlp, -1, "outn", "outp", ll),
                ("D2", wn, wp, -1, None, None, L)])
    return left + right


def stage_devs() -> tuple[list[Dev], Dev, Dev]:
    devs = []
    for _, w_n, w_p, _, _, _, l in stage_plan():
        devs += [Dev("sg13_lv_nmos", wdraw(round(w_n, 4)), l, 1, "top"),
                 Dev("sg13_lv_pmos", wdraw(round(w_p, 4)), l, 1, "bot")]
    src = [Dev("sg13_lv_pmos", wf, D["lsrc"], nf, "bot") for nf, wf in finger_split(D["wsrc"], D["ngsrc"])]
    uniq = list(dict.fromkeys(devs + src))
    return uniq, src, None


def draw_stage(geo: dict[Dev, Geom], name="stage") -> Cell:
    """The stage (xschem/stage.sym) as layout cell `name`."""
    L = D["L"]
    c = Cell(name, symbol="stage")
    plan = stage_plan()
    _, src, _ = stage_devs()
    ndev = lambda w, l=L: Dev("sg13_lv_nmos", wdraw(round(w, 4)), l, 1, "top")
    pdev = lambda w, l=L: Dev("sg13_lv_pmos", wdraw(round(w, 4)), l, 1, "bot")

    # column pitch from the widest device of the rows (plus the gate pad beside the bar)
    gs = [geo[ndev(p[1], p[6])] for p in plan] + [geo[pdev(p[2], p[6])] for p in plan]
    cx = abs(gs[0].cols[0][0] + gs[0].cols[0][2]) / 2          # S/D column centre offset
    ext = max(max(G.xext for G in gs), cx + PAD / 2)
    pitch = g(max(1.2, 2 * ext + 0.35))
    margin = g(ext + 0.5)
    xs = [g(margin + i * pitch) for i in range(len(plan))]
    width = g(xs[-1] + margin)

    # y reference: NMOS gate bar tops at y=0; PMOS gate bar bottoms at yPg
    gbh = gs[0].gbar[3] - gs[0].gbar[1]
    n_pad_top = -gbh + PAD
    # channel rows (metal3): input landing pads, then the outn and outp tracks
    y_in = g(n_pad_top + 0.40)
    yT = [g(y_in + TRACK_PITCH), g(y_in + 2 * TRACK_PITCH)]
    p_pad_bot = yT[1] + 0.40
    yPg = g(p_pad_bot + PAD - gbh)                                       # P gate bar bottom
    track = {"outn": yT[0], "outp": yT[1]}

    n_geo, p_geo = {}, {}
    inputs = {}
    for (nm, w_n, w_p, s, gnet, dnet, l), x in zip(plan, xs):
        dn, dp = ndev(w_n, l), pdev(w_p, l)
        if dn not in geo or dp not in geo:
            geo.update(make_geoms([d for d in (dn, dp) if d not in geo]))
        Gn, Gp = geo[dn], geo[dp]
        yn = -Gn.gbar[3]
        yp = yPg - Gp.gbar[1]
        n_geo[nm], p_geo[nm] = (Gn, x, yn), (Gp, x, yp)
        if gnet is None:
            # dummy column: gate poly only (no diffusion), at the device pitch, so the end
            # devices see the same poly neighbourhood as the inner ones.  Not a transistor:
            # the schematic has no dummies, and the kit LVS keeps shorted devices.
            for G, y in ((Gn, yn), (Gp, yp)):
                c.rect("poly", x - l / 2, G.diff[1] + y - 0.18, x + l / 2, G.diff[3] + y + 0.18)
            continue
        c.place(dn, f"MN{nm}", x, yn)
        c.place(dp, f"MP{nm}", x, yp)

    # rails
    n_bot = min(G.cols[0][1] + y for G, x, y in n_geo.values())
    vss_top = g(n_bot - 0.40)
    vss = (vss_top - 0.60, vss_top)
    p_top = max(G.cols[0][3] + y for G, x, y in p_geo.values())
    vr_bot = g(p_top + 0.40)
    vr = (vr_bot, vr_bot + 0.60)
    # substrate tap under the vss rail, n-well tap under the vr rail
    c.rect("psubdiff", 0.3, vss[0] + 0.05, width - 0.3, vss[1] - 0.05)
    c.rect("psubdiffcont", 0.4, vss[0] + 0.15, width - 0.4, vss[1] - 0.15)
    c.rect("metal1", 0, vss[0], width, vss[1])
    c.rect("nsubdiff", 0.3, vr[0] + 0.05, width - 0.3, vr[1] - 0.05)
    c.rect("nsubdiffcont", 0.4, vr[0] + 0.15, width - 0.4, vr[1] - 0.15)
    c.rect("metal1", 0, vr[0], width, vr[1])
    p_well_bot = min(G.well[1] + y for G, x, y in p_geo.values())
    vr_well = (g(p_well_bot), g(vr[1] + 0.35))
    c.rect("nwell", 0, vr_well[0], width, vr_well[1])

    pads: dict = {}
    for (nm, w_n, w_p, s, gnet, dnet, l), x in zip(plan, xs):
        Gn, _, yn = n_geo[nm]
        Gp, _, yp = p_geo[nm]
        if gnet is None:
            continue
        # source (rail side) columns: N down to vss, P up to vr
        ncols = [(C[0] + x, C[1] + yn, C[2] + x, C[3] + yn) for C in Gn.cols]
        pcols = [(C[0] + x, C[1] + yp, C[2] + x, C[3] + yp) for C in Gp.cols]
        # drain column = the one on side s (s=+1: right)
        nd, ns = (ncols[-1], ncols[0]) if s > 0 else (ncols[0], ncols[-1])
        pd, ps = (pcols[-1], pcols[0]) if s > 0 else (pcols[0], pcols[-1])
        c.rect("metal1", ns[0], vss[1] - 0.1, ns[2], ns[1] + 0.1)
        c.rect("metal1", ps[0], ps[3] - 0.1, ps[2], vr[0] + 0.1)
        ngb = (Gn.gbar[0] + x, Gn.gbar[1] + yn, Gn.gbar[2] + x, Gn.gbar[3] + yn)
        pgb = (Gp.gbar[0] + x, Gp.gbar[1] + yp, Gp.gbar[2] + x, Gp.gbar[3] + yp)
        # gate: pads with via1 on both gate bars, metal2 strap between them
        gx = x - s * cx
        ny = ngb[1] + PAD / 2
        py = pgb[3] - PAD / 2
        c.rect("metal1", gx - PAD / 2, ngb[1], gx + PAD / 2, ngb[1] + PAD)
        c.rect("metal1", gx - PAD / 2, pgb[3] - PAD, gx + PAD / 2, pgb[3])
        c.cut("via1", gx, ny)
        c.cut("via1", gx, py)
        c.rect("metal2", gx - M2W / 2, ny - 0.15, gx + M2W / 2, py + 0.15)
        # drain: via1 near the channel end of each drain column, metal2 strap N -> P
        dx = (nd[0] + nd[2]) / 2
        dny = nd[3] - 0.15
        dpy = pd[1] + 0.15
        # a narrow device's drain column is short: extend its metal1 away from the gate bar
        # to the minimum area (M1.d) with the via1 end enclosure (V1.c1) kept
        for col, up in ((nd, False), (pd, True)):
            hmin = M1_AREA / (col[2] - col[0]) + 0.02
            if col[3] - col[1] < hmin:
                y1, y2 = (col[1], col[1] + hmin) if up else (col[3] - hmin, col[3])
                c.rect("metal1", col[0], y1, col[2], y2)
        c.cut("via1", dx, dny)
        c.cut("via1", dx, dpy)
        c.rect("metal2", dx - M2W / 2, dny - 0.15, dx + M2W / 2, dpy + 0.15)
        c.cut("via2", dx, track[dnet])
        if gnet in track:
            c.cut("via2", gx, track[gnet])
        else:
            # input: metal3 landing pad on the gate strap (the ring drops metal4 onto it)
            c.cut("via2", gx, y_in)
            c.rect("metal3", gx - 0.30, y_in - M3W / 2, gx + 0.30, y_in + M3W / 2)
            c.pin(gnet, "metal3", gx - 0.1, y_in - 0.1, gx + 0.1, y_in + 0.1)
            inputs[gnet] = (g(gx), y_in)
            pads.setdefault(gnet, []).append(g(gx))
    for gnet, pxs in pads.items():      # split devices of one input: their pads joined
        if len(pxs) > 1:
            c.rect("metal3", min(pxs) - 0.30, y_in - M3W / 2, max(pxs) + 0.30, y_in + M3W / 2)
    for net, y in track.items():
        c.rect("metal3", xs[1] - pitch / 2, y - M3W / 2, xs[-2] + pitch / 2, y + M3W / 2)
        c.pin(net, "metal3", xs[1] - pitch / 2, y - 0.1, xs[1] - pitch / 2 + 0.2, y + 0.1)

    # ---- ring current source MSRC in its own n-well (bulk vdd), gate vbp, drains -> vr
    msrc_gap = 1.9                                   # NW.b1: 1.8 um between wells of other nets
    sw_bot = vr_well[1] + msrc_gap
    vbp_h = 0.30
    # segments of MSRC side by side (see finger_split), bottom of their wells at sw_bot + 0.2
    seg_x, segs, xcur = [], [], 0.0
    for i, d in enumerate(src):
        Gs = geo[d]
        if i:
            xcur += -Gs.cols[0][0] + 0.30
        seg_x.append(xcur)
        xcur += Gs.cols[-1][2]
    x0 = g(width / 2 - (seg_x[0] + geo[src[0]].cols[0][0] + xcur) / 2)
    scols, sgbs = [], []          # (column rect, is_source)
    for i, (d, sx) in enumerate(zip(src, seg_x)):
        Gs = geo[d]
        xsrc = g(x0 + sx)
        ys = g(sw_bot + 0.2 - Gs.well[1])
        c.place(d, f"MSRC_{i}", xsrc, ys)
        scols += [((C[0] + xsrc, C[1] + ys, C[2] + xsrc, C[3] + ys), j % 2 == 0)
                  for j, C in enumerate(Gs.cols)]
        sgbs.append((Gs.gbar[0] + xsrc, Gs.gbar[1] + ys, Gs.gbar[2] + xsrc, Gs.gbar[3] + ys))
    sgb = sgbs[0]
    vdd_bot = g(max(C[3] for C, _ in scols) + 0.40)
    vdd = (vdd_bot, vdd_bot + 0.60)
    c.rect("nwell", 0, sw_bot, width, vdd[1] + 0.35)
    c.rect("nsubdiff", 0.3, vdd[0] + 0.05, width - 0.3, vdd[1] - 0.05)
    c.rect("nsubdiffcont", 0.4, vdd[0] + 0.15, width - 0.4, vdd[1] - 0.15)
    c.rect("metal1", 0, vdd[0], width, vdd[1])
    vbp = (g(sgb[3] - vbp_h), sgb[3])
    c.rect("metal1", 0, vbp[0], width, vbp[1])
    for col, is_src in scols:
        if is_src:              # source columns up to vdd
            c.rect("metal1", col[0], col[3] - 0.1, col[2], vdd[0] + 0.1)
        else:                   # odd columns: drain, metal2 down to the vr rail
            dx = (col[0] + col[2]) / 2
            c.cut("via1", dx, col[1] + 0.15)
            c.cut("via1", dx, (vr[0] + vr[1]) / 2)
            c.rect("metal2", dx - M2W / 2, (vr[0] + vr[1]) / 2 - 0.15, dx + M2W / 2, col[1] + 0.3)

    for net, (y1, y2), lay in (("vss", vss, "metal1"), ("vr", vr, "metal1"),
                               ("vdd", vdd, "metal1"), ("vbp", vbp, "metal1")):
        c.pin(net, lay, 0.05, y1 + 0.02, 0.25, y2 - 0.02)
    c.geom = dict(width=width, xs=xs, pitch=pitch, track=track, vss=vss, vr=vr, vdd=vdd, vbp=vbp,
                  inputs=inputs, outputs={"outn": (xs[1], yT[0]), "outp": (xs[-2], yT[1])},
                  top=g(vdd[1] + 0.35), chan_top=yT[1])
    return c


def build_stage(name="stage") -> dict:
    devs, _, _ = stage_devs()
    geo = make_geoms(devs)
    c = draw_stage(geo, name)
    used = sorted({d for d in geo}, key=lambda d: d.key)
    res = build(c, used)
    res["geom"] = c.geom
    return res


# ---------------------------------------------------------------- the ring
PHASES = ["p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4"]


from .cells import ring_conn  # noqa: E402  (stage port -> ring net; one place)


def draw_ring(sg: dict, geo: dict, name="ring") -> Cell:
    """4 stages abutted (rails vss, vr, vdd, vbp run through).  Phase routing, identical for
    every phase node: one metal3 track of the full ring width in a bus below the stages
    (tracks at one pitch, a vss shield track between every two phase tracks and beyond the
    outer ones, so every track has vss on both sides at the same spacing), and three metal4 drops (its source stage
    output and the two inputs it drives), each drop spanning from the lowest bus track to
    the top of the stage channel, with one via3 at the bus and one via3 at the stage pin.
    Hence per node: same track length, same drop count and lengths, same layers and vias."""
    c = Cell(name, symbol="ring")
    W = sg["width"]
    for i in range(4):
        c.tcl(f"place stage x{i + 1} {g(i * W)} 0")
    ring_w = 4 * W
    vss = sg["vss"]
    # bus (metal3, below the vss rail): a vss shield between every two phase tracks and
    # beyond the outer ones, so every phase track has vss on both sides.  Phase tracks as
    # neighbours loaded each node by the phase difference to its neighbours: p_i next to n_i
    # counts twice (opposite swing), and the outer tracks, with one shield neighbour, saw
    # less than the inner ones.  Shielded, every node sees the same load, and less of it.
    ytop = g(vss[0] - 0.55)
    ys = [g(ytop - k * BUS_PITCH) for k in range(2 * len(PHASES) + 1)]
    shields, tracks = ys[0::2], dict(zip(PHASES, ys[1::2]))
    x_l, x_r = 0.3, ring_w - 0.3
    for y in ys:
        c.rect("metal3", x_l, y - M3W / 2, x_r, y + M3W / 2)
    for net, y in tracks.items():
        c.pin(net, "metal3", x_l + 0.05, y - 0.1, x_l + 0.25, y + 0.1)
    # shields to vss: metal2 strap at the left end, via1 on the rail, via2 on each shield
    xs_ = 0.5
    c.cut("via1", xs_, (vss[0] + vss[1]) / 2)
    c.rect("metal2", xs_ - M2W / 2, ys[-1] - 0.15, xs_ + M2W / 2, (vss[0] + vss[1]) / 2 + 0.15)
    for y in shields:
        c.cut("via2", xs_, y)
    # drops
    drop_bot = g(min(tracks.values()) - 0.15)
    drop_top = g(sg["chan_top"] + 0.15)
    lengths = {}
    for i, conn in enumerate(ring_conn()):
        x0 = i * W
        pins = {**{k: sg["inputs"][k] for k in ("inp", "inn", "skp", "skn")}, **sg["outputs"]}
        for port, net in conn.items():
            px, py = pins[port]
            x = g(x0 + px)
            c.rect("metal4", x - 0.1, drop_bot, x + 0.1, drop_top)
            c.cut("via3", x, py)
            c.cut("via3", x, tracks[net])
            lengths.setdefault(net, []).append(round(drop_top - drop_bot, 3))
    mcr = _ring_mcr(c, sg, geo, ring_w)     # rail decoupling MCR right of stage 4, rail labels
    c.geom = dict(drop_lengths=lengths, track_length=round(x_r - x_l, 3), tracks=tracks,
                  pin_layer="metal3", plan="row")
    return c, mcr


# ---------------------------------------------------------------- the ring, bus over the stages
# Floorplan of the ring cell: "over" (since 2026-12-16, docs/layout.md "Ring: bus over the
# stages") or "row" (the shielded bus below the stages, kept for comparison and as a fallback).
RING_PLANS = ("over", "row")
RING_PLAN = os.environ.get("ADRO_RING_PLAN", "over")
if RING_PLAN not in RING_PLANS:
    raise ValueError(f"ADRO_RING_PLAN={RING_PLAN!r}: the ring floorplan is one of {RING_PLANS}")
# Bus over the stages: metal5 tracks in two halves mirrored about the stage channel (the row of
# phase pins), a vss shield (metal5) between every two tracks and beyond the outer ones, so
# every track has vss on both sides at one gap; OVER_PITCH is the track-to-shield pitch.
# Each node's three metal4 drops run from the pin row to the outermost track of its half
# (4 nodes up, 4 down), all of one length.  Hand estimate (Magic's coefficients, metal5
# sidewall 53.1 aF/um / (gap + 0.021 um)): 1.2 um pitch -> 0.94 um gap, 55 aF/um per side,
# 4.5 fF per 40.3 um track; drops 3 x 9.2 um instead of 3 x 17.6 um.
OVER_PITCH = 1.20
OVER_UP = ("p1", "p4", "n1", "n4")        # tracks above the pin row (drops go up)
OVER_DOWN = ("p2", "p3", "n2", "n3")      # below it (drops go down), mirrored order
OVER_SHORT_TRACKS = True                  # tracks as long as the longest node's pin span
OVER_STRAP_DX = -0.80                     # shield straps at x = i W + OVER_STRAP_DX (inside the ring only)


def draw_ring_over(sg: dict, geo: dict, name="ring") -> Cell:
    """4 stages abutted in a row (rails run through, as draw_ring).  Phase routing, identical
    for every node: one metal5 track of the full ring width directly over the stages, a vss
    shield (metal5) on both sides at one gap, and three metal4 drops (its source stage output
    and the two inputs it drives), each from the pin row to the outermost track of the node's
    half, with one via3 at the stage pin and one via4 at the track.  The two halves are
    mirrored about the middle of the pin row, so an up drop and a down drop have one length."""
    c = Cell(name, symbol="ring")
    W = sg["width"]
    for i in range(4):
        c.tcl(f"place stage x{i + 1} {g(i * W)} 0")
    ring_w = 4 * W
    vss = sg["vss"]
    y_lo = g(min(y for _, y in sg["inputs"].values()) - 0.15)        # bottom of the pin row
    y_hi = g(sg["chan_top"] + 0.15)                                    # top of the pin row
    ym = g((y_lo + y_hi) / 2)
    p = OVER_PITCH
    tracks = {}
    for k, net in enumerate(OVER_UP):
        tracks[net] = g(ym + (2 * k + 1) * p)
    for k, net in enumerate(OVER_DOWN):
        tracks[net] = g(ym - (2 * k + 1) * p)
    shields = [g(ym + k * p) for k in range(-8, 9, 2)]
    top, bot = max(tracks.values()), min(tracks.values())
    # track extent: one length for all, the longest pin span of a node plus 0.3 um at each
    # end, each track placed from its node's leftmost pin (shorter than the ring width: the
    # wrap nodes span 3.3 stage widths, the others 1.5-2.5)
    pin_x = {}
    for i, conn in enumerate(ring_conn()):
        pins = {**{k: sg["inputs"][k] for k in ("inp", "inn", "skp", "skn")}, **sg["outputs"]}
        for port, net in conn.items():
            pin_x.setdefault(net, []).append(g(i * W + pins[port][0]))
    L_t = g(max(max(v) - min(v) for v in pin_x.values()) + 0.6) if OVER_SHORT_TRACKS else g(ring_w - 0.6)
    tx0 = {net: (min(g(min(v) - 0.3), g(ring_w - 0.3 - L_t)) if OVER_SHORT_TRACKS else 0.3)
           for net, v in pin_x.items()}
    for net, y in tracks.items():
        c.rect("metal5", tx0[net], y - M3W / 2, tx0[net] + L_t, y + M3W / 2)
        c.pin(net, "metal5", tx0[net] + 0.05, y - 0.1, tx0[net] + 0.25, y + 0.1)
    x_l, x_r = 0.0, L_t
    # shields to vss: a metal4 strap at every stage boundary and at both ends (x = 0, W, 2W,
    # 3W, 4W), via4 on each shield, a via stack down to the vss rail.  Every stage's pins then
    # see the same straps at the same distances (an output drop 2.1 um from one), so no node
    # is favoured by being near a ring end.
    yv = g((vss[0] + vss[1]) / 2)
    for y in shields:
        c.rect("metal5", -0.2, y - M3W / 2, ring_w + 0.2, y + M3W / 2)
    for i in range(5):
        xs_ = g(i * W + OVER_STRAP_DX)
        if not 0.0 <= xs_ <= ring_w:
            continue
        c.rect("metal1", xs_ - 0.2, vss[0], xs_ + 0.2, vss[1])
        c.cut("via1", xs_, yv)
        c.rect("metal2", xs_ - 0.2, yv - 0.2, xs_ + 0.2, yv + 0.2)       # M2/M3 minimum area
        c.cut("via2", xs_, yv)
        c.rect("metal3", xs_ - 0.2, yv - 0.2, xs_ + 0.2, yv + 0.2)
        c.cut("via3", xs_, yv)
        c.rect("metal4", xs_ - 0.15, min(shields + [yv]) - 0.15, xs_ + 0.15, max(shields) + 0.15)
        for y in shields:
            c.cut("via4", xs_, y)
    # drops: up from the bottom of the pin row to the top track, or down from the top of
    # the pin row to the bottom track
    lengths = {}
    for i, conn in enumerate(ring_conn()):
        x0 = i * W
        pins = {**{k: sg["inputs"][k] for k in ("inp", "inn", "skp", "skn")}, **sg["outputs"]}
        for port, net in conn.items():
            px, py = pins[port]
            x = g(x0 + px)
            y1, y2 = (y_lo, g(top + 0.15)) if tracks[net] > ym else (g(bot - 0.15), y_hi)
            c.rect("metal4", x - 0.1, y1, x + 0.1, y2)
            c.cut("via3", x, py)
            c.cut("via4", x, tracks[net])
            lengths.setdefault(net, []).append(round(y2 - y1, 3))
    mcr = _ring_mcr(c, sg, geo, ring_w)
    c.geom = dict(drop_lengths=lengths, track_length=round(x_r - x_l, 3), tracks=tracks,
                  pin_layer="metal5", plan="over", track_x0=tx0, bottom=g(min(shields + [bot]) - 0.2))
    return c, mcr


def mcr_dev() -> Dev:
    """The ring-rail decoupling MOS capacitor MCR (gate vr; drain, source, bulk vss)."""
    return Dev("sg13_lv_nmos", wdraw(D["wcr"] / D["ngcr"]), D["lcr"], D["ngcr"], "top")


def _ring_mcr(c: Cell, sg: dict, geo: dict, ring_w: float) -> Dev:
    """Ring rail decoupling MCR right of stage 4, the vss rail and tap carried under it, its
    gate strapped to the vr rail, and the ring-level rail labels (both floorplans)."""
    vss = sg["vss"]
    mcr = mcr_dev()
    G = geo[mcr]
    xm = g(ring_w + 1.3 - G.diff[0])
    ym = g(vss[1] + 0.4 - G.cols[0][1])
    c.place(mcr, "MCR", xm, ym)
    cols = [(C[0] + xm, C[1] + ym, C[2] + xm, C[3] + ym) for C in G.cols]
    right = g(max(C[2] for C in cols) + 0.6)
    c.rect("psubdiff", ring_w - 0.3 + 0.6, vss[0] + 0.05, right - 0.3, vss[1] - 0.05)
    c.rect("psubdiffcont", ring_w + 0.4, vss[0] + 0.15, right - 0.4, vss[1] - 0.15)
    c.rect("metal1", ring_w - 0.2, vss[0], right, vss[1])
    for C in cols:
        c.rect("metal1", C[0], vss[1] - 0.1, C[2], C[1] + 0.1)
    gb = (G.gbar[0] + xm, G.gbar[1] + ym, G.gbar[2] + xm, G.gbar[3] + ym)
    vr = sg["vr"]
    xg = g(ring_w + 0.45)
    c.rect("metal1", xg - PAD / 2, gb[1], gb[0] + 0.1, gb[1] + PAD)
    c.cut("via1", xg, gb[1] + PAD / 2)
    c.rect("metal2", xg - M2W / 2, (vr[0] + vr[1]) / 2 - 0.15, xg + M2W / 2, gb[1] + PAD / 2 + 0.15)
    c.rect("metal1", ring_w - 0.2, vr[0], xg + PAD / 2, vr[1])
    c.cut("via1", xg, (vr[0] + vr[1]) / 2)
    for net, (y1, y2) in (("vss", vss), ("vr", vr), ("vdd", sg["vdd"]), ("vbp", sg["vbp"])):
        c.rect("metal1", 0.0, y1, 0.3, y2)
        c.pin(net, "metal1", 0.05, y1 + 0.02, 0.25, y2 - 0.02)
    return mcr


def build_ring(name="ring", plan=None) -> dict:
    plan = plan or RING_PLAN
    if plan not in RING_PLANS:
        raise ValueError(f"ring floorplan {plan!r}: one of {RING_PLANS}")
    st = build_stage()
    mcr = mcr_dev()
    geo = make_geoms([mcr])
    draw = draw_ring_over if plan == "over" else draw_ring
    c, mcr = draw(st["geom"], geo, name)
    res = build(c, [mcr], subcells=["stage"])
    res["geom"] = c.geom
    return res


CELLS = {"stage": build_stage, "ring": build_ring}


def build_analog(name: str) -> dict:
    from .alayout import build_cell
    return build_cell(name)


for _n in ("vref", "trimdac", "vtoi", "repbias"):
    CELLS[_n] = (lambda n=_n: build_analog(n))


def build_core() -> dict:
    from .alayout import build_core as bc
    return bc()


CELLS["vco_core"] = build_core


def _periphery(name):
    from . import playout
    return getattr(playout, f"build_{name}")()


for _n in ("buf50", "tspc_div2", "div4"):
    CELLS[_n] = (lambda n=_n: _periphery(n))


def build_amux() -> dict:
    from .amuxlayout import build_amux as ba
    return ba()


CELLS["amux"] = build_amux


def _r3(name):
    from . import r3layout
    return r3layout.CELLS[name]()


for _n in ("stage3", "ring3"):
    CELLS[_n] = (lambda n=_n: _r3(n))


def png(cell: str, out: Path, width_px: int = 1600) -> Path:
    """Picture of build/layout/<cell>.gds with the kit's layer properties (klayout -zz)."""
    lyp = env.kit_dir() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    p = subprocess.run(["klayout", "-zz", "-rd", f"gds={OUT / (cell + '.gds')}", "-rd", f"png={out}",
                        "-rd", f"lyp={lyp}", "-rd", f"w={width_px}", "-r", str(ROOT / "layout" / "png.py")],
                       capture_output=True, text=True, env=env.sim_env())
    if p.returncode != 0 or not out.is_file():
        raise RuntimeError(f"klayout picture of {cell} failed: {p.stderr[-1500:]}")
    return out


def write_area(gds: Path, cell: str = "vco_core") -> float:
    """Bounding-box area of the core (guard ring included) from the GDS, written as the row
    CORE_AREA,-,layout,gds,<um2> of build/results/layout.csv (ringvco.results)."""
    import json
    from . import results
    from .paths import RESULTS
    from .verify import klayout_script
    b = json.loads(klayout_script("bbox.py", gds=gds, cell=cell).strip().splitlines()[-1])["bbox"]
    area = round((b[2] - b[0]) * (b[3] - b[1]), 1)
    results.write(RESULTS / "layout.csv", [("CORE_AREA", "-", "layout", f"{area:g}")], "gds")
    return area


def main(argv=None) -> int:
    """python -m ringvco.layout [CELL ...] [--png]   build the cells (all by default); --png also
                                                    draws docs/layout_<cell>.png (`make pictures`)
       python -m ringvco.layout --area              CORE_AREA of the built vco_core GDS"""
    args = argv if argv is not None else sys.argv[1:]
    if "--area" in args:
        gds = OUT / "vco_core.gds"
        if not gds.is_file():
            print(f"ERROR: {gds} missing: run `make layout` first", file=sys.stderr)
            return 2
        a = write_area(gds)
        print(f"CORE_AREA {a} um2 (bounding box incl. guard ring, KLayout) -> build/results/layout.csv")
        return 0
    pictures = "--png" in args
    names = [a for a in args if not a.startswith("--")] or list(CELLS)
    import json
    for n in names:
        r = CELLS[n]()
        # the drawn geometry beside the GDS: tests that plant faults in a copy of this build
        # read their sites from it instead of drawing the cell again
        (OUT / f"{n}.geom.json").write_text(json.dumps(r.get("geom", {}), indent=1, default=str))
        print(f"{n}: {r['gds']} (magic DRC errors: {r['magic_drc']}, {r['seconds']} s)")
        if n == "ring":
            L = r["geom"]["drop_lengths"]
            print(f"  phase routing: track length {r['geom']['track_length']} um each; drops per node: "
                  + ", ".join(f"{k} {len(v)}x{v[0]}" for k, v in sorted(L.items())))
        if pictures:
            print(f"  picture {png(n, ROOT / 'docs' / f'layout_{n}.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
