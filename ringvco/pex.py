"""Parasitic extraction of a laid-out cell (Magic RC) and re-simulation with the same benches.

    python -m ringvco.pex extract [vco_core]      # -> build/pex/vco_core_rc.spice
    python -m ringvco.pex sim [vco_core] [--corners ci]   # core benches on the extracted netlist
                                                  #   -> build/results/pex.csv (source pex)
    python -m ringvco.pex sim buf50 [--corners ci]  # 50-ohm buffer bench -> build/results/buf50_pex.csv
    python -m ringvco.pex sim div4 [--corners ci]   # divide-by-4 bench -> build/results/div4_pex.csv
    python -m ringvco.pex sim amux [--corners ci]   # test mux bench (with the core) -> build/results/amux_pex.csv

Extraction (Magic, kit magicrc): the cell is flattened (hierarchical extresist leaves device
terminals floating), then `extract do resistance; extract all; ext2sim; extresist all;
ext2spice` with cthresh 0 / rthresh 0, so every coupling and ground capacitance and every
wire/contact resistance Magic finds is kept.  Devices come out as the kit's subcircuits
(sg13_lv_nmos/pmos with w, l, as/ad/ps/pd from the drawn diffusion; rhigh with w, l), one
instance per drawn finger or resistor segment.

Extracted devices (docs/pex.md, "Extracted devices and the kit's pre_layout switch"): every kit
lv MOS line gets `pre_layout=0`, and a gate-source and a gate-drain capacitor per finger for the
gate-to-contact fringe that Magic does not extract (`gate_contact_ff`, a hand count from the
kit's stack, less what Magic already extracts between gate and source/drain).  At rfmode=0
`pre_layout` moves only `dlq` (the charge model's channel length) and `lov` (the overlap length):
`pre_layout=1` adds 0.39-0.52 fF/um of gate capacitance, about 9 fF on a ring3 phase node, where
the hand count gives 0.05 fF/um per side (about 2.3 fF per node) that no extractor here models;
the outer fringe `cfrw` is in the device under both settings.  Schematic netlists keep the
model default `pre_layout=1` (it stands for the layout's device parasitics there).

Capacitance double count (measured, Magic 8.3.629 with this kit): with `ext2spice extresist
on` the netlist keeps each net's lumped capacitances (to substrate and coupling, on the net's
main node) AND adds extresist's own distributed substrate capacitances on the resistor
sub-nodes (`net.tN`, `net.nN`).  Phase node p1 then totals 51.5 fF against 30.8 fF in a
capacitance-only extraction of the same layout.  The distributed copies are dropped here; the
lumped ones (p1: 34.0 fF, 10 % above the C-only figure) stay on the net's main node, which
the resistor network (vias, contacts, wires: 15-25 Ohm per branch on the phase nets) joins to
the device terminals.

Post-processing: the subcircuit is renamed to the schematic's name, capacitors of exactly 0 F
are dropped, and the port list must equal the schematic's (same names) or the run stops with
the difference; the ports are then written in the schematic's order (a bench may instance the
cell positionally).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from . import env
from .paths import BUILD, RESULTS

LAYOUT = BUILD / "layout"
OUT = BUILD / "pex"

SCRIPT = """\
addpath {layout}
load {cell}
select top cell
units microns
puts "ADRO_BBOX [box values]"
flatten {cell}_flat
load {cell}_flat
select top cell
extract path .
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {cell}_rc_raw.spice
quit -noprompt
"""

# capacitance only (no extresist): the reference for the capacitance totals (docs/pex.md)
SCRIPT_C = """\
addpath {layout}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
select top cell
extract path .
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}_c_raw.spice
quit -noprompt
"""


# resistor sub-nodes written by extresist (net.t3 = a device terminal, net.n5 = a wire node)
SUBNODE = re.compile(r"\.[tn]\d+$")

# ---- extracted devices: pre_layout=0 plus the gate-to-contact fringe Magic does not extract
# (docs/pex.md, "Extracted devices and the kit's pre_layout switch"; evidence: ringvco.prelayout).
# Stack and rules [um]: gate poly height, nitride liner (thickness, k), oxide k, metal1 bottom
# height, contact size and space, contact-to-gate space (the kit's parasitics stack file and DRC
# rules Cnt.a/Cnt.b/Cnt.f as the kit generator draws them).
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GC_STACK = dict(h_poly=0.16, t_liner=0.05, k_liner=6.5, k_ox=4.1, z_m1=1.04, cont=0.16,
                cont_space=0.18, s_gate_cont=0.11, cont_end=0.07)
EPS0_FF_UM = 8.854e-3          # fF/um
MAGIC_GSD_FF_UM = 6.0e-3       # what Magic extracts gate to source/drain, per side (5.5-6.6 aF/um
                               # for ring3's inverter fingers, ringvco.prelayout magic)
GC_PREFIX = "CGC"              # the added capacitors' names (not extresist copies)


def gate_contact_ff(w: float, l: float, st=GC_STACK) -> float:
    """Gate-to-contact fringe of one finger, per side [fF], hand count less Magic's own: per
    contact facing the gate, the gate sidewall to the contact sidewall (parallel plate over
    s_gate_cont, liner and oxide in series, width contact + space) and the gate top's fringe to
    the contact; plus the gate top to the metal1 strip over the contact column; minus
    MAGIC_GSD_FF_UM x w (never below 0).  w, l in um."""
    s = st["s_gate_cont"]
    k_eff = s / (st["t_liner"] / st["k_liner"] + (s - st["t_liner"]) / st["k_ox"])
    n_c = int((w - 2 * st["cont_end"] - st["cont"]) / (st["cont"] + st["cont_space"]) + 1e-9) + 1
    weff = st["cont"] + s
    plate = k_eff * EPS0_FF_UM * st["h_poly"] / s * weff
    top = 2 * st["k_ox"] * EPS0_FF_UM / math.pi * math.log(1 + l / 2 / s) * weff
    m1 = (2 * st["k_ox"] * EPS0_FF_UM / math.pi * math.log(1 + l / 2 / (st["z_m1"] - st["h_poly"]))
          * (w - 2 * st["cont_end"]))
    return max(n_c * (plate + top) + m1 - MAGIC_GSD_FF_UM * w, 0.0)


def _size_um(tok: list[str], key: str) -> float:
    for t in tok:
        if t.lower().startswith(key + "="):
            m = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", t.split("=", 1)[1])
            if m:
                return float(m.group(1)) * {None: 1e6, "u": 1.0, "n": 1e-3}[m.group(2)]
    raise PexError(f"device line without a readable {key}=: {' '.join(tok)}")


class PexError(RuntimeError):
    pass


def _ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise PexError(f"no .subckt {name} in the netlist")
    return m.group(1).split()


def postprocess(raw: str, cell: str, schematic_ports: list[str]) -> tuple[str, dict]:
    flat = f"{cell}_flat"
    ports = _ports(raw, flat)
    if sorted(ports) != sorted(schematic_ports):
        raise PexError(f"extracted ports {sorted(ports)} differ from the schematic's "
                       f"{sorted(schematic_ports)}: missing {sorted(set(schematic_ports) - set(ports))}, "
                       f"extra {sorted(set(ports) - set(schematic_ports))}")
    out, stats = [], dict(dev=0, res=0, cap=0, cap_zero=0, cap_dup=0, c_total_f=0.0, mos=0, c_gc_f=0.0)
    gc, caps = [], []
    for line in raw.splitlines():
        tok = line.split()
        if line.lower().startswith(".subckt"):
            line = f".subckt {cell} {' '.join(schematic_ports)}"
        elif line.lower().startswith(".ends"):
            line = ".ends"
        elif tok and tok[0][0] in "Cc" and len(tok) >= 4:
            v = _value(tok[3])
            if SUBNODE.search(tok[1]) or SUBNODE.search(tok[2]):
                stats["cap_dup"] += 1          # extresist's second copy of the net's C
                continue
            if v == 0.0:
                stats["cap_zero"] += 1
                continue
            stats["cap"] += 1
            stats["c_total_f"] += v
            a, b = sorted(tok[1:3])
            caps.append((a, b, f"{v * 1e15:.5g}f"))
            continue
        elif tok and tok[0][0] in "Rr":
            stats["res"] += 1
        elif tok and tok[0][0] in "Xx":
            stats["dev"] += 1
            if len(tok) > 5 and tok[5] in MOS_MODELS:
                if any(t.lower().startswith("pre_layout=") for t in tok):
                    raise PexError(f"extracted device already sets pre_layout: {line}")
                line += " pre_layout=0"
                c = gate_contact_ff(_size_um(tok, "w"), _size_um(tok, "l"))
                gc += [f"{GC_PREFIX}{len(gc)} {tok[2]} {tok[3]} {c:.4g}f",
                       f"{GC_PREFIX}{len(gc) + 1} {tok[2]} {tok[1]} {c:.4g}f"]
                stats["mos"] += 1
                stats["c_gc_f"] += 2 * c * 1e-15
        out.append(line)
    if stats["dev"] == 0:
        raise PexError("extracted netlist has no devices")
    # Nets with no DC path (dummy gate poly, resistor dummy strips: Magic marks their
    # capacitances '**FLOATING'; found here by the netlist's own DC graph) leave the operating
    # point singular; at ss the DC solution then needed minutes of source stepping.  Each gets
    # 1 TOhm to vss: a DC path that moves nothing at the ring's frequencies (tau = 1 TOhm x
    # ~1 fF = 1 ms).
    caps.sort()
    cap_lines = [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(caps)]
    ends = max(i for i, l in enumerate(out) if l.strip() == ".ends")
    floating = dc_floating_nodes("\n".join(out[:ends] + cap_lines + out[ends:]), schematic_ports)
    gnd = "vss" if "vss" in schematic_ports else "0"
    # capacitors in one canonical order, each with its nodes sorted and 5 significant digits:
    # Magic lists them (and orients them) differently from one build folder to another, and
    # sums one of them differently in the 6th digit; in one order two builds give one netlist
    # byte for byte (measured 2026-12-18: two builds of ring3 in two folders, every other line
    # identical).  The 0.5 dB that RING_PN moved between those two builds was first put down to
    # this order; it was trnoise's draws, which ngspice 45 does not seed (ringvco.pnbench.white_str).
    out[ends:ends] = (cap_lines
                      + [f"* gate-to-contact fringe per finger (ringvco.pex.gate_contact_ff), devices at pre_layout=0"]
                      + gc + [f"RFLOAT{i} {n} {gnd} 1e12" for i, n in enumerate(floating)])
    stats["floating"] = len(floating)
    return "\n".join(out) + "\n", stats


RES_MODELS = ("rhigh", "rppd", "rsil")


def dc_floating_nodes(text: str, ports: list[str]) -> list[str]:
    """Nodes of the subcircuit body with no DC path to a port: reachable only through
    capacitors or MOS gates.  DC edges: resistors (R elements, the kit's rhigh/rppd/rsil),
    MOS channel and junctions (d-s, d-b, s-b).  The elements already tying a node to a port
    (RFLOAT...) count like any resistor."""
    adj: dict[str, set] = {}
    nodes: set = set()

    def edge(a, b):
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith(("*", ".", "+")):
            continue
        k = tok[0][0].upper()
        pos = [t for t in tok[1:] if "=" not in t]
        if k == "C" and len(pos) >= 2:
            nodes.update(pos[:2])
        elif k == "R" and len(pos) >= 2:
            nodes.update(pos[:2]); edge(pos[0], pos[1])
        elif k == "X" and len(pos) >= 4:
            model = pos[-1]
            term = pos[:-1]
            nodes.update(term)
            if model.startswith(RES_MODELS):
                edge(term[0], term[1])
            elif "mos" in model:
                d, g, src, b = term[:4]
                edge(d, src); edge(d, b); edge(src, b)
    seen, todo = set(ports), [p for p in ports if p in adj]
    while todo:
        for m in adj.get(todo.pop(), ()):
            if m not in seen:
                seen.add(m); todo.append(m)
    return sorted(n for n in nodes - seen if n not in ("0",))


def _value(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise PexError(f"unparsable value {s!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suf = m.group(2).lower()
    if suf.startswith("meg"):
        return float(m.group(1)) * 1e6
    if suf[:1] not in scale:
        raise PexError(f"unknown unit in {s!r}")
    return float(m.group(1)) * scale[suf[:1]]


def duplicate_caps(text: str) -> list[str]:
    """Capacitor lines on an extresist sub-node (the second copy of a net's capacitance)."""
    return [l for l in text.splitlines()
            if l[:1] in ("C", "c") and len(l.split()) >= 4 and not l.startswith(GC_PREFIX)
            and (SUBNODE.search(l.split()[1]) or SUBNODE.search(l.split()[2]))]


def phase_load_spread(text: str) -> float:
    """Largest relative deviation of a phase node's extracted capacitance from the mean of the 8."""
    from .measure import PHASES
    caps = node_caps(text, list(PHASES))
    mean = sum(caps.values()) / len(caps)
    if mean <= 0:
        raise PexError("no capacitance on the phase nodes")
    return max(abs(v / mean - 1) for v in caps.values())


def node_caps(text: str, nodes: list[str]) -> dict[str, float]:
    """Total extracted capacitance (F) on each named node, summing every C element touching
    the node or one of its resistor sub-nodes (name, name.tN, name.nN)."""
    tot = {n: 0.0 for n in nodes}
    pat = {n: re.compile(rf"^{re.escape(n)}(\.[tn]\d+)?$") for n in nodes}
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "Cc" or len(tok) < 4:
            continue
        v = _value(tok[3])
        for n in nodes:
            if pat[n].match(tok[1]) or pat[n].match(tok[2]):
                tot[n] += v
    return tot


def extract(cell: str = "vco_core", c_only: bool = False) -> Path:
    mag = LAYOUT / f"{cell}.mag"
    if not mag.is_file():
        from . import layout
        print(f"{mag} missing: building the layout first", file=sys.stderr)
        layout.main([cell])
        if not mag.is_file():
            raise PexError(f"layout {mag} was not built")
    OUT.mkdir(parents=True, exist_ok=True)
    tag = "c" if c_only else "rc"
    tcl = OUT / f"{cell}_{tag}_pex.tcl"
    tcl.write_text((SCRIPT_C if c_only else SCRIPT).format(layout=LAYOUT.resolve(), cell=cell))
    t0 = time.monotonic()
    from .layout import magic_cmd
    p = subprocess.run(magic_cmd(tcl),
                       cwd=OUT, capture_output=True, text=True, env=env.sim_env())
    (OUT / f"{cell}_pex.log").write_text(p.stdout + p.stderr)
    raw_p = OUT / f"{cell}_{tag}_raw.spice"
    if p.returncode != 0 or not raw_p.is_file():
        raise PexError(f"magic extraction of {cell} failed (rc={p.returncode}); "
                       f"log {OUT / (cell + '_pex.log')}:\n{(p.stdout + p.stderr)[-1500:]}")
    if not c_only:
        m = re.search(r"^ADRO_BBOX ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)\s*$", p.stdout, re.M)
        if not m:
            raise PexError(f"magic printed no bounding box of {cell}; log {OUT / (cell + '_pex.log')}")
        x0, y0, x1, y1 = map(float, m.groups())
        (OUT / f"{cell}_bbox.json").write_text(json.dumps(
            {"bbox_um": [x0, y0, x1, y1], "area_um2": round((x1 - x0) * (y1 - y0), 1)}))
    sch = schematic_netlist(cell)
    text, st = postprocess(raw_p.read_text(), cell, _ports(sch.read_text(), cell))
    out = OUT / f"{cell}_{tag}.spice"
    out.write_text(f"* {cell}: Magic {tag.upper()} extraction of build/layout/{cell}.mag (flattened), "
                   f"ringvco.pex\n" + text)
    if cell in ("vco_core", "ring3"):
        from .measure import PHASES
        extra = ["vbp", "vr", "vtune"] if cell == "vco_core" else ["vbp", "vr1", "vr2", "vr3", "vr4"]
        caps = node_caps(text, list(PHASES) + extra)
        ph = [caps[n] for n in PHASES]
        spread = (max(ph) - min(ph)) / (sum(ph) / len(ph))
        (OUT / f"phase_caps_{tag}{'' if cell == 'vco_core' else '_' + cell}.json").write_text(json.dumps(
            {"fF": {k: round(v * 1e15, 3) for k, v in caps.items()},
             "phase_spread_rel": round(spread, 4)}, indent=1))
        print("phase-node capacitance [fF]: " + ", ".join(f"{n} {caps[n]*1e15:.2f}" for n in PHASES)
              + f"; spread (max-min)/mean {spread*100:.1f} %", file=sys.stderr)
    print(f"extracted {cell}: {st['dev']} devices ({st['mos']} MOS set to pre_layout=0, "
          f"{st['c_gc_f'] * 1e15:.2f} fF of gate-to-contact fringe added), {st['res']} R, {st['cap']} C "
          f"({st['c_total_f']*1e12:.3f} pF total; dropped: {st['cap_zero']} zero C, "
          f"{st['cap_dup']} duplicate distributed C; "
          f"{st['floating']} floating nets tied to vss by 1 TOhm) -> {out}; "
          f"{time.monotonic()-t0:.1f} s", file=sys.stderr)
    return out


# the same from a GDS file (a planted fault made on the built GDS)
SCRIPT_GDS = "gds read {gds}\n" + SCRIPT_C.split("\n", 1)[1]


def extract_gds(gds: Path, cell: str, out_dir: Path) -> Path:
    """Capacitance-only extraction (flattened) of `cell` read from a GDS file, e.g. a planted
    fault made on the built GDS; post-processed as extract() does -> out_dir/<cell>_c.spice."""
    from .layout import magic_cmd
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl = out_dir / f"{cell}_gds_pex.tcl"
    tcl.write_text(SCRIPT_GDS.format(gds=Path(gds).resolve(), cell=cell))
    raw = out_dir / f"{cell}_c_raw.spice"
    raw.unlink(missing_ok=True)
    p = subprocess.run(magic_cmd(tcl), cwd=out_dir, capture_output=True, text=True, env=env.sim_env())
    (out_dir / f"{cell}_gds_pex.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not raw.is_file():
        raise PexError(f"magic extraction of {cell} from {gds} failed (rc={p.returncode}); "
                       f"log {out_dir / (cell + '_gds_pex.log')}")
    text, st = postprocess(raw.read_text(), cell, _ports(schematic_netlist(cell).read_text(), cell))
    out = out_dir / f"{cell}_c.spice"
    out.write_text(f"* {cell}: Magic C extraction of {gds} (flattened), ringvco.pex.extract_gds\n" + text)
    return out


def schematic_netlist(cell: str) -> Path:
    p = BUILD / "netlist" / f"{cell}.spice"
    if not p.is_file():
        if cell == "buf50":
            from .buf50 import build_netlist
        elif cell == "div4":
            from .div4 import build_netlist
        elif cell == "amux":
            from .amux import build_netlist
        elif cell in ("stage3", "ring3"):
            from .cells import write_all
            from .xschem import netlist

            def build_netlist():
                write_all()
                netlist(cell)
        else:
            from .cells import build_netlist
        build_netlist()
    if not p.is_file():
        raise PexError(f"schematic netlist {p} missing")
    return p


CLI_BENCH = {"buf50": "bufbench", "amux": "muxbench"}   # cell -> bench module with main(argv)


def sim(corner_sel="ci", level="check", cell="vco_core"):
    """The cell's bench on its extracted netlist, in the form its gate runs at `level`."""
    dut = OUT / f"{cell}_rc.spice"
    if not dut.is_file():
        dut = extract(cell)
    if cell in CLI_BENCH:
        # benches with a command line: the same call on the extracted netlist, source pex
        if cell == "amux" and not (BUILD / "bench_detail.json").is_file():
            raise PexError("build/bench_detail.json missing (make sim): the mux bench needs the core's centring point")
        import importlib
        bench = importlib.import_module(f".{CLI_BENCH[cell]}", __package__)
        extra = ["--level", level] if cell == "amux" else []
        rc = bench.main(["--corners", corner_sel, "--dut", str(dut),
                         "--out", str(RESULTS / f"{cell}_pex.csv"), "--source", "pex", *extra])
        if rc:
            raise PexError(f"{cell} bench on the extracted netlist failed (rc={rc})")
        return
    if cell == "div4":
        from . import divbench
        (RESULTS / "div4_pex.csv").unlink(missing_ok=True)
        divbench.run(corner_sel, dut, RESULTS / "div4_pex.csv", tag="_pex", source="pex")
        return
    if cell != "vco_core":
        raise PexError(f"no bench on the extracted netlist of {cell} yet")
    from . import benches, results
    out = RESULTS / "pex.csv"
    out.unlink(missing_ok=True)
    from .check import form_for
    form = form_for("pex", level)
    rows, tune = benches.run(corner_sel, form, dut=dut, out=out, source="pex", tag="_pex")
    # CORE_AREA as Magic saw the extracted cell (the layout row's KLayout box is the other view)
    bb = json.loads((OUT / f"{cell}_bbox.json").read_text())
    results.write(out, [("CORE_AREA", "-", "pex", f"{bb['area_um2']:g}")], form, append=True)
    return rows, tune


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["extract", "sim", "ring-caps", "ring3-caps"])
    ap.add_argument("cell", nargs="?", default="vco_core")
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--level", default="check", choices=("ci", "check"),
                    help="sim: the form the cell's gate runs at this level (ringvco.check)")
    ap.add_argument("--c-only", action="store_true", help="extract: capacitance only (no resistors)")
    a = ap.parse_args(argv)
    try:
        if a.what == "ring3-caps":
            if not (LAYOUT / "ring3.mag").is_file():
                raise PexError("build/layout/ring3.mag missing: make layout")
            cell_caps("ring3", "ring3")
        elif a.what == "ring-caps":
            from .layout import RING_PLANS
            plans = list(RING_PLANS) if a.cell in ("vco_core", "both") else [a.cell]
            if not set(plans) <= set(RING_PLANS):
                raise PexError(f"ring-caps {a.cell}: a ring floorplan ({', '.join(RING_PLANS)}) or both")
            for plan in plans:
                ring_caps(plan)
        elif a.what == "extract":
            extract(a.cell, c_only=a.c_only)
        else:
            extract(a.cell)
            sim(a.corners, a.level, a.cell)
    except PexError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 1
    return 0



# ---------------------------------------------------------------- hand check of the extraction
def phase_angle(node: str) -> float:
    """Nominal phase (deg) of a ring node: p_k at 45 (k-1), n_k at 180 + 45 (k-1)."""
    k = int(node[1]) - 1
    return (45.0 * k + (180.0 if node[0] == "n" else 0.0)) % 360.0


def effective_wire_cap(text: str, node: str = "p1") -> dict:
    """Switched wire capacitance of one phase node (F), hand model: a capacitance to a quiet
    net (vss, vdd, bias, the ring rail) counts once; a coupling capacitance to another phase
    node counts (1 - cos dphi) times (sinusoidal approximation of the charge it moves per
    transition: 2 for the complementary node, 0 for an in-phase one)."""
    import math
    from .measure import PHASES
    base = re.compile(r"\.[tn]\d+$")
    parts = {"quiet": 0.0, "phase": 0.0, "phase_raw": 0.0}
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "Cc" or len(tok) < 4:
            continue
        a, b = base.sub("", tok[1]), base.sub("", tok[2])
        if node not in (a, b) or a == b:
            continue
        other = b if a == node else a
        v = _value(tok[3])
        if other in PHASES:
            dphi = math.radians(phase_angle(other) - phase_angle(node))
            parts["phase"] += v * (1 - math.cos(dphi))
            parts["phase_raw"] += v
        else:
            parts["quiet"] += v
    parts["effective"] = parts["quiet"] + parts["phase"]
    return parts


def cell_caps(cell: str, plan: str) -> dict:
    """Capacitance-only extraction of the built cell build/layout/<cell>.mag (flattened): per
    phase node the total wiring capacitance and the effective (phase-weighted,
    effective_wire_cap) load in fF, and their spreads -> build/pex/ring_caps_<plan>.json."""
    from .layout import magic_cmd
    from .measure import PHASES
    OUT.mkdir(parents=True, exist_ok=True)
    tcl = OUT / f"{cell}_c_pex.tcl"
    tcl.write_text(SCRIPT_C.format(layout=LAYOUT.resolve(), cell=cell))
    raw = OUT / f"{cell}_c_raw.spice"
    raw.unlink(missing_ok=True)        # a previous run's file must not stand in for this one
    p = subprocess.run(magic_cmd(tcl),
                       cwd=OUT, capture_output=True, text=True, env=env.sim_env())
    if p.returncode != 0 or not raw.is_file():
        raise PexError(f"magic C-only extraction of {cell} failed (rc={p.returncode}, "
                       f"{raw.name} {'written' if raw.is_file() else 'missing'}): {p.stderr.strip()[-300:]}")
    text = raw.read_text()
    tot = node_caps(text, list(PHASES))
    lost = [n for n in PHASES if tot[n] <= 0]
    if lost:
        raise PexError(f"{raw}: no capacitance on phase node(s) {lost} (label lost in the extraction?)")
    res = {}
    for n in PHASES:
        e = effective_wire_cap(text, n)
        res[n] = {"total": round(tot[n] * 1e15, 3), "effective": round(e["effective"] * 1e15, 3),
                  "quiet": round(e["quiet"] * 1e15, 3), "phase_weighted": round(e["phase"] * 1e15, 3),
                  "phase_raw": round(e["phase_raw"] * 1e15, 3)}
    t = [v["total"] for v in res.values()]
    e = [v["effective"] for v in res.values()]
    out = {"plan": plan, "fF": res,
           "spread_total_rel": round((max(t) - min(t)) / (sum(t) / len(t)), 4),
           "spread_effective_rel": round((max(e) - min(e)) / (sum(e) / len(e)), 4),
           "effective_mean": round(sum(e) / len(e), 3), "effective_max": round(max(e), 3)}
    (OUT / f"ring_caps_{plan}.json").write_text(json.dumps(out, indent=1))
    print(f"{cell} ({plan}) C-only [fF] total / effective: "
          + ", ".join(f"{n} {res[n]['total']:.2f}/{res[n]['effective']:.2f}" for n in PHASES)
          + f"; spread {out['spread_total_rel']*100:.1f} % / {out['spread_effective_rel']*100:.1f} %",
          file=sys.stderr)
    return out


def ring_caps(plan: str = "over", cell: str | None = None) -> dict:
    """Capacitance-only extraction of the ring cell alone (4 stages + phase routing + MCR,
    flattened) in one floorplan ('row': bus below the stages; 'over': bus over the stages),
    built as cell ring_<plan>.  Per phase node: the total wiring capacitance and the
    effective (phase-weighted, effective_wire_cap) load, in fF.
    -> build/pex/ring_caps_<plan>.json.  ~5 s per plan.

        python -m ringvco.pex ring-caps [row|over|both]"""
    from . import layout
    cell = cell or f"ring_{plan}"
    layout.build_ring(name=cell, plan=plan)
    return cell_caps(cell, plan)


if __name__ == "__main__":
    sys.exit(main())
