"""Monte Carlo mismatch of the core: phase spacing, frequency, current, even-mode start.

    python -m ringvco.mc [--runs 30] [--corners tt,ss] [--seed0 1]

Each run is one ngspice process (parallel over `nproc`) on the kit's `mos_<corner>_mismatch`
(and res/cap mismatch) sections with `setseed <seed>; reset`: every device gets its own
draw of dW, dL, delvto and mobility.  The run starts from the forced even mode (all eight
phases held equal through the operating point), at the nominal centring code and Vtune of
that corner (build/bench_detail.json), so every seed also checks that mismatch cannot hold
the ring in the even mode.  After t_settle the 8 spacings are measured over t_meas.

Statistic (row CORE_PHASE_RMS): the rms over all runs and all 8 spacings of
(spacing - 45 deg).  Also reported: the worst run's largest |error|, the 99th percentile of
|error|, frequency and current spread.  Same seed -> same numbers (tested).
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
from .benches import _common  # includes the bench wire load (design.BENCH_WIRE)
from .measure import PHASES, SPACING, MeasureError, frequency, mean_current, phase_spacing, startup_periods
from .ngspice import CONTROL_HEAD, read_wrdata, run_many
from .paths import BUILD, DOCS, RESULTS

T_SETTLE, T_MEAS, DT = 25e-9, 5e-9, 5e-12


def deck(c: C.Corner, dut: Path, code: int, vt: float, seed: int) -> str:
    s = _common(c, dut, code, f"VDD vdd 0 {c.vdd}", f"VT vtune 0 {vt:.4f}", mismatch=True)
    s += ".ic " + " ".join(f"v({p})={c.vdd/3:.3f}" for p in PHASES) + "\n"
    sv = " ".join(f"v({p})" for p in PHASES)
    return s + (f".control\n{CONTROL_HEAD}setseed {seed}\nreset\n"
                f"tran {DT} {T_SETTLE + T_MEAS:.4g}\nlet d1 = v(p1)-v(n1)\nlet idd = -i(vdd)\n"
                f"linearize\nwrdata mc.txt d1 idd {sv}\n.endc\n.end\n")


def measure(d: Path) -> dict:
    w = read_wrdata(d / "mc.txt")
    t = w["time"]
    a, b = T_SETTLE, T_SETTLE + T_MEAS
    sp, ok = phase_spacing(t, {p: w[f"v({p})"] for p in PHASES}, a, b)
    if not ok:
        raise MeasureError(f"phase order wrong: {np.round(sp, 1).tolist()}")
    return dict(f=frequency(t, w["d1"], a, b), i=mean_current(t, w["idd"], a, b),
                spacing=sp.tolist(), start=startup_periods(t, w["d1"], 0.0, tail=0.15))


def form(runs: int) -> str:
    """The results form of a Monte Carlo run set: its run count (runs30, runs500)."""
    return f"runs{runs}"


def run(runs=30, corners=("tt", "ss"), seed0=1, dut: Path | None = None, tag="mc",
        detail=BUILD / "bench_detail.json", write=True):
    t0 = time.monotonic()
    if dut is None:
        from .cells import build_netlist
        dut = build_netlist()
    if not detail.is_file():
        raise SystemExit("ERROR: no build/bench_detail.json: run `make sim` first")
    det = json.loads(detail.read_text())
    allc = C.load()
    jobs = []
    for c in corners:
        if c not in det:
            raise SystemExit(f"ERROR: corner {c} has no nominal bench result (centring code)")
        for s in range(seed0, seed0 + runs):
            jobs.append((deck(allc[c], dut, det[c]["centre"], det[c]["vt_c"], s),
                         f"{tag}_{c}_{s}", ("mc.txt",)))
    dirs, errs = run_many(jobs, label=tag, fail_fast=False)
    res, rows = {}, []
    for c in corners:
        per, fails = [], []
        for s in range(seed0, seed0 + runs):
            name = f"{tag}_{c}_{s}"
            try:
                if name not in dirs:
                    raise MeasureError(errs.get(name, "simulation failed"))
                per.append(dict(seed=s, **measure(dirs[name])))
            except MeasureError as e:
                fails.append(f"seed {s}: {e}")
        if fails:
            msg = f"FAILED: {len(fails)} of {runs} runs: " + "; ".join(fails)[:200]
            print(f"ERROR mc {c}: {msg}", file=sys.stderr)
            rows.append(("CORE_PHASE_RMS", c, "mc", msg))
            res[c] = dict(failures=fails)
            continue
        err = np.array([r["spacing"] for r in per]) - SPACING
        stat = dict(rms=float(np.sqrt(np.mean(err ** 2))), worst=float(np.max(np.abs(err))),
                    p99=float(np.percentile(np.abs(err), 99)),
                    f_mean=float(np.mean([r["f"] for r in per])),
                    f_sd=float(np.std([r["f"] for r in per])),
                    i_mean=float(np.mean([r["i"] for r in per])),
                    start_max=float(np.max([r["start"] for r in per])), runs=per)
        res[c] = stat
        rows.append(("CORE_PHASE_RMS", c, "mc", f"{stat['rms']:.5g}"))
        print(f"mc {c}: {runs} runs, spacing error rms {stat['rms']:.3f} deg, worst {stat['worst']:.3f},"
              f" p99 {stat['p99']:.3f}; f {stat['f_mean']/1e9:.4f} GHz sd {stat['f_sd']/1e6:.1f} MHz;"
              f" I {stat['i_mean']*1e3:.3f} mA; even-mode start <= {stat['start_max']:.1f} periods",
              file=sys.stderr)
    if write:
        R.write(RESULTS / "mc.csv", rows, form(runs))
        (BUILD / f"{tag}_detail.json").write_text(json.dumps(res, indent=1))
    print(f"mc wall time {time.monotonic()-t0:.0f} s", file=sys.stderr)
    return rows, res


def row_corners(rid="CORE_PHASE_RMS") -> tuple[str, ...]:
    """The corners the table names for the Monte Carlo row (one place: spec/spec.csv)."""
    from . import spec as S
    _, rows = S.read(S.SPEC_CSV)
    return tuple(next(r for r in rows if r["id"] == rid)["corners"].split(","))


def histogram(res: dict, out=DOCS / "core_mc_phase.png",
              what="all 8 spacings of every run", bins=40):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for c, st in res.items():
        if "runs" in st:
            e = (np.array([r["spacing"] for r in st["runs"]]) - SPACING).ravel()
            ax.hist(e, bins=bins, alpha=0.6, label=f"{c}: rms {st['rms']:.2f} deg, {len(st['runs'])} runs")
    ax.set_xlabel(f"phase spacing - 45 deg [deg] ({what})")
    ax.set_ylabel("count")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--runs", type=int, default=None,
                    help="run count (default: the gate's count at --level, ringvco.check.MC_RUNS)")
    ap.add_argument("--level", default="check", choices=("ci", "check"))
    ap.add_argument("--corners", default=None,
                    help="comma list (default: the corners of the CORE_PHASE_RMS row in spec/spec.csv)")
    ap.add_argument("--seed0", type=int, default=1)
    ap.add_argument("--plot", action="store_true")
    ap.add_argument("--cwire", type=float, default=None,
                    help="bench-only wire C per phase node in fF (default design.BENCH_WIRE)")
    a = ap.parse_args(argv)
    if a.cwire is not None:
        from .benches import set_wire
        set_wire(a.cwire * 1e-15)
    from .check import MC_RUNS
    runs = a.runs or MC_RUNS[a.level]
    rows, res = run(runs, tuple(a.corners.split(",")) if a.corners else row_corners(), a.seed0)
    if a.plot:
        histogram(res)
    return 0


if __name__ == "__main__":
    sys.exit(main())
