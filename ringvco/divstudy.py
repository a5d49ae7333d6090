"""Divide-by-4 front-end study (docs/div4.md, "Fourth step"): candidate front ends taking the two
complementary ring phases p1/n1, with the compact layout's wiring as bench-only grounded
capacitors, before anything is laid out.  Nothing here is part of the signed-off schematic
(ringvco.div4 / design.DIV are unchanged); the figures in docs/div4.md come from these runs.

    python -m ringvco.divstudy dc          # PHASE_LOAD device currents at the phase levels, per corner
    python -m ringvco.divstudy fronts      # front ends with the full compact-layout wiring
    python -m ringvco.divstudy wiring      # the helper front end against a wiring scale factor
    python -m ringvco.divstudy ffclock     # the flip-flops alone from an ideal 0..VDD clock, full wiring
    python -m ringvco.divstudy power       # supply current split at 2.44 GHz, tt/ff (full wiring / none)
    python -m ringvco.divstudy swing       # node swings of the front ends (tt 2.44, ss 3.0 GHz)
    python -m ringvco.divstudy c2mos       # x/y clocking a C2MOS divide-by-2 directly (no clock chain)
    python -m ringvco.divstudy ffcaps      # node capacitance of the tspc_div2 layout cell alone (Magic, C only)
    python -m ringvco.divstudy rows        # the DIV rows (divbench's full sweep) of the helper front end at 0.15x / 0.25x wiring

Candidate netlists are written here (not by xschem): every device is a kit sg13_lv_nmos/pmos
at L = 0.13 um.  Drive: ideal trapezoids 0..VR on inp (p1) and inn (n1 = p1 delayed by half a
period), the divbench edge (0.30 of the period) and VR per corner; the pass rule and
measurement are divbench.measure's (ratio exactly 4, output swing >= 80 % VDD).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import corners as C
from . import divbench as DB
from .design import DIV, PHASE_LOAD
from .ngspice import CONTROL_HEAD, read_wrdata, run, run_many
from .paths import BUILD

OUT = BUILD / "divstudy"
PL = (PHASE_LOAD["wn"], PHASE_LOAD["wp"])      # each phase's load, L 0.13 (design.PHASE_LOAD)
FF1 = {n: DIV[n] for n in ("wp1", "wp2", "wn1", "wp3", "wn2", "wn3", "wp4", "wn4", "wn5")}  # x1 = design.DIV
# compact-layout wiring per node (fF; docs/div4.md "Post-layout", compact column, rounded),
# front-end nodes of a short adjacent-inverter link as the compact layout's `so`/`in` suggest
WIRE = dict(x=3, y=3, s1=3, s2=3, clk=10, q1=10, clk2=9, q2=9)
FF_WIRE = dict(x=5, y=4.5, a=1.5, b=1.4, c=2)
POINTS = [("ss", 3.0), ("ss", 3.25), ("tt", 3.0), ("ff", 3.0), ("tt", 2.44), ("ff", 2.44)]


def _m(name, d, g, s, b, typ, w):
    return f"X{name} {d} {g} {s} {b} sg13_lv_{typ}mos w={w:.3g}u l={DIV['l']:g}u ng=1 m=1\n"


def _inv(name, o, i, wn, wp, vdd="vdd"):
    return _m("N" + name, o, i, "vss", "vss", "n", wn) + _m("P" + name, o, i, vdd, vdd, "p", wp)


def _ff(name, k, ws):
    w = {n: v * k for n, v in FF1.items()}
    s = (f".subckt {name} clk qb vdd vss\n"
         + _m("MP1", "a", "qb", "vdd", "vdd", "p", w["wp1"]) + _m("MP2", "x", "clk", "a", "vdd", "p", w["wp2"])
         + _m("MN1", "x", "qb", "vss", "vss", "n", w["wn1"]) + _m("MP3", "y", "clk", "vdd", "vdd", "p", w["wp3"])
         + _m("MN2", "y", "x", "b", "vss", "n", w["wn2"]) + _m("MN3", "b", "clk", "vss", "vss", "n", w["wn3"])
         + _m("MP4", "qb", "y", "vdd", "vdd", "p", w["wp4"]) + _m("MN4", "qb", "clk", "c", "vss", "n", w["wn4"])
         + _m("MN5", "c", "y", "vss", "vss", "n", w["wn5"]))
    if ws:
        s += "".join(f"CW{n} {n} vss {c * ws:g}f\n" for n, c in FF_WIRE.items())
    return s + ".ends\n"


def netlist(p: dict) -> str:
    """Candidate divider `div4x inp inn out vdd vss` (+ per-block supplies when p['split']).
    p: helper (W of the cross-coupled NMOS pair on x/y, 0 = none), chain [(wn, wp), ...] from x
    to clk, k (flip-flop width scale), mid (wn, wp), ws (wiring scale), ideal (clk = inp)."""
    ws, k = p.get("ws", 1.0), p.get("k", 1.0)
    split = p.get("split", False)
    vfe, vck, vff1, vmo, vff2 = (("vfe", "vck", "vff1", "vmo", "vff2") if split else ("vdd",) * 5)
    s = _ff("ffa", k, ws)
    ports = "inp inn out vdd vss" + (" vfe vck vff1 vmo vff2" if split else "")
    s += f".subckt div4x {ports}\n"
    nodes = ["clk"]
    if p.get("ideal"):
        s += "RIN inp clk 1\n"
    else:
        if p.get("dcvs"):
            s += (_m("NBUFP", "x", "inp", "vss", "vss", "n", PL[0]) + _m("PBUFP", "x", "inp", "sx", vfe, "p", PL[1])
                  + _m("PXX", "sx", "y", vfe, vfe, "p", p["dcvs"])
                  + _m("NBUFN", "y", "inn", "vss", "vss", "n", PL[0]) + _m("PBUFN", "y", "inn", "sy", vfe, "p", PL[1])
                  + _m("PXY", "sy", "x", vfe, vfe, "p", p["dcvs"]))
        else:
            s += _inv("BUFP", "x", "inp", *PL, vfe) + _inv("BUFN", "y", "inn", *PL, vfe)
        if p.get("helper"):
            s += (_m("HX", "x", "y", "vss", "vss", "n", p["helper"])
                  + _m("HY", "y", "x", "vss", "vss", "n", p["helper"]))
        ch = p["chain"]
        nodes = ["x"] + [f"s{i + 1}" for i in range(len(ch) - 1)] + ["clk"]
        for i, (wn, wp) in enumerate(ch):
            s += _inv(f"C{i}", nodes[i + 1], nodes[i], wn, wp, vfe if i == 0 else vck)
    s += f"xff1 clk q1 {vff1} vss ffa\n"
    s += _inv("MID", "clk2", "q1", *p.get("mid", (1.0, 2.0)), vmo)
    s += f"xff2 clk2 q2 {vff2} vss ffa\n"
    s += _inv("OUT", "out", "q2", 0.5, 1.0, vmo)
    if ws:
        wn = [n for n in WIRE if n in nodes or n in ("q1", "clk2", "q2") or (n == "y" and not p.get("ideal"))]
        s += "".join(f"CW{n} {n} vss {WIRE[n] * ws:g}f\n" for n in wn)
    return s + ".ends\n"


def netlist_c2mos(p: dict) -> str:
    """x/y (PHASE_LOAD inverters on p1/n1, helper pair) clock a C2MOS master-slave divide-by-2
    directly (no clock chain): clocked inverter qb -> m (transparent while x is high), clocked
    inverter m -> q (while y is high), inverter q -> qb; then the inter-stage inverter, one
    TSPC flip-flop (width scale k) and the output inverter."""
    ws = p.get("ws", 1.0)
    wn, wp = p["lw"]
    s = _ff("ffa", p.get("k", 1.0), ws) + ".subckt div4x inp inn out vdd vss\n"
    s += _inv("BUFP", "x", "inp", *PL) + _inv("BUFN", "y", "inn", *PL)
    if p.get("helper"):
        s += _m("HX", "x", "y", "vss", "vss", "n", p["helper"]) + _m("HY", "y", "x", "vss", "vss", "n", p["helper"])
    s += (_m("P1A", "p1s", "qb", "vdd", "vdd", "p", wp) + _m("P1B", "m", "y", "p1s", "vdd", "p", wp)
          + _m("N1B", "m", "x", "n1s", "vss", "n", wn) + _m("N1A", "n1s", "qb", "vss", "vss", "n", wn)
          + _m("P2A", "p2s", "m", "vdd", "vdd", "p", wp) + _m("P2B", "q", "x", "p2s", "vdd", "p", wp)
          + _m("N2B", "q", "y", "n2s", "vss", "n", wn) + _m("N2A", "n2s", "m", "vss", "vss", "n", wn))
    s += _inv("QI", "qb", "q", 0.5, 1.0) + _inv("MID", "clk2", "q", *p.get("mid", (0.5, 1.0)))
    s += "xff2 clk2 q2 vdd vss ffa\n" + _inv("OUT", "out", "q2", 0.5, 1.0)
    if ws:
        w = dict(x=3, y=3, m=3, q=5, qb=3, clk2=9, q2=9, p1s=0.5, n1s=0.5, p2s=0.5, n2s=0.5)
        s += "".join(f"CW{n} {n} vss {c * ws:g}f\n" for n, c in w.items())
    return s + ".ends\n"


def deck(c: C.Corner, dut: Path, f: float, p: dict) -> str:
    vr = c.vdd if p.get("ideal") else DB.RAIL[c.name]
    T = 1e-9 / f
    tr = p.get("edge", DB.EDGE) * T
    split = p.get("split", False)
    sup = "".join(f"V{n} {n} 0 {c.vdd}\n" for n in ("vfe", "vck", "vff1", "vmo", "vff2")) if split else ""
    extra = " vfe vck vff1 vmo vff2" if split else ""
    names = ("vfe", "vck", "vff1", "vmo", "vff2")
    lets = "".join(f"let i_{n} = -i(v{n})\n" for n in names) if split else ""
    cur = " ".join(f"i_{n}" for n in names) if split else ""
    cur += "".join(f" v(xdut.{n})" for n in p.get("save", ()))
    return (f"* divstudy {c.name} {f} GHz\n{c.lib_lines()}.include {dut}\nVDD vdd 0 {c.vdd}\n{sup}"
            f"VSRC ph 0 pulse(0 {vr} 0 {tr:.5g} {tr:.5g} {T/2-tr:.5g} {T:.5g})\n"
            f"VSRCB phb 0 pulse(0 {vr} {T/2:.5g} {tr:.5g} {tr:.5g} {T/2-tr:.5g} {T:.5g})\n"
            f"XDUT ph phb out vdd 0{extra} div4x\nCOUT out 0 10f\n"
            f".control\n{CONTROL_HEAD}tran {T/100:.4g} {(DB.N_SETTLE + DB.N_MEAS) * T:.5g}\n"
            f"let idd = -i(vdd)\n{lets}linearize\nwrdata div.txt v(ph) v(out) idd {cur}\n.endc\n.end\n")


def sweep(cands: dict, points=POINTS, tag="st", n=3) -> dict:
    cs = C.load()
    OUT.mkdir(parents=True, exist_ok=True)
    jobs, meta = [], {}
    for i, (name, p) in enumerate(cands.items()):
        dut = OUT / f"{tag}_{i}.spice"
        dut.write_text(netlist_c2mos(p) if "lw" in p else netlist(p))
        for cn, f in points:
            job = f"divstudy_{tag}_{i}_{cn}_{f:g}"
            jobs.append((deck(cs[cn], dut, f, p), job, ("div.txt",)))
            meta[job] = (name, cn, f, p)
    dirs = run_many(jobs, label=f"divstudy {tag}", n=n)
    res = {}
    for job, d in dirs.items():
        name, cn, f, p = meta[job]
        vr = cs[cn].vdd if p.get("ideal") else DB.RAIL[cn]
        r = DB.measure(d, f, cs[cn].vdd, vr)
        if p.get("split"):
            w = read_wrdata(d / "div.txt")
            t = w["time"]
            m = t >= DB.N_SETTLE * 1e-9 / f
            span = t[m][-1] - t[m][0]
            keys = [k for k in w if k.startswith("i_")]
            r["split"] = {k[2:]: float(np.trapezoid(w[k][m], t[m]) / span) for k in keys}
        res[(name, cn, f)] = r
    print(f"| candidate | " + " | ".join(f"{cn} {f:g} GHz" for cn, f in points) + " |")
    print("|---|" + "---|" * len(points))
    for name in cands:
        cells = []
        for cn, f in points:
            r = res[(name, cn, f)]
            cur = "" if "split" in r else f", {r['idd'] * 1e6:.0f} uA"
            cells.append(f"ok{cur}" if r["ok"] else
                         f"FAIL ({'no output' if not np.isfinite(r['ratio']) else 'ratio %.3g' % r['ratio']})")
        print(f"| {name} | " + " | ".join(cells) + " |")
    return res


HELPER = dict(helper=0.2, chain=[(0.4, 0.8), (1.2, 2.4)], k=2, mid=(1.0, 2.0))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["dc", "fronts", "wiring", "ffclock", "power", "swing", "c2mos", "ffcaps", "rows"])
    ap.add_argument("-n", type=int, default=3, help="parallel ngspice runs (at most 3 on a shared machine)")
    a = ap.parse_args(argv)
    if a.what == "dc":
        cs = C.load()
        print("| corner | VDD | VR | NMOS 0.5 um, Vgs = VR | NMOS 0.5 um, Vgs = VDD | PMOS 1.0 um, Vgs = VR - VDD | PMOS 1.0 um, Vgs = -VDD |")
        print("|---|---|---|---|---|---|---|")
        for cn in ("tt", "ss", "ff"):
            c = cs[cn]
            v, vr = c.vdd, DB.RAIL[cn]
            d = run(f"* PHASE_LOAD device currents, |Vds| = VDD/2\n{c.lib_lines()}VDD vdd 0 {v}\nVR r 0 {vr}\n"
                    f"V1 d1 0 {v/2}\nXN1 d1 r 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
                    f"V4 d4 0 {v/2}\nXN4 d4 vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
                    f"V2 d2 0 {v/2}\nXP2 d2 r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n"
                    f"V3 d3 0 {v/2}\nXP3 d3 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n"
                    f".control\n{CONTROL_HEAD}op\nprint i(V1) i(V4) i(V2) i(V3)\n.endc\n.end\n", f"divstudy_dc_{cn}")
            vals = [abs(float(l.split("=")[1])) for l in (d / "ngspice.log").read_text().splitlines()
                    if re.match(r"i\(v[1-4]\)", l.strip().lower())]
            if len(vals) != 4:
                raise RuntimeError(f"dc {cn}: could not read the four currents")
            print(f"| {cn} | {v} | {vr} | " + " | ".join(f"{x * 1e6:.3g} uA" for x in vals) + " |")
    elif a.what == "fronts":
        sweep({"PL on p1 only, chain 0.3/0.6-0.6/1.2-1.5/3.0": dict(HELPER, helper=0, chain=[(0.3, 0.6), (0.6, 1.2), (1.5, 3.0)]),
               "PL on p1/n1 + helper 0.2, chain 0.4/0.8-1.2/2.4": HELPER,
               "PL on p1/n1 + helper 0.2, chain 0.3/0.6-0.6/1.2-1.5/3.0": dict(HELPER, chain=[(0.3, 0.6), (0.6, 1.2), (1.5, 3.0)]),
               "PL on p1/n1 + helper 0.3, chain 0.5/1.0-1.5/3.0": dict(HELPER, helper=0.3, chain=[(0.5, 1.0), (1.5, 3.0)]),
               "PL on p1/n1, PMOS sources through a cross-coupled PMOS 1.0, chain 0.4/0.8-1.2/2.4": dict(HELPER, helper=0, dcvs=1.0)},
              tag="fronts", n=a.n)
    elif a.what == "wiring":
        c = {}
        for k, mid in ((2, (1.0, 2.0)), (1, (0.5, 1.0))):
            for ws in (0.0, 0.15, 0.25, 0.5, 1.0):
                c[f"flip-flops x{k}, wiring x{ws:g}"] = dict(HELPER, k=k, mid=mid, ws=ws)
        sweep(c, tag="wiring", n=a.n)
    elif a.what == "ffclock":
        c = {f"flip-flops x{k}, MID {mid[0]:g}/{mid[1]:g}": dict(ideal=1, k=k, mid=mid, edge=0.12)
             for k, mid in ((1, (0.5, 1.0)), (2, (0.5, 1.0)), (2, (1.0, 2.0)), (3, (1.0, 2.0)))}
        sweep(c, points=[("ss", 3.0), ("ss", 3.5), ("tt", 4.0), ("ff", 4.0)], tag="ffclock", n=a.n)
    elif a.what == "c2mos":
        sweep({"C2MOS 0.5/1.0, helper 0.2, no wiring": dict(lw=(0.5, 1.0), helper=0.2, ws=0.0),
               "C2MOS 0.5/1.0, helper 0.2, wiring x0.25, TSPC 1x": dict(lw=(0.5, 1.0), helper=0.2, ws=0.25),
               "C2MOS 0.5/1.0, helper 0.2, wiring x0.25, TSPC 2x, MID 1.0/2.0": dict(lw=(0.5, 1.0), helper=0.2, k=2, mid=(1.0, 2.0), ws=0.25),
               "C2MOS 0.5/1.0, helper 0.2, wiring x0.5": dict(lw=(0.5, 1.0), helper=0.2, k=2, mid=(1.0, 2.0), ws=0.5),
               "C2MOS 0.5/1.0, helper 0.2, full wiring": dict(lw=(0.5, 1.0), helper=0.2, k=2, mid=(1.0, 2.0)),
               "C2MOS 0.7/1.4, helper 0.25, full wiring": dict(lw=(0.7, 1.4), helper=0.25, k=2, mid=(1.0, 2.0)),
               "C2MOS 0.3/0.6, no helper, full wiring": dict(lw=(0.3, 0.6), helper=0.0)},
              tag="c2mos", n=a.n)
    elif a.what == "ffcaps":
        import subprocess
        from . import env, pex
        from .layout import magic_cmd
        if not (pex.LAYOUT / "tspc_div2.mag").is_file():
            from .playout import build_tspc_div2
            build_tspc_div2()
        OUT.mkdir(parents=True, exist_ok=True)
        tcl = OUT / "tspc_div2_c.tcl"
        tcl.write_text(pex.SCRIPT_C.format(layout=pex.LAYOUT.resolve(), cell="tspc_div2"))
        r = subprocess.run(magic_cmd(tcl), cwd=OUT,
                           capture_output=True, text=True, env=env.sim_env())
        raw = OUT / "tspc_div2_c_raw.spice"
        if r.returncode != 0 or not raw.is_file():
            raise RuntimeError(f"magic extraction of tspc_div2 failed (rc={r.returncode})")
        caps = pex.node_caps(raw.read_text(), ["clk", "qb", "x", "y", "a", "b", "c"])
        if not all(caps.values()):
            raise RuntimeError(f"{raw}: no capacitance on {[k for k, v in caps.items() if not v]} (node names lost?)")
        print("tspc_div2 alone, C only [fF]: " + ", ".join(f"{k} {v * 1e15:.2f}" for k, v in caps.items()))
    elif a.what == "rows":
        freqs = sorted(set(DB.F_SWEEP + DB.F_RATIO + [DB.F_IDD]))
        c = {f"helper front end, 2x flip-flops, wiring x{ws:g}": dict(HELPER, ws=ws) for ws in (0.15, 0.25)}
        pts = [(cn, f) for cn in ("tt", "ss", "ff") for f in freqs]
        import contextlib, io
        with contextlib.redirect_stdout(io.StringIO()):
            res = sweep(c, points=pts, tag="rows", n=a.n)
        print("| candidate | corner | DIV_RATIO 2.0-3.0 GHz (worst) | DIV_FMAX | DIV_IDD at 2.44 GHz |")
        print("|---|---|---|---|---|")
        for name in c:
            for cn in ("tt", "ss", "ff"):
                fmax = None
                for f in freqs:
                    if not res[(name, cn, f)]["ok"]:
                        break
                    fmax = f
                rr = [res[(name, cn, f)]["ratio"] for f in DB.F_RATIO]
                worst = max(rr, key=lambda x: abs(x - 4))
                print(f"| {name} | {cn} | {worst:.4g} | {'fails at 2.0 GHz' if fmax is None else f'{fmax:g} GHz'} | "
                      f"{DB.idd_value(res[(name, cn, DB.F_IDD)])} mA |")
    elif a.what == "swing":
        c = {"PL on p1 only, chain 0.3/0.6-0.6/1.2-1.5/3.0": dict(HELPER, helper=0, chain=[(0.3, 0.6), (0.6, 1.2), (1.5, 3.0)]),
             "helper front end": HELPER}
        cs = C.load()
        for i, (name, p) in enumerate(c.items()):
            p = dict(p, save=("x", "y", "s1", "clk", "q1"))
            dut = OUT / f"swing_{i}.spice"
            OUT.mkdir(parents=True, exist_ok=True)
            dut.write_text(netlist(p))
            for cn, f in (("tt", 2.44), ("ss", 3.0)):
                d = run(deck(cs[cn], dut, f, p), f"divstudy_swing_{i}_{cn}_{f:g}", ("div.txt",))
                w = read_wrdata(d / "div.txt")
                t = w["time"]
                T = 1e-9 / f
                m = t >= DB.N_SETTLE * T
                xs = w["v(xdut.x)"][m]
                below = float(np.mean(xs < 0.5 * cs[cn].vdd)) * T * 1e12
                sw = ", ".join(f"{n} {w[f'v(xdut.{n})'][m].min():.2f}..{w[f'v(xdut.{n})'][m].max():.2f} V"
                               for n in p["save"])
                print(f"{name}, {cn} {f:g} GHz: {sw}; x below VDD/2 for {below:.0f} ps per input period")
    else:
        c = {"helper front end, full wiring": dict(HELPER, split=True),
             "helper front end, no wiring": dict(HELPER, split=True, ws=0.0)}
        res = sweep(c, points=[("tt", 2.44), ("ff", 2.44)], tag="power", n=a.n)
        for (name, cn, f), r in res.items():
            sp = ", ".join(f"{k} {v * 1e6:.0f} uA" for k, v in r["split"].items())
            tot = sum(r["split"].values())
            print(f"{name}, {cn} {f:g} GHz ({'divides by 4' if r['ok'] else 'FAILS'}): "
                  f"total {tot * 1e6:.0f} uA (measured window): {sp}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
