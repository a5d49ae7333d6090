"""KLayout DRC and LVS of the generated layout cells with the kit's decks.

    python -m ringvco.verify drc stage [ring]    # run_drc.py --no_density; exit 1 on any violation
    python -m ringvco.verify lvs stage [ring]    # run_lvs.py deep mode vs the xschem LVS netlist
    python -m ringvco.verify guard vco_core      # guard ring closed, contacted, metal1, on vss

The kit's LVS script exits 0 on a mismatch, so the verdict is read from its log; this
script exits non-zero unless the log says the netlists match.  The kit deck compares total
W and L of merged parallel fingers, not the finger count, so the finger count (ng) of
every schematic device is checked here as well, from the kit's extracted netlist before
simplification (one device per finger) -- see finger_check().
Results: build/verify/<cell>/{drc,lvs}/ and a one-line verdict on stdout.
"""
from __future__ import annotations

import collections
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from . import env
from .paths import BUILD, ROOT

VDIR = BUILD / "verify"


def _kit_script(kind: str) -> Path:
    return env.kit_dir() / "libs.tech" / "klayout" / "tech" / kind / f"run_{kind}.py"


def _python() -> str:
    """The Python that has klayout, pandas and docopt for the kit scripts (env.kit_python)."""
    return env.kit_python()


def rdb_counts(rdb: Path) -> dict[str, int]:
    root = ET.parse(rdb).getroot()
    c = collections.Counter()
    items = root.find("items")
    for it in (items if items is not None else []):
        c[it.find("category").text.strip("'\"")] += 1
    return dict(c)


# The kit deck's --mp N runs each rule table as its own KLayout run (N at a time), and every
# run reads the layout and derives the shared layers again; --mp=1 runs the same tables in one
# KLayout run.  On the routed register macro (2026-12-18, 8 cores, idle machine): --mp=8 took
# 96 CPU-s and 15 s of wall time, --mp=1 21 CPU-s and 21 s, both "DRC Check Passed".  Cells are
# run side by side instead (verify main, the tests' pairs), one deck run each.
DRC_MP = 1


def drc(gds: Path, cell: str, run_dir: Path | None = None, tables: tuple = (), mp: int | None = None) -> dict:
    """The kit's full DRC deck (no density) on one cell; mp: the deck's --mp (DRC_MP).

    Each KLayout run of the deck gets one thread (--density_thr=1; the deck passes it as
    `threads` to every rule file): left unset the deck takes os.cpu_count(), the whole
    machine's CPUs whatever this process was given, and two decks at a time on 2 cores ran
    16 threads. One such run ended with KLayout exit status 11 and no violations, on the
    project CI at e90e130 (cause not found: not reproduced here)."""
    run_dir = run_dir or VDIR / cell / "drc"
    if run_dir.exists():
        for f in run_dir.glob("*"):
            f.unlink()
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    bad_in = _gds_problems(Path(gds), cell)
    if bad_in:         # an empty cell would come out of the deck clean: named FAIL instead
        return {"cell": cell, "ok": False, "violations": {}, "rc": None, "input": "; ".join(bad_in),
                "seconds": round(time.monotonic() - t0, 1), "rdb": []}
    p = subprocess.run([_python(), str(_kit_script("drc")), f"--path={gds}", f"--topcell={cell}",
                        f"--run_dir={run_dir}", "--no_density", f"--mp={mp or DRC_MP}",
                        "--density_thr=1", *[f"--table={t}" for t in tables]],
                       capture_output=True, text=True, env=env.sim_env())
    (run_dir / "run.txt").write_text(p.stdout + p.stderr)
    rdbs = sorted(run_dir.glob("*.lyrdb"))
    if not rdbs:
        raise RuntimeError(f"DRC of {cell} produced no results database (rc={p.returncode}):\n"
                           f"{(p.stdout + p.stderr)[-2000:]}")
    counts = {}
    for r in rdbs:
        for k, v in rdb_counts(r).items():
            counts[k] = counts.get(k, 0) + v
    ok = not counts and p.returncode == 0
    return {"cell": cell, "ok": ok, "violations": counts, "rc": p.returncode,
            "seconds": round(time.monotonic() - t0, 1), "rdb": [str(r) for r in rdbs]}


def lvsdb_mismatches(lvsdb: Path) -> list[str]:
    """What the kit compare found wrong, read from its LVS database (KLayout's cross
    reference): every device pair that is not a plain match, with its class and its primary
    parameters on both sides (W and L for a MOS), every pin pair that is not a match, and the
    count of unmatched nets per circuit.  A missing or unreadable database is itself named."""
    try:
        import klayout.db as kdb
    except ImportError as e:
        return [f"LVS database {lvsdb.name} not read: no klayout module ({e})"]
    if not lvsdb.is_file() or lvsdb.stat().st_size == 0:
        return [f"no LVS database {lvsdb} written"]
    l = kdb.LayoutVsSchematic()
    try:
        l.read(str(lvsdb))
    except Exception as e:          # noqa: BLE001 (the reader raises RuntimeError)
        return [f"LVS database {lvsdb.name} not readable: {e}"]
    x = l.xref()
    if x is None:
        return [f"LVS database {lvsdb.name} holds no cross reference (no compare was run)"]
    match = kdb.NetlistCrossReference.Match

    def dev(d):
        if d is None:
            return "none"
        c = d.device_class()
        par = " ".join(f"{p.name}={d.parameter(p.name):.6g}" for p in c.parameter_definitions()
                       if p.is_primary and p.name in ("W", "L", "R", "C", "A", "P", "AS", "AD"))
        return f"{d.expanded_name()} ({c.name} {par})"

    out = []
    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = (a or b).name if (a or b) else "?"
        for dp in x.each_device_pair(cp):
            if dp.status() != match:
                A, B = dp.first(), dp.second()
                diff = ""
                if A is not None and B is not None:
                    c = A.device_class()
                    names = [p.name for p in c.parameter_definitions() if p.is_primary]
                    d = [n for n in names if abs(A.parameter(n) - B.parameter(n))
                         > 1e-9 * max(1.0, abs(A.parameter(n)), abs(B.parameter(n)))]
                    diff = f" differs in {', '.join(d)}" if d else ""
                out.append(f"circuit {cname}: device{diff}: layout {dev(A)} vs schematic {dev(B)} "
                           f"[{dp.status()}]")
        for pp in x.each_pin_pair(cp):
            if pp.status() != match:
                A, B = pp.first(), pp.second()
                out.append(f"circuit {cname}: pin layout {A.name() if A else 'none'} vs schematic "
                           f"{B.name() if B else 'none'} [{pp.status()}]")
        n = sum(1 for q in x.each_net_pair(cp) if q.status() != match)
        if n:
            out.append(f"circuit {cname}: {n} net(s) not matched")
        if cp.status() != match and not out:
            out.append(f"circuit {cname}: {cp.status()}")
    return out


def _spice(text: str) -> dict:
    """{subckt: (pins, [M (d,g,s,b,model,params)], [X (nets, subckt)])}, continuations joined."""
    lines, out, cur = [], {}, None
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        elif ln.strip() and not ln.startswith("*"):
            lines.append(ln)
    for ln in lines:
        t = ln.split()
        k = t[0].lower()
        if k == ".subckt":
            cur = out.setdefault(t[1], ([x for x in t[2:] if "=" not in x], [], []))
        elif k.startswith(".ends"):
            cur = None
        elif cur is not None and k[0] == "m":
            par = dict(x.lower().split("=", 1) for x in t[6:] if "=" in x)
            cur[1].append((t[1:5], t[5], par))
        elif cur is not None and k[0] == "x":
            nets = [x for x in t[1:] if "=" not in x]
            cur[2].append((nets[:-1], nets[-1]))
    return out


def _val(v: str) -> float:
    v = v.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    return float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v) * 1e6


def finger_counts(text: str, top: str) -> dict:
    """Fingers per (model, L, gate, {source, drain}, bulk), flattened from `top`: a device
    counts ng*m fingers (schematic) or one per M line (unsimplified extraction)."""
    ckts = _spice(text)
    counts: dict = {}

    def walk(name, netmap, path):
        pins, ms, xs = ckts[name]
        n = lambda x: netmap.get(x, f"{path}{x}")
        for (d, gt, src, b), model, par in ms:
            key = ("_".join(model.split("_")[:3]),
                   round(_val(par["l"]), 4), n(gt), frozenset((n(d), n(src))), n(b))
            fingers = int(float(par.get("ng", 1))) * int(float(par.get("m", 1)))
            counts[key] = counts.get(key, 0) + fingers
        seen: dict = {}
        # instances of one subcircuit numbered in the order of the nets they connect to
        # (schematic and extraction list them in different orders)
        xs = sorted(xs, key=lambda t: (t[1], sorted(n(x) for x in t[0])))
        for nets, sub in xs:
            if sub in ckts:
                # internal nets named by subcircuit type and occurrence (instance names and
                # order differ between schematic and extraction)
                k = seen[sub] = seen.get(sub, -1) + 1
                sp = ckts[sub][0]
                walk(sub, {p: n(x) for p, x in zip(sp, nets)}, f"{path}{sub}{k}/")
    walk(top, {}, "")
    return counts


def _base(gds: Path) -> str:
    """The kit's LVS script names its outputs (<base>.lvsdb, <base>_extracted.cir, <base>.log)
    after the layout file's name up to its first dot."""
    return Path(gds).name.split(".")[0]


def finger_check(gds: Path, cell: str, netlist: Path, run_dir: Path) -> list[str]:
    """Compare the finger count of every schematic device (ng*m) with the layout's, from the
    kit's extraction without simplification (the kit compare merges parallel fingers and
    checks total W and L only).  Returns the differences (empty = every ng matches)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in run_dir.glob("*"):
        if f.is_file():
            f.unlink()
    p = subprocess.run([_python(), str(_kit_script("lvs")), f"--layout={gds}", f"--netlist={netlist}",
                        f"--topcell={cell}", f"--run_dir={run_dir}", "--run_mode=deep",
                        "--net_only", "--no_simplify"], capture_output=True, text=True, env=env.sim_env())
    (run_dir / "run.txt").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        return [f"the unsimplified extraction run exited {p.returncode} (log {run_dir / 'run.txt'})"]
    ext = run_dir / f"{_base(gds)}_extracted.cir"
    if not ext.is_file():
        return [f"no unsimplified extraction written ({ext.name})"]
    lay_c, sch_c = _spice(ext.read_text()), _spice(netlist.read_text())
    if cell not in lay_c:
        return [f"the unsimplified extraction {ext.name} holds no circuit {cell}"]
    if cell not in sch_c:
        return [f"the schematic netlist {netlist.name} holds no .subckt {cell}"]
    lay = finger_counts(ext.read_text(), cell)
    sch = finger_counts(netlist.read_text(), cell)
    diffs = []
    for k in sorted(set(lay) | set(sch), key=str):
        if lay.get(k, 0) != sch.get(k, 0):
            model, L, gt, sd, b = k
            diffs.append(f"{model} L={L} G={gt} S/D={sorted(sd)} B={b}: schematic "
                         f"{sch.get(k, 0)} finger(s), layout {lay.get(k, 0)}")
    return diffs


# ---------------------------------------------------------------- port order
def subckt_ports(netlist: Path, cell: str) -> list[str] | None:
    """The ports of `.subckt <cell>` in the netlist, in order (None: no such line)."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*)$", text, re.M | re.I)
    return [p for p in m.group(1).split() if "=" not in p] if m else None


def mag_ports(mag: Path) -> tuple[list[str], list[int]]:
    """The port labels of a Magic view in port-number order, and the numbers (each `port N`
    line follows its label; a port drawn as several labels of one name and number counts
    once); two names on one number, one name on two, or a number missing are reported by
    port_order."""
    out, last = set(), None
    for ln in mag.read_text().splitlines():
        t = ln.split()
        if t and t[0] in ("rlabel", "flabel", "label"):
            last = t[-1]
        elif t and t[0] == "port" and last is not None:
            out.add((int(t[1]), last))
            last = None
    return [n for _, n in sorted(out)], [i for i, _ in sorted(out)]


def port_order(cell: str, netlist: Path, mag: Path, symbol: str | None = None) -> list[str]:
    """The kit compare matches a top cell's pins by name, so a netlist whose .subckt line
    lists its ports in another order than the cell's symbol would pass it while every bench
    that connects the cell by position is miswired.  Here the order is held three ways: the
    schematic netlist's .subckt line, the xschem symbol's pins (xschem/<symbol>.sym, in pin
    order) and the layout's ports (the Magic view's port numbers, which the generators set
    from the symbol).  Returns the differences (empty = one order)."""
    from .xschem import XDIR, sym_pins
    symbol = symbol or cell
    sym_file = XDIR / f"{symbol}.sym"
    if not sym_file.is_file():
        return [f"no symbol xschem/{symbol}.sym: the port order cannot be checked"]
    sym = [p for p, _, _ in sym_pins(sym_file.name)]
    sch = subckt_ports(netlist, cell)
    if sch is None:
        return [f"no .subckt {cell} line in {netlist.name}"]
    if not mag.is_file():
        return [f"no Magic view {mag.name} beside the layout: its port order cannot be read"]
    lay, nums = mag_ports(mag)
    out = []
    for what, got in (("schematic .subckt", sch), ("layout (Magic port numbers)", lay)):
        if got != sym:
            pos = [f"{i + 1}: {a} where the symbol has {b}"
                   for i, (a, b) in enumerate(zip(got, sym)) if a != b]
            extra = sorted(set(got) ^ set(sym))
            out.append(f"{what} port order differs from xschem/{symbol}.sym at position "
                       + ", ".join(pos or ["(none)"])
                       + (f"; ports not in both: {extra}" if extra else ""))
    if nums != list(range(1, len(nums) + 1)):
        out.append(f"layout port numbers {nums} are not 1..{len(nums)} once each")
    return out


def _input_problems(gds: Path, cell: str, netlist: Path) -> list[str]:
    """A missing or empty layout or netlist is named here, before any tool runs."""
    gds, netlist = Path(gds), Path(netlist)
    out = _gds_problems(gds, cell)
    if not netlist.is_file():
        out.append(f"schematic netlist {netlist} missing")
    elif netlist.stat().st_size == 0:
        out.append(f"schematic netlist {netlist} is empty (0 bytes)")
    elif subckt_ports(netlist, cell) is None:
        out.append(f"schematic netlist {netlist.name} holds no .subckt {cell}")
    return out


def _gds_problems(gds: Path, cell: str) -> list[str]:
    """A missing, empty or unreadable GDS, or one whose cell is absent or holds nothing."""
    out = []
    if not gds.is_file():
        out.append(f"layout {gds} missing")
    elif gds.stat().st_size == 0:
        out.append(f"layout {gds} is empty (0 bytes)")
    else:
        try:
            import klayout.db as kdb
            ly = kdb.Layout()
            ly.read(str(gds))
            top = ly.cell(cell)
            if top is None:
                out.append(f"layout {gds.name} holds no cell {cell}")
            elif top.bbox().empty():
                out.append(f"layout {gds.name}: cell {cell} holds no shapes")
        except Exception as e:          # noqa: BLE001 (the reader raises RuntimeError)
            out.append(f"layout {gds.name} not readable: {str(e)[:200]}")
    return out


def lvs(gds: Path, cell: str, netlist: Path, run_dir: Path | None = None,
        mag: Path | None = None, symbol: str | None = None) -> dict:
    """The LVS gate of one cell: the kit deck (deep mode; its verdict read from the log, with
    what its compare found wrong read from its database), the finger counts (finger_check)
    and the port order against the symbol and the layout (port_order; `mag` is the cell's
    Magic view, by default the .mag beside the GDS).  A missing or empty input is a named
    FAIL before any tool runs."""
    gds, netlist = Path(gds), Path(netlist)
    run_dir = run_dir or VDIR / cell / "lvs"
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in run_dir.glob("*"):
        if f.is_file():
            f.unlink()
    t0 = time.monotonic()
    res = {"cell": cell, "ok": False, "rc": None, "fingers": [], "ports": [], "details": []}
    bad_in = _input_problems(gds, cell, netlist)
    if bad_in:
        res.update(verdict="NO VERDICT (input): " + "; ".join(bad_in),
                   seconds=round(time.monotonic() - t0, 1))
        return res
    p = subprocess.run([_python(), str(_kit_script("lvs")), f"--layout={gds}", f"--netlist={netlist}",
                        f"--topcell={cell}", f"--run_dir={run_dir}", "--run_mode=deep"],
                       capture_output=True, text=True, env=env.sim_env())
    log = p.stdout + p.stderr
    for f in run_dir.glob("*.log"):
        log += f.read_text(errors="replace")
    (run_dir / "run.txt").write_text(log)
    match = "Congratulations! Netlists match" in log
    mismatch = "Netlists don't match" in log
    ok = match and not mismatch
    verdict = "match" if ok else ("MISMATCH" if mismatch else "NO VERDICT (tool failed)")
    if mismatch:
        res["details"] = lvsdb_mismatches(run_dir / f"{_base(gds)}.lvsdb")
        verdict += " [" + "; ".join(res["details"][:6]) + \
            (f"; ... {len(res['details']) - 6} more" if len(res["details"]) > 6 else "") + "]"
    fingers = finger_check(gds, cell, netlist, run_dir / "fingers")
    if fingers:
        ok = False
        verdict += "; FINGER COUNT (ng) MISMATCH: " + "; ".join(fingers)
    else:
        verdict += "; finger counts (ng) match"
    ports = port_order(cell, netlist, Path(mag) if mag else gds.with_suffix(".mag"), symbol)
    if ports:
        ok = False
        verdict += "; PORT ORDER MISMATCH: " + "; ".join(ports)
    else:
        verdict += "; port order = symbol = layout"
    res.update(ok=ok, rc=p.returncode, seconds=round(time.monotonic() - t0, 1), verdict=verdict,
               fingers=fingers, ports=ports)
    return res


def klayout_script(script: str, **params) -> str:
    """Run a committed layout/<script> in KLayout batch mode (pya); return its stdout."""
    cmd = ["klayout", "-b"]
    for k, v in params.items():
        cmd += ["-rd", f"{k}={v}"]
    cmd += ["-r", str(ROOT / "layout" / script)]
    p = subprocess.run(cmd, capture_output=True, text=True, env=env.sim_env())
    if p.returncode != 0:
        raise RuntimeError(f"klayout {script} failed: {p.stdout[-1500:]}{p.stderr[-1500:]}")
    return p.stdout


def phase_routing(gds: Path, cell: str = "ring") -> dict:
    """Measure each phase node's routing in the ring's top cell from the GDS (see
    layout/phase_routing.py): {net: {track_len, track_w, drops, vias_per_drop, gap_above,
    gap_below, phase_above, phase_below}} in um, so equality is checked, not assumed.
    phase_above/below: the neighbouring track is another phase node (not a shield)."""
    import json
    out = klayout_script("phase_routing.py", gds=gds, cell=cell)
    pr = json.loads(out.strip().splitlines()[-1])
    if not pr:      # no metal3 phase labels: the bus over the stages (metal5 tracks, via4)
        out = klayout_script("phase_routing.py", gds=gds, cell=cell, tl=67, tv=66)
        pr = json.loads(out.strip().splitlines()[-1])
    return pr


def phase_routing_matched(pr: dict) -> bool:
    """Every phase node: the same track, drops and gaps, a shield (not another phase
    node) on both sides of its track, and at least one drop joined by vias (no drop found on
    any node, e.g. the wrong via layer, would otherwise match trivially)."""
    joined = all(v["drops"] and min(v["vias_per_drop"]) > 0 for v in pr.values())
    sig = {(v["track_len"], v["track_w"], tuple(v["drops"]), tuple(v["vias_per_drop"]),
            v["gap_above"], v["gap_below"]) for v in pr.values()}
    shielded = all(v.get("phase_above") is False and v.get("phase_below") is False
                   for v in pr.values())
    return len(pr) == 8 and len(sig) == 1 and shielded and joined


def guard_check(gds: Path, cell: str = "vco_core", net: str = "vss") -> dict:
    """Guard-ring check (layout/guard_check.py): a closed p+ tap ring with contacts all along
    it and a closed metal1 ring encloses the core and is on net `net`."""
    import json
    t0 = time.monotonic()
    out = klayout_script("guard_check.py", gds=gds, cell=cell, net=net).strip().splitlines()
    res = json.loads(out[-2])
    res.update(ok=out[-1] == "GUARD OK", verdict=out[-1], seconds=round(time.monotonic() - t0, 1))
    return res


def magic_drc_count(cell: str) -> int:
    """Magic's own DRC count, written by the cell script when the layout was generated."""
    log = BUILD / "layout" / f"{cell}.magic.txt"
    m = re.search(r"MAGIC_DRC_COUNT (\d+)", log.read_text()) if log.is_file() else None
    return int(m.group(1)) if m else -1


def _stage_netlist(cell: str) -> Path:
    from .xschem import netlist
    if cell == "buf50":
        from .buf50 import buf50
        buf50().write()
    elif cell in ("div4", "tspc_div2"):
        from .div4 import write_all as write_div
        write_div()
    elif cell == "amux":
        from .amux import amux
        amux().write()
    else:
        from .cells import write_all
        write_all()
    return netlist(cell, lvs=True)


def _one(what: str, cell: str, mp: int, net: Path | None = None) -> tuple[bool, list[str]]:
    """Check one cell; (ok, the lines to print)."""
    gds = BUILD / "layout" / f"{cell}.gds"
    out = []
    if what == "guard":
        r = guard_check(gds, cell)
        out.append(f"Guard ring {cell}: {r['verdict']} ({r['seconds']} s) "
                   f"{ {k: v for k, v in r.items() if k not in ('ok', 'verdict', 'seconds')} }")
    elif what == "drc":
        r = drc(gds, cell, mp=mp)
        v = ", ".join(f"{k}:{n}" for k, n in sorted(r["violations"].items())) or "none"
        out.append(f"DRC {cell}: {'CLEAN' if r['ok'] else 'FAIL'} ({r['seconds']} s) violations: {v}"
                   + (f"; input: {r['input']}" if r.get("input") else ""))
        if not r["ok"] and not r["violations"] and not r.get("input"):
            log = Path(r["rdb"][0]).parent / "run.txt" if r["rdb"] else None
            text = log.read_text(errors="replace") if log and log.is_file() else ""
            # KLayout's own error and crash lines come first, then the deck's traceback
            err = [ln for ln in text.splitlines() if re.search(r"ERROR|Signal|signal|Segmentation", ln)]
            out.append(f"  kit DRC exited {r['rc']} without violations; its error lines:\n"
                       + "\n".join(err[:20]) + f"\n  its log ends:\n{text[-1500:]}")
        n = magic_drc_count(cell)
        out.append(f"Magic DRC {cell}: {'CLEAN' if n == 0 else 'FAIL'} ({n} error(s), drc(full) style)")
        r["ok"] = r["ok"] and n == 0
    else:
        r = lvs(gds, cell, net)
        out.append(f"LVS {cell}: {r['verdict']} ({r['seconds']} s)")
        if cell in ("trimdac", "vco_core") and not r["ok"]:
            from .alayout import unit_width
            w, off = unit_width()
            if off:
                out.append(f"  note: the DAC unit is drawn {w} um wide (CORE['wu'] is off the kit "
                           "generator's 10 nm grid); the kit compare flags that W")
        if cell == "ring":
            pr = phase_routing(gds)
            same = phase_routing_matched(pr)
            v = next(iter(pr.values())) if pr else {}
            out.append(f"Phase routing ring: {'MATCHED' if same else 'NOT MATCHED'} over {len(pr)} nodes "
                       f"(track {v.get('track_len')} um x {v.get('track_w')} um, drops {v.get('drops')} um, "
                       f"track-layer gaps {v.get('gap_below')}/{v.get('gap_above')} um)")
            if not same:
                out += [f"  {k}: {x}" for k, x in sorted(pr.items())]
            r["ok"] = r["ok"] and same
    return bool(r["ok"]), out


def main(argv=None) -> int:
    """Cells are checked env.jobs() at a time (one kit deck run each, --mp=DRC_MP); results
    print in the order given."""
    from concurrent.futures import ThreadPoolExecutor
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) < 2 or argv[0] not in ("drc", "lvs", "guard"):
        print(__doc__, file=sys.stderr)
        return 2
    what, cells = argv[0], argv[1:]
    missing = [c for c in cells if not (BUILD / "layout" / f"{c}.gds").is_file()]
    if missing:
        print(f"{missing}: GDS missing under build/layout (run `make layout` first)", file=sys.stderr)
        return 2
    # the LVS netlists are written first, one xschem at a time
    nets = {c: _stage_netlist(c) for c in cells} if what == "lvs" else {}
    n = min(env.jobs(), len(cells))
    mp = DRC_MP
    with ThreadPoolExecutor(max_workers=n) as ex:
        res = list(ex.map(lambda c: _one(what, c, mp, nets.get(c)), cells))
    bad = 0
    for ok, lines in res:
        print("\n".join(lines), flush=True)
        bad += not ok
    print(f"{what}: {len(cells) - bad} of {len(cells)} cell(s) clean")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
