"""Benches of the revision-3 ring alone (issue 14).  The deck is the committed ngspice control
deck sim/ring/tb_ring3.sp; here one run.inc is written per run (corner, netlist, tail-gate
voltage, start state, seed) and the waveforms are measured.  Bench-only ideal element: the
tail-gate voltage vbp.

    python -m ringvco.ringbench sim --dut schematic|pex [--corners ci]  -> build/results/ring3{,_pex}.csv
    python -m ringvco.ringbench mc [--runs 30] [--corners ci]            -> build/results/ring3_mc.csv
    python -m ringvco.ringbench --example                                 -> sim/ring/run_example.inc

`sim` (form short), per corner:
  sweep   vbp from VBP_MIN in 0.1 V steps up to vdd - 0.2 V, kick start, no mismatch, 10 ns
          (the last 5 ns measured: down to 0.8 GHz): frequency,
          ring current (the four tails), swing, phase order.  RING_FMAX = f at vbp = VBP_MIN
          (every tail fully on); RING_FMIN = the lowest f of a sweep point in the wanted mode
          with every phase swinging at least vdd/2.
  centre  the vbp for 2440 MHz: interpolated in the sweep, then secant steps on the op run until
          within CENTRE_TOL.  RING_IDD = the ring current at 2440 MHz (interpolated between the
          op runs); RING_PHASE_NOM = rms over the 8 spacings of (spacing - 45 deg) there.
  start   three runs at the centring vbp with mismatch seed START_SEED (a simulator keeps a
          p/n-symmetric ring on its even-mode equilibrium forever): a plain supply ramp, the
          forced even mode (every phase at vdd/3) and a forced common-mode oscillation (p_k = n_k,
          stages alternately at 0 and vdd).  RING_START = the most periods of the three; each
          must end in the wanted mode.
`mc` (form runs<N>, the extracted ring at the `sim --dut pex` centring vbp of each corner):
  seeds 1..N; the ramp run of each seed gives its 8 spacings (RING_PHASE_RMS = rms over all
  runs and spacings of spacing - 45 deg) and its start-up; the even-mode and common-mode starts
  of the same seed must reach the same mode (spacings within MODE_TOL of the ramp run's).
  RING_START = the most periods over all 3N runs.
Every failure is named in the results (FAILED: ...), never skipped.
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
from .design import PHASE_LOAD, VBP_MIN
from .measure import PHASES, SPACING, MeasureError, frequency, mean_current, phase_spacing, startup_periods
from .ngspice import SimError, read_wrdata, run_many
from .paths import BUILD, RESULTS, ROOT

DECK = ROOT / "sim" / "ring" / "tb_ring3.sp"
EXAMPLE = ROOT / "sim" / "ring" / "run_example.inc"
DUTS = {"schematic": BUILD / "netlist" / "ring3.spice", "pex": BUILD / "pex" / "ring3_rc.spice"}
OUTS = {"schematic": "ring3.csv", "pex": "ring3_pex.csv"}
F_C = 2.44e9
CENTRE_TOL = 0.005            # the op run's frequency within 0.5 % of 2440 MHz
START_SEED = 1
MODE_TOL = 1.0                # deg: a start reached the ramp run's mode (its 20 ps step reads
                              # spacings within 0.4 deg of 10 ps; another mode is tens of deg off)
# sweep runs: a 5 ns window holds the 4 cycles a spacing needs down to 0.8 GHz (3 ns read the
# tt point below 2.3 GHz as unmeasurable), after 5 ns for the kick start to settle; vbp up to
# vdd - 0.2 V (the tails are off above about vdd - 0.35 V); op and start runs: 3 ns windows
FORM = dict(dt=10e-12, t_sweep=10e-9, t_meas_sweep=5e-9, t_meas=3e-9, t_op=10e-9, t_start=10e-9,
            tramp=1e-9, vbp_step=0.1, vbp_top=0.2)
# Monte Carlo runs, by count: the ramp run (its spacings are the statistic) at 10 ps (within
# 0.05 deg and 0.1 % of 5 ps on this netlist), the even and common-mode starts (start-up and
# mode only) at 20 ps; the ring starts in under 5 periods, so 6 ns (14 periods) for all three.
# The starts ran 5 ns until 2026-12-18: with the extracted devices at pre_layout=0, the common-mode
# start of two ff seeds (8, 28) settles its spacings only after about 2.5 ns, and a 5 ns run's
# last 3 ns began inside that transient (read as 1.03 deg off the ramp run's mode and as a wrong
# phase order, though the spacings from 2.5 ns on sit within 0.5 deg of the ramp run's)
MC_FORM = dict(dt=10e-12, t_ramp=6e-9, dt_start=20e-12, t_start=6e-9, t_meas=3e-9, tramp=1e-9)
STARTS = ("ramp", "even", "cm")
COLS = ["d1", "iring"] + [f"v({p})" for p in PHASES] + [f"v(vr{i})" for i in range(1, 5)]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- run.inc
def start_ic(start: str, vdd: float) -> str:
    """The .ic line of a start state (none for the supply ramp)."""
    if start == "ramp":
        return ""
    if start == "even":
        return ".ic " + " ".join(f"v({p})={vdd / 3:.3f}" for p in PHASES)
    if start == "cm":
        return ".ic " + " ".join(f"v({x}{k})={0.0 if k % 2 else vdd:.3f}" for x in "pn" for k in range(1, 5))
    if start == "kick":
        return f".ic v(p1)=0 v(n1)={0.7 * vdd:.3f}"
    raise BenchError(f"start state {start!r}: one of ramp, even, cm, kick")


def run_inc(c: C.Corner, dut, vbp: float, start: str, seed: int, tstep: float, tstop: float,
            tramp: float = 1e-9) -> str:
    if seed < 0:
        raise BenchError(f"seed {seed}: 0 (no mismatch) or a positive seed")
    lines = [f"* run.inc of sim/ring/tb_ring3.sp (ringvco.ringbench): corner {c.name}, netlist "
             f"{Path(dut).name}, vbp {vbp:.4f} V, start {start}, seed {seed}",
             c.lib_lines(mismatch=seed > 0).rstrip(),
             f".include {dut}",
             f".param vdd={c.vdd:g} vbp={vbp:.4f} vdd0={0 if start == 'ramp' else c.vdd:g} "
             f"tramp={tramp:g} seed={seed} tstep={tstep:g} tstop={tstop:g}",
             "* divider-input load on every phase (ringvco.design.PHASE_LOAD)"]
    for k, p in enumerate(PHASES, 1):
        lines += [f"XLN{k} lo{k} {p} 0 0 sg13_lv_nmos w={PHASE_LOAD['wn']}u l={PHASE_LOAD['l']}u ng=1 m=1",
                  f"XLP{k} lo{k} {p} vddl vddl sg13_lv_pmos w={PHASE_LOAD['wp']}u l={PHASE_LOAD['l']}u ng=1 m=1"]
    ic = start_ic(start, c.vdd)
    return "\n".join(lines + ([ic] if ic else [])) + "\n"


def job(name, c, dut, vbp, start, seed, tstep, tstop):
    if not DECK.is_file():
        raise BenchError(f"{DECK} missing")
    return (DECK.read_text(), name, ("ring.txt",),
            {"run.inc": run_inc(c, dut, vbp, start, seed, tstep, tstop)})


def example() -> str:
    """run_example.inc: tt, the schematic netlist (path from a run folder build/hand), vbp 0.6 V,
    supply ramp, no mismatch, 10 ns at 10 ps."""
    c = C.load()["tt"]
    return run_inc(c, "../../build/netlist/ring3.spice", 0.6, "ramp", 0, 10e-12, 10e-9)


# ---------------------------------------------------------------- measurements
def wave(d: Path) -> dict:
    w = read_wrdata(d / "ring.txt")
    miss = [k for k in COLS if k not in w]
    if miss:
        raise BenchError(f"{d / 'ring.txt'}: columns {miss} missing")
    return w


def steady(w: dict, vdd: float, t_meas: float) -> dict:
    """Frequency, ring current, phase spacings and swing over the last t_meas of a run."""
    t = w["time"]
    b = t[-1]
    a = b - t_meas
    f = frequency(t, w["d1"], a, b)
    m = (t >= a) & (t <= b)
    swing = min(float(w[f"v({p})"][m].max() - w[f"v({p})"][m].min()) for p in PHASES)
    sp, ok = phase_spacing(t, {p: w[f"v({p})"] for p in PHASES}, a, b)
    return dict(f=f, i=mean_current(t, w["iring"], a, b), sp=sp.tolist(), order=bool(ok),
                swing=swing, full=bool(ok and swing >= vdd / 2),
                vr=[float(np.mean(w[f"v(vr{k})"][m])) for k in range(1, 5)],
                err_rms=float(np.sqrt(np.mean((sp - SPACING) ** 2))))


def start_count(w: dict, start: str, tramp: float) -> float:
    """Periods from the end of the supply ramp (ramp) or from t = 0 (forced states) until the
    ring oscillates in its final mode (measure.startup_periods)."""
    return startup_periods(w["time"], w["d1"], tramp if start == "ramp" else 0.0, tail=0.2)


def sweep_points(c: C.Corner) -> list[float]:
    n = int((c.vdd - FORM["vbp_top"] - VBP_MIN) / FORM["vbp_step"] + 1e-9) + 1
    return [round(VBP_MIN + k * FORM["vbp_step"], 3) for k in range(n)]


def interp_vbp(pts: list[tuple[float, float]], f_target=F_C) -> float:
    """vbp where f crosses f_target, linear between the two sweep points around it.  pts:
    (vbp, f) of the oscillating points; f falls as vbp rises."""
    pts = sorted(pts)
    for (v1, f1), (v2, f2) in zip(pts, pts[1:]):
        if (f1 - f_target) * (f2 - f_target) <= 0 and f1 != f2:
            return v1 + (f_target - f1) * (v2 - v1) / (f2 - f1)
    raise MeasureError(f"no sweep interval brackets {f_target / 1e9:.3f} GHz "
                       f"(f {min(p[1] for p in pts) / 1e9:.3f}-{max(p[1] for p in pts) / 1e9:.3f} GHz)")


# ---------------------------------------------------------------- sim: sweep, centre, start
def sim(dut_kind: str = "schematic", corners=("tt", "ss", "ff"), out: Path | None = None,
        dut: Path | None = None, tag: str = "", write: bool = True) -> tuple[list, dict]:
    t0 = time.monotonic()
    dut = Path(dut or DUTS[dut_kind])
    if not dut.is_file():
        raise BenchError(f"ring netlist {dut} missing (make netlist / make ring-pex)")
    source = "pex" if dut_kind == "pex" else "schematic"
    cs = C.load()
    F = FORM
    label = f"ring3{tag}_{dut_kind}"
    jobs = [job(f"{label}_{c}_sw{v:.2f}", cs[c], dut, v, "kick", 0, F["dt"], F["t_sweep"])
            for c in corners for v in sweep_points(cs[c])]
    dirs, errs = run_many(jobs, label=f"{label} sweep", fail_fast=False)
    det, rows = {}, []
    for c in corners:
        d = det[c] = {"sweep": []}
        for v in sweep_points(cs[c]):
            name = f"{label}_{c}_sw{v:.2f}"
            if name not in dirs:
                raise SimError(f"{c} vbp {v}: {errs.get(name)}")
            try:
                s = steady(wave(dirs[name]), cs[c].vdd, F["t_meas_sweep"])
            except MeasureError as e:
                s = dict(stopped=str(e))
            d["sweep"].append(dict(vbp=v, **s))
        osc = [p for p in d["sweep"] if p.get("full")]
        first = d["sweep"][0]
        rows.append(("RING_FMAX", c, source, f"{first['f'] / 1e9:.5g}" if first.get("full")
                     else f"FAILED: no full-swing wanted-mode oscillation at vbp {VBP_MIN} V "
                          f"({first.get('stopped', 'order or swing')})"))
        rows.append(("RING_FMIN", c, source, f"{min(p['f'] for p in osc) / 1e9:.5g}" if osc
                     else "FAILED: no sweep point oscillates in the wanted mode"))
        try:
            d["vbp_c"] = interp_vbp([(p["vbp"], p["f"]) for p in osc])
        except MeasureError as e:
            d["centre_error"] = str(e)
    # centring op runs: secant steps until within CENTRE_TOL (at most 3 runs per corner)
    todo = [c for c in corners if "vbp_c" in det[c]]
    for c in todo:
        det[c]["op"] = []
    for it in range(3):
        jobs = [job(f"{label}_{c}_op{it}", cs[c], dut, det[c]["vbp_c"], "kick", 0, F["dt"], F["t_op"])
                for c in todo]
        if not jobs:
            break
        dirs, errs = run_many(jobs, label=f"{label} centre {it}", fail_fast=False)
        nxt = []
        for c in todo:
            name = f"{label}_{c}_op{it}"
            if name not in dirs:
                raise SimError(f"{c} centring run: {errs.get(name)}")
            v = det[c]["vbp_c"]
            try:
                s = steady(wave(dirs[name]), cs[c].vdd, F["t_meas"])
            except MeasureError as e:
                det[c]["centre_error"] = f"op run at vbp {v:.4f} V: {e}"
                continue
            det[c]["op"].append(dict(vbp=v, **s))
            if abs(s["f"] / F_C - 1) <= CENTRE_TOL:
                continue
            pts = [(p["vbp"], p["f"]) for p in det[c]["op"]] + \
                  [(p["vbp"], p["f"]) for p in det[c]["sweep"] if p.get("full")]
            try:
                # secant through the op run and its nearest point on the other side of 2.44 GHz
                other = min((q for q in pts if (q[1] - F_C) * (s["f"] - F_C) < 0),
                            key=lambda q: abs(q[0] - v))
                det[c]["vbp_c"] = v + (F_C - s["f"]) * (other[0] - v) / (other[1] - s["f"])
                nxt.append(c)
            except ValueError:
                det[c]["centre_error"] = f"no point on the other side of 2.44 GHz from vbp {v:.4f} V"
        todo = nxt
    for c in corners:
        d = det[c]
        op = d.get("op", [])
        if not op or abs(op[-1]["f"] / F_C - 1) > CENTRE_TOL:
            why = d.get("centre_error", f"op run at {op[-1]['f'] / 1e9:.4f} GHz after 3 steps" if op else "no op run")
            rows += [("RING_IDD", c, source, f"FAILED: not centred on 2.44 GHz: {why}"),
                     ("RING_PHASE_NOM", c, source, f"FAILED: not centred on 2.44 GHz: {why}")]
            d["centred"] = False
            continue
        d["centred"] = True
        last = op[-1]
        pts = sorted([(p["f"], p["i"]) for p in op] + [(p["f"], p["i"]) for p in d["sweep"] if p.get("full")])
        d["i_c"] = float(np.interp(F_C, [p[0] for p in pts], [p[1] for p in pts]))
        rows.append(("RING_IDD", c, source, f"{d['i_c'] * 1e3:.5g}"))
        rows.append(("RING_PHASE_NOM", c, source, f"{last['err_rms']:.5g}" if last["order"]
                     else f"FAILED: phase order wrong at 2.44 GHz: {np.round(last['sp'], 1).tolist()}"))
    # start-up from the three states at the centring vbp, fixed seed
    jobs = [job(f"{label}_{c}_st{s}", cs[c], dut, det[c]["op"][-1]["vbp"], s, START_SEED, F["dt"], F["t_start"])
            for c in corners if det[c].get("centred") for s in STARTS]
    dirs, errs = run_many(jobs, label=f"{label} start", fail_fast=False) if jobs else ({}, {})
    for c in corners:
        if not det[c].get("centred"):
            rows.append(("RING_START", c, source, "FAILED: not centred on 2.44 GHz"))
            continue
        per, bad = {}, []
        for s in STARTS:
            name = f"{label}_{c}_st{s}"
            try:
                if name not in dirs:
                    raise MeasureError(errs.get(name, "simulation failed"))
                w = wave(dirs[name])
                st = steady(w, cs[c].vdd, F["t_meas"])
                if not st["order"]:
                    raise MeasureError(f"ends in a wrong mode: spacings {np.round(st['sp'], 1).tolist()}")
                per[s] = start_count(w, s, F["tramp"])
            except MeasureError as e:
                bad.append(f"{s}: {e}")
        det[c]["start"] = per
        rows.append(("RING_START", c, source, f"{max(per.values()):.4g}" if not bad
                     else "FAILED: " + "; ".join(bad)[:200]))
    if write:
        R.write(out or RESULTS / OUTS[dut_kind], rows, "short")
        (BUILD / f"ring3{tag}_detail_{dut_kind}.json").write_text(json.dumps(det, indent=1))
    for r in rows:
        print(f"  {r[0]:<15} {r[1]:>3} {r[2]:<9} {r[3]}", file=sys.stderr)
    print(f"ring3 benches ({dut_kind}, {','.join(corners)}): {len(rows)} rows; "
          f"{time.monotonic() - t0:.0f} s", file=sys.stderr)
    return rows, det


# ---------------------------------------------------------------- Monte Carlo
def mc(runs: int = 30, corners=("tt", "ss", "ff"), seed0: int = 1, dut: Path | None = None,
       detail: Path | None = None, tag: str = "", write: bool = True) -> tuple[list, dict]:
    t0 = time.monotonic()
    dut = Path(dut or DUTS["pex"])
    detail = Path(detail or BUILD / "ring3_detail_pex.json")
    if not dut.is_file():
        raise BenchError(f"extracted ring {dut} missing (make ring-pex)")
    if not detail.is_file():
        raise BenchError(f"{detail} missing: run `make ring-pex` first (the centring vbp per corner)")
    det = json.loads(detail.read_text())
    cs = C.load()
    M = MC_FORM
    label = f"ring3mc{tag}"
    jobs, vbp = [], {}
    for c in corners:
        if not det.get(c, {}).get("centred"):
            raise BenchError(f"corner {c}: the extracted ring has no centring vbp in {detail.name}")
        vbp[c] = det[c]["op"][-1]["vbp"]
        for s in range(seed0, seed0 + runs):
            for st in STARTS:
                tstep, tstop = (M["dt"], M["t_ramp"]) if st == "ramp" else (M["dt_start"], M["t_start"])
                jobs.append(job(f"{label}_{c}_{s}_{st}", cs[c], dut, vbp[c], st, s, tstep, tstop))
    dirs, errs = run_many(jobs, label=label, fail_fast=False)
    rows, res = [], {}
    for c in corners:
        per, fails, starts = [], [], []
        for s in range(seed0, seed0 + runs):
            try:
                got = {}
                for st in STARTS:
                    name = f"{label}_{c}_{s}_{st}"
                    if name not in dirs:
                        raise MeasureError(f"{st}: {errs.get(name, 'simulation failed')}")
                    w = wave(dirs[name])
                    try:
                        sd = steady(w, cs[c].vdd, M["t_meas"])
                        if not sd["order"]:
                            raise MeasureError(f"wrong mode, spacings {np.round(sd['sp'], 1).tolist()}")
                        got[st] = dict(sd, start=start_count(w, st, M["tramp"]))
                    except MeasureError as e:
                        raise MeasureError(f"{st}: {e}") from None
                ref = np.array(got["ramp"]["sp"])
                for st in ("even", "cm"):
                    dev = float(np.max(np.abs(np.array(got[st]["sp"]) - ref)))
                    if dev > MODE_TOL:
                        raise MeasureError(f"{st} start ends {dev:.2f} deg from the ramp run's mode")
                per.append(dict(seed=s, f=got["ramp"]["f"], i=got["ramp"]["i"], spacing=got["ramp"]["sp"],
                                start={st: got[st]["start"] for st in STARTS}))
                starts += [got[st]["start"] for st in STARTS]
            except MeasureError as e:
                fails.append(f"seed {s}: {e}")
        if fails:
            msg = f"FAILED: {len(fails)} of {runs} seeds: " + "; ".join(fails)[:220]
            rows += [("RING_PHASE_RMS", c, "pex", msg), ("RING_START", c, "pex", msg)]
            res[c] = dict(failures=fails, runs=per)
            print(f"ERROR ring3 mc {c}: {msg}", file=sys.stderr)
            continue
        err = np.array([r["spacing"] for r in per]) - SPACING
        stat = dict(vbp=vbp[c], rms=float(np.sqrt(np.mean(err ** 2))), worst=float(np.max(np.abs(err))),
                    p99=float(np.percentile(np.abs(err), 99)), start_max=float(max(starts)),
                    f_mean=float(np.mean([r["f"] for r in per])), f_sd=float(np.std([r["f"] for r in per])),
                    i_mean=float(np.mean([r["i"] for r in per])), runs=per)
        res[c] = stat
        rows += [("RING_PHASE_RMS", c, "pex", f"{stat['rms']:.5g}"),
                 ("RING_START", c, "pex", f"{stat['start_max']:.4g}")]
        print(f"ring3 mc {c}: {runs} seeds x 3 starts, spacing error rms {stat['rms']:.3f} deg, worst "
              f"{stat['worst']:.3f}, p99 {stat['p99']:.3f}; start <= {stat['start_max']:.1f} periods; "
              f"f {stat['f_mean'] / 1e9:.4f} GHz sd {stat['f_sd'] / 1e6:.1f} MHz", file=sys.stderr)
    if write:
        R.write(RESULTS / "ring3_mc.csv", rows, f"runs{runs}")
        (BUILD / f"ring3mc{tag}_detail.json").write_text(json.dumps(res, indent=1))
    print(f"ring3 mc wall time {time.monotonic() - t0:.0f} s", file=sys.stderr)
    return rows, res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("what", nargs="?", choices=("sim", "mc"))
    ap.add_argument("--dut", default="schematic", choices=tuple(DUTS))
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--runs", type=int, default=None, help="Monte Carlo seeds (default: the gate's, "
                    "ringvco.check.RING_MC_RUNS at --level)")
    ap.add_argument("--level", default="check", choices=("ci", "check"))
    ap.add_argument("--example", action="store_true", help="write sim/ring/run_example.inc")
    a = ap.parse_args(argv)
    if a.example:
        EXAMPLE.write_text(example())
        print(f"wrote {EXAMPLE}")
        return 0
    if a.what is None:
        ap.error("sim or mc (or --example)")
    corners = tuple(C.names(a.corners))
    try:
        if a.what == "sim":
            sim(a.dut, corners)
        else:
            from .check import RING_MC_RUNS
            mc(a.runs or RING_MC_RUNS[a.level], corners)
    except (BenchError, SimError) as e:
        print(f"ERROR ringbench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
