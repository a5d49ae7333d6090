"""Whole-core area estimate of the revision-3 core by the project's footprint method.

    python -m ringvco.area3           # prints the table, writes build/area3.json

Exit 0 when the estimate is computed, whatever its verdict (PASS/FAIL is printed and stored in
the JSON: `within`, `margin`); exit 1 on any AreaError, with its class name on stderr.

Parts (each row says where its figure comes from):

* bias: every kit device of build/netlist/bias3.spice (xschem's netlist of xschem/bias3.sch),
  the hierarchy flattened from `.subckt bias3` (vref, trim3, filt3, tune3), each device
  multiplied by its m and by the m of every instance above it.  The footprint method of
  ringvco.model3 and ringvco.budget3, imported, not copied:
    - a MOS device: model3.footprint(W total, L, ng) x m x model3.ROUTING;
    - a MOS capacitor (drain = source = bulk, in bias3 filt3's MC: vdd/vdd/vdd, gate vbp):
      the same footprint x budget3.CAP_ROUTING instead of ROUTING;
    - a resistor (rhigh, rppd, rsil): budget3.area's rows of segments: ceil(L / RES_SEG[0])
      segments, each with a head of RES_SEG[1], at a row pitch W + RES_PITCH_EXTRA, x m;
    - the MIM capacitor (cap_cmim): its plate with the margin budget3.MIM_ENC on every side,
      STACKED over the bias devices: it adds only what its footprint exceeds the bias's device
      area (an assumption of this estimate, see ASSUMPTIONS, not a drawn fact).
* ring: the DRAWN bounding box of build/layout/ring3.gds (klayout.db), not an estimate.
* the start sequencer start3 (issue 36): its kit standard cells (COUNTER_CELLS, as drawn), cell
  areas read from the kit's Liberty file, over a placement utilisation UTIL.
* the boost of the start path is the sink MBS in filt3, counted with filt3; the allowance of
  issue 35 for a 16 x diode boost (not the design) is printed beside as a second total.
* guard ring around the whole core: a square of the summed area, the core layout's guard ring
  gap and width (ringvco.alayout.GUARD_GAP, GUARD_W): (sqrt(A) + 2 (gap + width))^2 - A.

Limit: spec/spec.csv row CORE_AREA, column max (read there, nowhere else).  `within_limit`
decides it like ringvco.check.evaluate: margin = max - value, a margin >= 0 passes (a value
equal to the limit passes).

Errors are named (AreaError and its subclasses) and never give a zero: a missing or empty
netlist, a device line that cannot be read, an unknown model, a missing layout, Liberty cell
or spec row.
"""
from __future__ import annotations

import dataclasses
import json
import math
import re
import sys
from pathlib import Path

from .alayout import GUARD_GAP, GUARD_W
from .budget3 import CAP_ROUTING, MIM_ENC, RES_PITCH_EXTRA, RES_SEG, res_rows
from .model3 import ROUTING, footprint
from .design import START3
from .paths import BUILD, ROOT, SPEC_CSV

NETLIST = BUILD / "netlist" / "bias3.spice"
RING_GDS = BUILD / "layout" / "ring3.gds"
RING_BBOX_JSON = BUILD / "pex" / "ring3_bbox.json"
OUT = BUILD / "area3.json"
TOP = "bias3"
LIB_REL = Path("libs.ref") / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
LIMIT_ID = "CORE_AREA"

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KIT_RES = {"rhigh", "rppd", "rsil"}
KIT_MIM = {"cap_cmim"}
N_NODES = {"mos": 4, "res": 3, "cap": 2}

# start sequencer start3 (issue 36): its standard cells as drawn (ringvco.cells.start3: done_bit + 1
# ripple flip-flops, the boost latch, the clock-gating NOR, the AND and two inverters).
# Where it sits (a design decision of issue 35, docs/core_design.md "Revision 3: bias and tuning
# path"): in the trim register's standard-cell macro, clocked by the divide-by-4 output, so it is
# outside the core's box and not in CORE_AREA's total; the total with it inside is printed beside.
COUNTER_PLACE = ("in the trim register's standard-cell macro (outside the core's guard ring), "
                 "counting the divide-by-4 output")
COUNTER_CELLS = {"sg13g2_dfrbp_1": START3["done_bit"] + 2, "sg13g2_inv_1": 2, "sg13g2_and2_1": 1,
                 "sg13g2_nor2_1": 1}
UTIL = 0.7                       # placement utilisation of the counter's standard cells (stated)
# issue 35's boost allowance (not the design: the boost is MBS in filt3): BOOST_X x the diode MD (same finger, same L) and a
# series PMOS switch at the start switch SB's L with BOOST_X x SB's W, in fingers of MD's width
BOOST_X = 16
GUARD_SIDE = GUARD_GAP + GUARD_W  # um added per side: gap to the cells + the p+ ring's width

_SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
           "meg": 1e6, "g": 1e9, "t": 1e12}


class AreaError(RuntimeError):
    """Any failure of the estimate (never reported as a zero area)."""


class NetlistMissing(AreaError):
    pass


class NetlistEmpty(AreaError):
    pass


class ParseError(AreaError):
    pass


class UnknownModel(AreaError):
    pass


class InputError(AreaError):
    """A missing or unreadable input other than the netlist (layout, Liberty, spec row)."""


@dataclasses.dataclass
class Device:
    """One kit device of the flattened netlist.  Sizes in um; m = the device's m times the m
    of every instance above it; nodes are the flattened net names (top pins keep their name,
    internal nets are prefixed with their instance path)."""
    path: str           # instance path, e.g. "xfilt/XMC"
    name: str           # the device's own name, e.g. "XMC"
    cell: str           # the subckt that holds the line, e.g. "filt3"
    kind: str           # "mos", "res", "cap" (as budget3.Elem)
    model: str
    nodes: tuple
    w: float
    l: float
    ng: int = 1
    m: int = 1
    line: int = 0       # line number in the netlist


@dataclasses.dataclass
class _Subckt:
    name: str
    pins: list
    lines: list         # (line number, tokens)


# ------------------------------------------------------------------ netlist
def _num(s: str, where: str) -> float:
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", s.strip(), re.I)
    if not m:
        raise ParseError(f"{where}: cannot read the number {s!r}")
    return float(m.group(1)) * _SUFFIX[(m.group(2) or "").lower()]


def _count(s: str, key: str, where: str) -> int:
    v = _num(s, where)
    if v < 1 or v != int(v):
        raise ParseError(f"{where}: {key}={s} is not a whole number >= 1")
    return int(v)


def read_subckts(path: Path = NETLIST) -> dict:
    """The subckts of a SPICE netlist: {name: _Subckt} with their element lines (continuation
    lines joined).  Raises NetlistMissing, NetlistEmpty, ParseError."""
    path = Path(path)
    if not path.is_file():
        raise NetlistMissing(f"{path} missing: netlist xschem/bias3.sch (make netlist)")
    raw = path.read_text(errors="replace").splitlines()
    lines = []                                   # (line number, text) with continuations joined
    for n, t in enumerate(raw, 1):
        s = t.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise ParseError(f"{path}:{n}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:])
        else:
            lines.append((n, s))
    if not lines:
        raise NetlistEmpty(f"{path}: empty (no netlist line)")
    subs, cur = {}, None
    for n, s in lines:
        tok = s.split()
        head = tok[0].lower()
        where = f"{path}:{n}"
        if head == ".subckt":
            if cur is not None:
                raise ParseError(f"{where}: .subckt inside .subckt {cur.name}")
            if len(tok) < 2:
                raise ParseError(f"{where}: .subckt without a name")
            if tok[1] in subs:
                raise ParseError(f"{where}: .subckt {tok[1]} defined twice")
            cur = _Subckt(tok[1], tok[2:], [])
        elif head == ".ends":
            if cur is None:
                raise ParseError(f"{where}: .ends without .subckt")
            subs[cur.name] = cur
            cur = None
        elif head in (".end", ".global", ".option", ".options", ".title"):
            continue
        elif head.startswith("."):
            raise ParseError(f"{where}: control line {tok[0]} is not evaluated by this estimate")
        elif cur is None:
            raise ParseError(f"{where}: element {tok[0]} outside any .subckt")
        elif head.startswith("x"):
            cur.lines.append((n, tok))
        else:
            raise ParseError(f"{where}: element {tok[0]}: only kit devices and subckt instances "
                             f"(X lines) are handled by this estimate")
    if cur is not None:
        raise ParseError(f"{path}: .subckt {cur.name} has no .ends")
    if not subs:
        raise NetlistEmpty(f"{path}: no .subckt")
    return subs


def _split(tok: list, where: str):
    params, pos = {}, []
    for t in tok[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            if not k or not v:
                raise ParseError(f"{where}: cannot read the parameter {t!r}")
            params[k.lower()] = v
        elif params:
            raise ParseError(f"{where}: node or model {t!r} after a parameter")
        else:
            pos.append(t)
    if len(pos) < 2:
        raise ParseError(f"{where}: {tok[0]} has no nodes or no model")
    return pos[:-1], pos[-1], params


def _device(tok: list, nodes, model, params, where) -> dict:
    ml = model.lower()
    if ml in KIT_MOS:
        kind = "mos"
    elif ml in KIT_RES:
        kind = "res"
    elif ml in KIT_MIM:
        kind = "cap"
    else:
        raise UnknownModel(f"{where}: {tok[0]}: model {model!r} is neither a kit device this "
                           f"estimate knows ({', '.join(sorted(KIT_MOS | KIT_RES | KIT_MIM))}) nor a subckt "
                           f"of the netlist")
    if len(nodes) != N_NODES[kind]:
        raise ParseError(f"{where}: {tok[0]} ({model}) has {len(nodes)} nodes, expected {N_NODES[kind]}")
    for k in ("w", "l"):
        if k not in params:
            raise ParseError(f"{where}: {tok[0]} ({model}) has no {k}=")
    w, l = _num(params["w"], where) * 1e6, _num(params["l"], where) * 1e6
    if not (w > 0 and l > 0):
        raise ParseError(f"{where}: {tok[0]}: w={params['w']} l={params['l']} not both > 0")
    ng = _count(params.get("ng", "1"), "ng", where) if kind == "mos" else 1
    m = _count(params.get("m", "1"), "m", where)
    return dict(kind=kind, model=ml, w=w, l=l, ng=ng, m=m)


def flatten(subs: dict, top: str = TOP, path: Path = NETLIST) -> list:
    """Every kit device below `.subckt top`, the hierarchy flattened (list of Device).  Every
    subckt's lines are read (an unreadable line anywhere raises), not only those below top."""
    if top not in subs:
        raise ParseError(f"{path}: no .subckt {top}")
    parsed = {}
    for s in subs.values():
        rows = []
        for n, tok in s.lines:
            where = f"{path}:{n}"
            nodes, model, params = _split(tok, where)
            if model in subs:
                extra = sorted(set(params) - {"m"})
                if extra:
                    raise ParseError(f"{where}: {tok[0]}: instance parameters {extra} are not evaluated")
                if len(nodes) != len(subs[model].pins):
                    raise ParseError(f"{where}: {tok[0]} has {len(nodes)} nodes, .subckt {model} "
                                     f"{len(subs[model].pins)} pins")
                rows.append(("inst", n, tok[0], nodes, model, _count(params.get("m", "1"), "m", where)))
            else:
                rows.append(("dev", n, tok[0], nodes, model, _device(tok, nodes, model, params, where)))
        parsed[s.name] = rows
    out = []

    def walk(name, netmap, prefix, mult, stack):
        if name in stack:
            raise ParseError(f"{path}: .subckt {name} instantiates itself ({' -> '.join(stack + [name])})")
        for kind, n, iname, nodes, model, x in parsed[name]:
            gn = tuple(netmap.get(v, f"{prefix}{v}") for v in nodes)
            if kind == "inst":
                walk(model, dict(zip(subs[model].pins, gn)), f"{prefix}{iname}/", mult * x, stack + [name])
            else:
                out.append(Device(path=f"{prefix}{iname}", name=iname, cell=name, kind=x["kind"],
                                  model=x["model"], nodes=gn, w=x["w"], l=x["l"], ng=x["ng"],
                                  m=mult * x["m"], line=n))

    walk(top, {p: p for p in subs[top].pins}, "", 1, [])
    if not out:
        raise NetlistEmpty(f"{path}: .subckt {top} holds no kit device (flattened)")
    return out


def read_devices(path: Path = NETLIST, top: str = TOP) -> list:
    return flatten(read_subckts(path), top, path)


# ------------------------------------------------------------------ areas
def is_mos_cap(e) -> bool:
    """A MOS capacitor: drain = source = bulk (bias3 filt3's MC: vdd, vdd, vdd; gate vbp)."""
    return e.kind == "mos" and e.nodes[0] == e.nodes[2] == e.nodes[3]


def elem_area(e) -> tuple[str, float]:
    """(class, area um2) of one device (a Device or a budget3.Elem): "mos" footprint x ROUTING,
    "mos_cap" footprint x CAP_ROUTING, "res" rows of segments, "mim" plate + MIM_ENC margin;
    all x m."""
    m = getattr(e, "m", 1)
    if e.kind == "mos":
        fp = footprint(e.w, e.l, e.ng) * m
        return ("mos_cap", CAP_ROUTING * fp) if is_mos_cap(e) else ("mos", ROUTING * fp)
    if e.kind == "res":
        return "res", res_rows(e.w, e.l) * m
    if e.kind == "cap":
        return "mim", (e.w + 2 * MIM_ENC) * (e.l + 2 * MIM_ENC) * m
    raise UnknownModel(f"{e.name}: kind {e.kind!r}")


_FILT = [(r"XMD", "MD (diode)"), (r"XMR\d*", "pseudo-resistor MR"), (r"XMC", "MC (PMOS capacitor)"),
         (r"XCM", "MIM CM"), (r"XSB|XSBD|XMBS|XMPD", "start path (SB, SBD, MBS, MPD)")]
_TUNE = [(r"XRT", "R_t (rppd)"), (r"XMV|XMS\d+", "MV+MS1-4")]


def part_of(d: Device) -> tuple[str, str]:
    """(cell, part) of a bias device: filt3 split into MD / pseudo-resistor / MC / MIM / start path,
    tune3 into OTA / R_t / MV+MS, other cells whole.  A filt3 or tune3 device outside these
    names lands in the row "other" (shown, counted)."""
    if d.cell == "filt3":
        for pat, label in _FILT:
            if re.fullmatch(pat, d.name, re.I):
                return d.cell, label
        return d.cell, "other"
    if d.cell == "tune3":
        for pat, label in _TUNE:
            if re.fullmatch(pat, d.name, re.I):
                return d.cell, label
        return d.cell, "OTA" if d.kind == "mos" else "other"
    return d.cell, ""


def bias_area(devs: list, under: float = 0.0) -> dict:
    """Rows {(cell, part): {devices, area, mos, mos_cap, res, mim_plate}} and the MIM stacking:
    the MIM adds max(0, its footprint - the bias's non-MIM device area - `under`), `under` being
    the other drawn area it may cover (the ring: ASSUMPTIONS, MIM)."""
    rows = {}
    for d in devs:
        key = part_of(d)
        r = rows.setdefault(key, dict(devices=0, lines=0, mos=0.0, mos_cap=0.0, res=0.0, mim_plate=0.0))
        cls, a = elem_area(d)
        r["devices"] += d.m
        r["lines"] += 1
        r["mim_plate" if cls == "mim" else cls] += a
    dev_area = sum(r["mos"] + r["mos_cap"] + r["res"] for r in rows.values())
    mim_fp = sum(r["mim_plate"] for r in rows.values())
    extra = max(0.0, mim_fp - dev_area - under)
    for r in rows.values():
        # a MIM row carries its share of the excess (zero when stacked fully over the devices)
        r["area"] = r["mos"] + r["mos_cap"] + r["res"] + (extra * r["mim_plate"] / mim_fp if mim_fp else 0.0)
    return dict(rows=rows, device_area=dev_area, mim_footprint=mim_fp, mim_extra=extra,
                total=dev_area + extra)


def boost_allowance(devs: list) -> dict:
    """Issue 36's boost as an allowance: BOOST_X x the diode MD (MD's finger width and L,
    BOOST_X x its fingers) and a series PMOS switch at SB's L with BOOST_X x SB's W in fingers
    of MD's finger width; both footprint x ROUTING."""
    md = [d for d in devs if d.cell == "filt3" and d.name.upper() == "XMD"]
    sb = [d for d in devs if d.cell == "filt3" and d.name.upper() == "XSB"]
    if len(md) != 1 or len(sb) != 1:
        raise InputError(f"boost allowance: expected one filt3 XMD and one XSB, found {len(md)} and {len(sb)}")
    md, sb = md[0], sb[0]
    wf = md.w / md.ng
    bw, bng = BOOST_X * md.w * md.m, BOOST_X * md.ng * md.m
    sw = BOOST_X * sb.w * sb.m
    sng = max(1, math.ceil(sw / wf - 1e-9))
    a_dev = ROUTING * footprint(bw, md.l, bng)
    a_sw = ROUTING * footprint(sw, sb.l, sng)
    return dict(device=dict(w=bw, l=md.l, ng=bng, area=a_dev), switch=dict(w=sw, l=sb.l, ng=sng, area=a_sw),
                area=a_dev + a_sw)


def ring_drawn(gds: Path = RING_GDS) -> dict:
    """The drawn bounding box of the ring3 GDS (klayout.db): its top cell's box."""
    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"{gds} missing: the ring3 layout (python -m ringvco.layout ring3)")
    import klayout.db as kdb
    lay = kdb.Layout()
    lay.read(str(gds))
    tops = lay.top_cells()
    if len(tops) != 1:
        raise InputError(f"{gds}: {len(tops)} top cells, expected one")
    b = tops[0].dbbox()
    if b.empty() or b.width() <= 0 or b.height() <= 0:
        raise InputError(f"{gds}: empty bounding box")
    out = dict(file=str(gds.relative_to(ROOT)) if gds.is_relative_to(ROOT) else str(gds), cell=tops[0].name,
               bbox_um=[b.left, b.bottom, b.right, b.top], w_um=b.width(), h_um=b.height(),
               area=b.width() * b.height())
    if RING_BBOX_JSON.is_file():
        try:
            out["bbox_json_area"] = float(json.loads(RING_BBOX_JSON.read_text())["area_um2"])
        except (ValueError, KeyError, TypeError):
            out["bbox_json_area"] = None
    return out


def liberty_areas(cells, lib: Path | None = None) -> dict:
    """({cell: area um2}, the Liberty path): the `area :` of each cell in the kit's typical
    Liberty file."""
    if lib is None:
        from .env import kit_dir, SetupError
        try:
            lib = kit_dir() / LIB_REL
        except SetupError as e:
            raise InputError(str(e)) from None
    lib = Path(lib)
    if not lib.is_file():
        raise InputError(f"{lib} missing (kit standard-cell Liberty)")
    text = lib.read_text(errors="replace")
    out = {}
    for c in cells:
        m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(c)}"?\s*\)\s*\{{(.*?)(?=^\s*cell\s*\(|\Z)', text, re.M | re.S)
        a = re.search(r"^\s*area\s*:\s*([0-9.eE+-]+)\s*;", m.group(1), re.M) if m else None
        if not a or float(a.group(1)) <= 0:
            raise InputError(f"{lib}: no area of cell {c}")
        out[c] = float(a.group(1))
    return out, lib


def counter_area(lib: Path | None = None) -> dict:
    areas, lib = liberty_areas(COUNTER_CELLS, lib)
    cells = sum(n * areas[c] for c, n in COUNTER_CELLS.items())
    return dict(cells={c: dict(n=n, area=areas[c]) for c, n in COUNTER_CELLS.items()}, cell_area=cells,
                util=UTIL, area=cells / UTIL, liberty=str(lib))


def guard_ring(a: float, side: float = GUARD_SIDE) -> float:
    """Area [um2] of the guard ring around a square core of area a: (sqrt(a) + 2 side)^2 - a."""
    if not (a > 0):
        raise AreaError(f"guard ring of a core area {a}")
    return (math.sqrt(a) + 2 * side) ** 2 - a


def limit(spec_csv: Path = SPEC_CSV, rid: str = LIMIT_ID) -> float:
    """The max of spec row `rid` (CORE_AREA) in spec/spec.csv."""
    from .spec import SpecError, read
    try:
        _, rows = read(spec_csv)
    except SpecError as e:
        raise InputError(str(e)) from None
    r = [x for x in rows if x["id"] == rid]
    if len(r) != 1 or r[0]["max"] is None:
        raise InputError(f"{spec_csv}: no single row {rid} with a max")
    return float(r[0]["max"])


def within_limit(total: float, lim: float) -> bool:
    """One-sided maximum, decided as ringvco.check.evaluate does: margin = lim - total >= 0
    passes, so total == lim passes; a non-finite figure raises."""
    if not (math.isfinite(total) and math.isfinite(lim)):
        raise AreaError(f"non-finite area {total} or limit {lim}")
    return lim - total >= 0


ASSUMPTIONS = [
    f"MOS devices: model3.footprint(W, L, ng) x m x model3.ROUTING ({ROUTING}); footprint counts nf "
    "gates, nf+1 contact columns, Activ enclosure, poly end caps and half the Activ space around the device",
    f"MOS capacitor (drain = source = bulk: filt3 MC, vdd/vdd/vdd, gate vbp): footprint x budget3.CAP_ROUTING "
    f"({CAP_ROUTING}) instead of ROUTING",
    f"resistors (vref rhigh RREF, RC; tune3 rppd R_t): budget3.area's rows: ceil(L/{RES_SEG[0]:g}) segments, "
    f"+{RES_SEG[1]:g} um head each, row pitch W + {RES_PITCH_EXTRA:g} um",
    f"MIM CM: plate + {MIM_ENC:g} um margin per side, STACKED over the core: it adds only the part of its "
    "footprint above the bias's device area (vref, trim3, filt3, tune3 without the MIM) plus the drawn ring.  "
    "ASSUMPTION of this estimate, not a drawn fact: the MIM sits between Metal5 and TopMetal1 with its bottom "
    "plate (Metal5, the cap_cmim MINUS pin) on vdd, so the plate shields vbp (the top plate) from the ring and "
    "bias wiring below; the core layout (issue 39) must give the plate Metal5 to itself: ring3's present "
    "Metal5 straps must become part of that vdd plate or move to Metal4",
    "ring: the drawn bounding box of build/layout/ring3.gds (klayout.db), not an estimate",
    "start sequencer start3 (issue 36), its cells as drawn: " + ", ".join(f"{n} x {c}" for c, n in COUNTER_CELLS.items())
    + f", areas from the kit Liberty (typ 1.20 V 25 C), placement "
    f"utilisation {UTIL}; placed {COUNTER_PLACE}: NOT in the core's total (the total with it inside is "
    "printed beside)",
    "start path in filt3 (SB, its dummy SBD, the boost sink MBS, MPD): counted as drawn; issue 35's allowance "
    f"for a diode boost (not the design) is printed beside: {BOOST_X} x MD (MD's 8 um fingers, L 0.5: 32 fingers) + a series PMOS "
    f"switch at SB's L with {BOOST_X} x SB's W, both footprint x ROUTING",
    f"guard ring: the core as one square of the summed area, the core layout's guard ring gap {GUARD_GAP:g} um "
    f"and width {GUARD_W:g} um (ringvco.alayout.GUARD_GAP, GUARD_W; {GUARD_SIDE:g} um per side): "
    "(sqrt(A) + 2 x 2.3)^2 - A",
    "limit: spec/spec.csv CORE_AREA max; margin = limit - total, margin >= 0 passes (as ringvco.check)",
]


def estimate(netlist: Path | None = None, gds: Path | None = None, lib: Path | None = None,
             spec_csv: Path | None = None) -> dict:
    """The whole table as a dict (what build/area3.json holds).  Inputs default to the module's
    NETLIST, RING_GDS, the kit Liberty and spec/spec.csv, read at call time."""
    netlist = Path(netlist or NETLIST)
    gds = Path(gds or RING_GDS)
    spec_csv = Path(spec_csv or SPEC_CSV)
    devs = read_devices(netlist)
    ring = ring_drawn(gds)
    b = bias_area(devs, under=ring["area"])
    cnt = counter_area(lib)
    boost = boost_allowance(devs)
    lim = limit(spec_csv)
    # the period counter sits outside the core's box (COUNTER_PLACE): not in the total; the
    # total with it inside the core is reported beside it
    inner = b["total"] + ring["area"]
    inner_b = inner + boost["area"]
    inner_c = inner + cnt["area"]
    g0, g1, gc = guard_ring(inner), guard_ring(inner_b), guard_ring(inner_c)
    tot, tot_b, tot_c = inner + g0, inner_b + g1, inner_c + gc
    caps = [d for d in devs if is_mos_cap(d)]
    return dict(
        netlist=str(Path(netlist).relative_to(ROOT)) if Path(netlist).is_relative_to(ROOT) else str(netlist),
        devices=dict(lines=len(devs), instances=sum(d.m for d in devs)),
        mos_caps=[dict(path=d.path, nodes=list(d.nodes)) for d in caps],
        bias=dict(rows=[dict(cell=c, part=p, **r) for (c, p), r in b["rows"].items()],
                  device_area=b["device_area"], mim_footprint=b["mim_footprint"], mim_extra=b["mim_extra"],
                  total=b["total"]),
        ring=ring, counter=cnt, boost=boost,
        guard=dict(gap=GUARD_GAP, width=GUARD_W, side=GUARD_SIDE, area=g0, area_with_boost=g1),
        total=tot, total_with_boost=tot_b, total_with_counter=tot_c, counter_place=COUNTER_PLACE, limit=lim,
        margin=lim - tot, margin_with_boost=lim - tot_b, margin_with_counter=lim - tot_c,
        within=within_limit(tot, lim), within_with_boost=within_limit(tot_b, lim),
        within_with_counter=within_limit(tot_c, lim),
        assumptions=ASSUMPTIONS,
    )


def table(r: dict, out=sys.stdout) -> None:
    p = lambda *a: print(*a, file=out)
    p(f"revision-3 core area estimate (ringvco.area3), bias from {r['netlist']}: "
      f"{r['devices']['lines']} device lines, {r['devices']['instances']} device instances (x m)")
    p(f"  {'part':<34} {'devices':>7} {'area um2':>9}   note")
    rows = r["bias"]["rows"]
    order = ["vref", "trim3", "filt3", "tune3"]
    cells = order + sorted({x["cell"] for x in rows} - set(order))
    for c in cells:
        rr = [x for x in rows if x["cell"] == c]
        if not rr:
            continue
        if len(rr) == 1 and not rr[0]["part"]:
            x = rr[0]
            p(f"  {c:<34} {x['devices']:7d} {x['area']:9.1f}   {_mix(x)}")
            continue
        for x in rr:
            note = _mix(x)
            if x["mim_plate"]:
                note = (f"plate+margin {x['mim_plate']:.1f} um2 stacked over the bias devices "
                        f"({r['bias']['device_area']:.1f} um2) and the ring: adds {x['area']:.1f}")
            p(f"  {c + ': ' + x['part']:<34} {x['devices']:7d} {x['area']:9.1f}   {note}")
        p(f"  {c + ' subtotal':<34} {sum(x['devices'] for x in rr):7d} {sum(x['area'] for x in rr):9.1f}")
    p(f"  {'bias subtotal':<34} {r['devices']['instances']:7d} {r['bias']['total']:9.1f}")
    g = r["ring"]
    chk = f"; build/pex/ring3_bbox.json {g['bbox_json_area']:.1f}" if g.get("bbox_json_area") else ""
    p(f"  {'ring ring3 (drawn)':<34} {'':>7} {g['area']:9.1f}   {g['w_um']:.2f} x {g['h_um']:.2f} um, "
      f"{g['file']} bbox{chk}")
    c = r["counter"]
    p(f"  {'sequencer start3 (not in the core)':<34} {sum(v['n'] for v in c['cells'].values()):7d} {c['area']:9.1f}   "
      + ", ".join(f"{v['n']} x {k} {v['area']:g}" for k, v in c["cells"].items())
      + f" = {c['cell_area']:.1f} um2 / utilisation {c['util']}")
    b = r["boost"]
    p(f"  {'diode-boost allowance (issue 35)':<34} {'':>7} {'0.0':>9}   not the design (the boost is MBS, in filt3); allowance {b['area']:.1f} um2 "
      f"(PMOS W {b['device']['w']:g} L {b['device']['l']:g} ng {b['device']['ng']}: {b['device']['area']:.1f}; "
      f"switch W {b['switch']['w']:g} L {b['switch']['l']:g} ng {b['switch']['ng']}: {b['switch']['area']:.1f})")
    gd = r["guard"]
    p(f"  {'guard ring':<34} {'':>7} {gd['area']:9.1f}   gap {gd['gap']:g} + width {gd['width']:g} um per side "
      f"(ringvco.alayout) around a square of the summed area")
    p(f"  {'TOTAL (start path in filt3 counted)':<34} {'':>7} {r['total']:9.1f}   limit {r['limit']:g} (spec CORE_AREA max), "
      f"margin {r['margin']:+.1f} um2 -> {'PASS' if r['within'] else 'FAIL'}")
    p(f"  {'TOTAL with start3 in the core':<34} {'':>7} {r['total_with_counter']:9.1f}   "
      f"margin {r['margin_with_counter']:+.1f} um2 -> {'PASS' if r['within_with_counter'] else 'FAIL'} "
      f"(the design places it {r['counter_place']})")
    p(f"  {'TOTAL with issue 35 allowance':<34} {'':>7} {r['total_with_boost']:9.1f}   guard ring "
      f"{gd['area_with_boost']:.1f}; margin {r['margin_with_boost']:+.1f} um2 -> "
      f"{'PASS' if r['within_with_boost'] else 'FAIL'}")
    p("assumptions:")
    for a in r["assumptions"]:
        p(f"  - {a}")


def _mix(x: dict) -> str:
    parts = [f"{k} {x[k]:.1f}" for k in ("mos", "mos_cap", "res") if x[k]]
    return ", ".join(parts)


def main(argv=None) -> int:
    try:
        r = estimate()
    except AreaError as e:
        print(f"ERROR area3: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    table(r)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(json.dumps(r, indent=1))
    print(f"-> {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
