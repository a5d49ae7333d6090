"""Divide-by-4 bench (issue 6): ratio over 2.0-3.0 GHz, maximum toggle frequency, current.

    python -m ringvco.divbench [--corners ci|full|tt,ss] [--dut FILE] [--out CSV] [--source pex]

Device under test: the xschem netlist of `div4` (build/netlist/div4.spice).
Ring-like drive (bench only): an ideal trapezoid 0..VR, 50 % duty, each edge (0-100 %) a
quarter period (100 ps at 2.44 GHz, about 60 ps 10-90 %), straight into the divider input `ph`:
the ring's swing (a phase swings between ground and the ring rail VR, not VDD) and its
slow, period-proportional edges (a 4-stage ring spends about half its time in transition).
A first version drove `ph` through a kit inverter on an ideal VR rail: its weak pull-up gave
a 25 % duty triangle that the ring does not have (the ring's p/n are sized for symmetry).
VR per corner is the ring rail at 2.44 GHz (docs/core_design.md: 0.7-0.95 V; slower devices
need the higher rail): RAIL below.  The divider runs from its own VDD (the corner's supply);
its current is -i(VDD) averaged over whole output periods.  Output load 10 fF (bench cap).

Per corner: one transient per input frequency; 'ratio' = input rising edges counted between the first and last
output rising edge of the window, per output period (after 8 input periods of settling); a frequency passes
when that is exactly 4, the output period is 4 input periods within 1 % AND the output swings rail to rail (>= 80 % VDD).
DIV_RATIO = the worst ratio over 2.0..3.0 GHz (0.25 GHz steps); DIV_FMAX = the highest input
frequency of the 2.0..6.0 GHz sweep (0.125 GHz steps to 4 GHz, then 0.5 GHz) below which every point passes; DIV_IDD at 2.44 GHz.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from . import corners as C
from . import results as R
from .ngspice import CONTROL_HEAD, read_wrdata, run_many
from .paths import BUILD, RESULTS

RAIL = {"tt": 0.83, "ss": 0.89, "ff": 0.77, "sf": 0.83, "fs": 0.83}   # ring phase high level, V
F_RATIO = [2.0, 2.25, 2.5, 2.75, 3.0]
F_SWEEP = ([round(2.0 + 0.125 * i, 3) for i in range(17)]      # 2.0 .. 4.0 GHz, fine
           + [4.5, 5.0, 5.5, 6.0])                            # .. 6.0 GHz, coarse
F_IDD = 2.44
EDGE = 0.30                # 0-100 % edge time / period (trapezoid, 50 % duty)
N_SETTLE, N_MEAS = 8, 48                                       # input periods


def deck(c: C.Corner, dut: Path, f_ghz: float, vr: float | None = None) -> str:
    vr = RAIL[c.name] if vr is None else vr
    T = 1e-9 / f_ghz
    tstop = (N_SETTLE + N_MEAS) * T
    tr = EDGE * T
    return (f"* div4 bench, corner {c.name}, input {f_ghz} GHz, ring rail {vr} V\n"
            f"{c.lib_lines()}.include {dut}\n"
            f"VDD vdd 0 {c.vdd}\n"
            f"VSRC ph 0 pulse(0 {vr} 0 {tr:.5g} {tr:.5g} {T/2-tr:.5g} {T:.5g})\n"
            f"XDUT ph out vdd 0 div4\nCOUT out 0 10f\n"
            f".control\n{CONTROL_HEAD}tran {T/100:.4g} {tstop:.5g}\n"
            f"let idd = -i(vdd)\nlinearize\nwrdata div.txt v(ph) v(out) idd\n.endc\n.end\n")


def _rising(t, v, th):
    i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def measure(d: Path, f_ghz: float, vdd: float, vr: float) -> dict:
    w = read_wrdata(d / "div.txt")
    t, ph, out, idd = w["time"], w["v(ph)"], w["v(out)"], w["idd"]
    T = 1e-9 / f_ghz
    t0 = N_SETTLE * T
    m = t >= t0
    ein, eout = _rising(t[m], ph[m], vr / 2), _rising(t[m], out[m], vdd / 2)
    swing = float(out[m].max() - out[m].min())
    ratio = len(ein) / len(eout) if len(eout) else float("inf")
    # supply current over whole output periods (first to last output rising edge)
    if len(eout) >= 2:
        k = (t >= eout[0]) & (t <= eout[-1])
        i_avg = float(np.trapezoid(idd[k], t[k]) / (eout[-1] - eout[0]))
        fout = (len(eout) - 1) / (eout[-1] - eout[0])
    else:
        i_avg, fout = float("nan"), 0.0
    # the same current over whole input periods (defined also when the output stops)
    if len(ein) >= 2:
        k = (t >= ein[0]) & (t <= ein[-1])
        i_in = float(np.trapezoid(idd[k], t[k]) / (ein[-1] - ein[0]))
    else:
        i_in = float("nan")
    ratio_f = f_ghz * 1e9 / fout if fout else float("inf")
    # counted ratio: input rising edges per output period over whole output periods
    n_win = int(np.sum((ein >= eout[0]) & (ein < eout[-1]))) if len(eout) >= 2 else 0
    ratio_c = n_win / (len(eout) - 1) if len(eout) >= 2 else float("inf")
    ok = ratio_c == 4 and abs(ratio_f - 4) < 0.04 and swing >= 0.8 * vdd and len(eout) >= 4
    # input edge at the divider: 10-90 % rise time of ph
    return dict(f=f_ghz, n_in=len(ein), n_out=len(eout), ratio=ratio_c, ratio_f=ratio_f, swing=swing,
                idd=i_avg, idd_in=i_in, ok=bool(ok), ph_min=float(ph[m].min()), ph_max=float(ph[m].max()))


def idd_value(pt: dict) -> str:
    """DIV_IDD cell of the results table: the current (mA) only when the divider divides
    by 4 at that frequency; a divider counting wrong (or not at all) has no valid current."""
    idd = pt.get("idd", float("nan"))
    if not pt.get("ok"):
        return f"FAILED: no divide-by-4 at {F_IDD:g} GHz (ratio {pt.get('ratio', float('nan')):.3g})"
    if not np.isfinite(idd):
        return f"FAILED: current not measured at {F_IDD:g} GHz"
    return f"{idd*1e3:.5g}"


def jobs_for(corner_names, dut, freqs, tag=""):
    cs = C.load()
    jobs, meta = [], {}
    for cn in corner_names:
        for f in freqs:
            name = f"div{tag}_{cn}_{f:g}"
            jobs.append((deck(cs[cn], dut, f), name, ("div.txt",)))
            meta[name] = (cn, f)
    return jobs, meta


FORM = "short"     # the bench's one form (ringvco.results)


def run(corner_sel="ci", dut: Path | None = None, out: Path = RESULTS / "div4.csv",
        freqs=None, tag="", n=None, source="schematic"):
    dut = dut or BUILD / "netlist" / "div4.spice"
    names = C.names(corner_sel)
    cs = C.load()
    freqs = sorted(set(freqs or (F_SWEEP + F_RATIO + [F_IDD])))
    t0 = time.monotonic()
    jobs, meta = jobs_for(names, dut, freqs, tag)
    dirs = run_many(jobs, label="div4", n=n)
    res = {cn: {} for cn in names}
    for name, d in dirs.items():
        cn, f = meta[name]
        res[cn][f] = measure(d, f, cs[cn].vdd, RAIL[cn])
    rows, detail = [], {}
    for cn in names:
        r = res[cn]
        rr = [r[f]["ratio"] for f in F_RATIO if f in r]
        worst = max(rr, key=lambda x: abs(x - 4)) if rr else float("nan")
        sweep = [f for f in sorted(r) if f >= 2.0]
        fmax = None
        for f in sweep:
            if not r[f]["ok"]:
                break
            fmax = f
        bad = [f for f in F_RATIO if f in r and not r[f]["ok"]]
        fin = [x for x in rr if np.isfinite(x)]
        rows.append(("DIV_RATIO", cn, source,
                     f"FAILED: no/partial output at {bad} GHz" if bad and len(fin) < len(rr)
                     else f"{worst:.5g}"))
        rows.append(("DIV_FMAX", cn, source,
                     f"{fmax:.4g}" if fmax is not None else "FAILED: fails at 2.0 GHz"))
        if F_IDD in r:
            rows.append(("DIV_IDD", cn, source, idd_value(r[F_IDD])))
        detail[cn] = dict(temp=cs[cn].temp_c, vdd=cs[cn].vdd, vr=RAIL[cn], fmax=fmax,
                          points={str(f): v for f, v in r.items()})
    R.write(out, rows, FORM)
    (out.parent / (out.stem + "_detail.json")).write_text(json.dumps(detail, indent=1))
    for cn in names:
        dd = detail[cn]
        print(f"{cn}: T={dd['temp']:g} C VDD={dd['vdd']} VR={dd['vr']}  fmax={dd['fmax']} GHz", file=sys.stderr)
        for f, v in sorted(dd["points"].items(), key=lambda kv: float(kv[0])):
            print(f"   {float(f):5.2f} GHz ratio {v['ratio']:.4f} swing {v['swing']:.2f} "
                  f"idd {v['idd']*1e6:7.1f} uA ph {v['ph_min']:.2f}..{v['ph_max']:.2f} "
                  f"{'ok' if v['ok'] else 'FAIL'}", file=sys.stderr)
    print(f"div4 bench: {len(jobs)} runs, {time.monotonic()-t0:.0f} s; wrote {out}", file=sys.stderr)
    return rows, detail


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--dut", type=Path)
    ap.add_argument("--out", type=Path, default=RESULTS / "div4.csv")
    ap.add_argument("--source", default="schematic", help="source column of the rows (pex for an extracted netlist)")
    a = ap.parse_args(argv)
    run(a.corners, a.dut, a.out, tag="" if a.source == "schematic" else f"_{a.source}", source=a.source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
