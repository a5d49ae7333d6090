"""Core oscillator benches (ngspice), measurements and results rows.

    python -m ringvco.benches [--corners ci|full|tt,ss] [--form short|full] [--dut FILE]

The device under test is the xschem netlist of `vco_core` (built from xschem/vco_core.sch
and its hierarchy), connected by port NAME, so extra test ports stay as named nodes.
Every phase drives the same representative load: the input of an inverter
(nmos 0.5/0.13, pmos 1.0/0.13, the size of the divider/mux input) on a separate supply,
so the core current excludes the loads.

Benches per corner (one ngspice process per job, `nproc` in parallel):
  tune_<c>_<code>  VDD at DC (bias from the operating point); ring start, then a Vtune
                   staircase (short: 0.3/0.6/0.9 V, full: 0.3..0.9 V in 0.1 V); frequency and
                   current in the last t_meas of each step (settling checked)
  op_<c>           centring code, Vtune for 2440 MHz (interpolated): all 8 phases (spacing,
                   order), core current, then VDD -50 mV / +50 mV steps (pushing)
  ramp_<c>         start-up from a plain VDD ramp (no kick), centring code, Vtune 0.6 V
  even_<c>         start-up from the forced even-mode state: every p and n held at the same
                   voltage by .ic through the operating point, then released
Results go to build/results/schematic.csv (ringvco.results: id,corner,source,form,value); a failed measurement
is written as 'FAILED: <reason>' so the checker fails it by name.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import corners as C
from . import results as R
from .design import BENCH_WIRE, PHASE_LOAD
from .brief import BENCH_ROWS
from .measure import PHASES, SPACING, MeasureError, frequency, mean_current, phase_spacing, startup_periods
from .model import F_C, F_HI, F_LO, band_metrics
from .ngspice import CONTROL_HEAD, SimError, read_wrdata, run_many
from .paths import BUILD, RESULTS

# Settling (revision 2, measured 2026-12-16 with 4 ns frequency windows): after a Vtune or
# VDD step the replica bias loop (ring-source gate vbp, ~3 pF) recovers with tau ~ 5 ns at tt
# and ~ 8 ns at ss; with the sources near triode (ss) the ring rail's own response slows it.
# A Vtune step is within 0.1-0.2 % after 20 ns.  A VDD step first moves f 2-3x the wrong way
# round (the ring rail follows VDD through the sources before the bias loop corrects it), and
# is within 0.1 % only after ~40 ns: the static pushing |df/dVDD| therefore needs t_push;
# measured after 15 ns it read 1.44 GHz/V at ss for a static 0.56.  Both benches check that
# the frequency has stopped moving (measure_tune: warning; the operating point: a failed row).
#
# Forms (by count, never by a clock):
#   short  every trim code, 3 Vtune points (make check)
#   full   every trim code, 7 Vtune points (make sim-full)
#   ci     CI: a locating run of every code (Vtune 0.6 V, LOCATE below: 15 ns at a 20 ps step,
#          about 1/17 of a tuning run), then the short form's staircase on the WINDOW codes
#          around the code nearest 2440 MHz; tuning at the step `dt` (tests/test_bench_forms.py
#          holds the step's effect on f below 1 %).  CORE_BAND, CORE_FINE and CORE_KVCO_RATIO
#          involve only the codes whose band touches 2400-2480 MHz, within two of the centring
#          code (a band is about 2.5 code steps wide), so they use the same codes as the short
#          form (2026-12-17, tt/ss/ff: the same band counts, fine range within 0.5 %);
#          CORE_OVERLAP is the worst adjacent pair of the window, not of all 16 codes.
FORMS = {
    "short": dict(vt=[0.3, 0.6, 0.9], t_first=25e-9, t_step=20e-9, t_meas=5e-9, dt=5e-12,
                  t_op=25e-9, t_push=50e-9, t_start=50e-9),
    "full": dict(vt=[0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9], t_first=30e-9, t_step=20e-9,
                 t_meas=6e-9, dt=5e-12, t_op=30e-9, t_push=60e-9, t_start=80e-9),
    "ci": dict(vt=[0.3, 0.6, 0.9], t_first=25e-9, t_step=20e-9, t_meas=5e-9, dt=10e-12,
               t_op=25e-9, t_push=50e-9, t_start=50e-9, window=5),
}
CODES = 16
LOCATE = dict(vt=0.6, t=15e-9, t_meas=5e-9, dt=20e-12)   # the ci form's locating runs
SETTLE_TUNE = 0.003     # relative change between the halves of a tuning window (warning)
SETTLE_PUSH = 0.001     # relative change between the last two t_meas windows of a VDD step


LOAD = (f"XLN{{i}} lo{{i}} {{n}} 0 0 sg13_lv_nmos w={PHASE_LOAD['wn']}u l={PHASE_LOAD['l']}u ng=1 m=1\n"
        f"XLP{{i}} lo{{i}} {{n}} vddl vddl sg13_lv_pmos w={PHASE_LOAD['wp']}u l={PHASE_LOAD['l']}u ng=1 m=1\n")


# bench-only wire load per phase node (design.BENCH_WIRE; set_wire / --cwire override it)
WIRE = dict(BENCH_WIRE)


def set_wire(c_wire: float | None = None, k_couple: float | None = None):
    """Set the bench wire load: c_wire in F (total per node incl. coupling), k_couple share."""
    if c_wire is not None:
        WIRE["c_wire"] = float(c_wire)
    if k_couple is not None:
        WIRE["k_couple"] = float(k_couple)


def wire_lines() -> str:
    """Ideal capacitors modelling the phase wiring: (1-k) c to vss from every phase node,
    k c between p_i and n_i.  Empty when c_wire is 0."""
    c, k = WIRE["c_wire"], WIRE["k_couple"]
    if c <= 0:
        return ""
    s = f"* bench-only phase wire load: {c*1e15:.3g} fF per node, {k*100:.0f} % of it p_i-n_i coupling\n"
    for i in range(1, 5):
        if k < 1:
            s += f"CWP{i} p{i} 0 {(1-k)*c:.4g}\nCWN{i} n{i} 0 {(1-k)*c:.4g}\n"
        if k > 0:
            s += f"CWC{i} p{i} n{i} {k*c:.4g}\n"
    return s


def ports_of(dut: Path, name="vco_core"):
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", dut.read_text(), re.M | re.I)
    if not m:
        raise SimError(f"{dut}: no .subckt {name}")
    return m.group(1).split()


def _bits(code, vdd):
    return "".join(f"VB{b} b{b} 0 {vdd if (code >> b) & 1 else 0}\n" for b in range(4))


KICK = ".ic v(p1)=0 v(n1)={v:.3f}\n"   # bench-only start for tuning/op runs (not start-up benches)
START_SEED = 1                          # mismatch seed of the start-up benches


def _common(c: C.Corner, dut: Path, code: int, vdd_src: str, vt_src: str,
            mismatch: bool = False) -> str:
    ports = ["0" if p == "vss" else p for p in ports_of(dut)]
    loads = "".join(LOAD.format(i=i, n=n) for i, n in enumerate(PHASES))
    return (f"* ring VCO bench, corner {c.name}, code {code}\n{c.lib_lines(mismatch)}"
            f".include {dut}\n{vdd_src}\nVDDL vddl 0 {c.vdd}\n{vt_src}\n{_bits(code, c.vdd)}"
            f"XDUT {' '.join(ports)} vco_core\n{loads}{wire_lines()}")


def vt_points(form):
    return FORMS[form]["vt"]


def deck_tune(c, dut, code, form):
    """One transient per (corner, code): the DC operating point sets the bias exactly, the
    ring starts (t_first), then Vtune steps through the form's points, t_step each.  The
    frequency and current are measured in the last t_meas of each step."""
    F = FORMS[form]
    vts = F["vt"]
    pts, t = [f"0 {vts[0]}"], F["t_first"]
    for j in range(1, len(vts)):
        pts += [f"{t:.4g} {vts[j-1]}", f"{t+0.1e-9:.4g} {vts[j]}"]
        t += F["t_step"]
    s = _common(c, dut, code, f"VDD vdd 0 {c.vdd}", f"VT vtune 0 pwl({' '.join(pts)})")
    s += KICK.format(v=0.7 * c.vdd)
    return s + (f".control\n{CONTROL_HEAD}tran {F['dt']} {t:.4g}\n"
                f"let d1 = v(p1)-v(n1)\nlet idd = -i(vdd)\nlinearize\n"
                f"wrdata tune.txt d1 idd\n.endc\n.end\n")


def deck_locate(c, dut, code):
    """The ci form's locating run: Vtune held at LOCATE['vt'], from the DC operating point and a
    kick, frequency in the last LOCATE['t_meas'] (coarse step: only to find the code nearest
    2440 MHz, never a reported figure)."""
    L = LOCATE
    s = _common(c, dut, code, f"VDD vdd 0 {c.vdd}", f"VT vtune 0 {L['vt']}") + KICK.format(v=0.7 * c.vdd)
    return s + (f".control\n{CONTROL_HEAD}tran {L['dt']} {L['t']:.4g}\n"
                f"let d1 = v(p1)-v(n1)\nlinearize\nwrdata loc.txt d1\n.endc\n.end\n")


def window(f_loc: dict, n: int) -> list[int]:
    """The n consecutive codes around the code whose located frequency is nearest 2440 MHz
    (shifted to stay within 0..15).  f_loc: {code: Hz or None (did not oscillate)}."""
    ok = {k: v for k, v in f_loc.items() if v is not None}
    if not ok:
        raise MeasureError("no trim code oscillates in the locating runs")
    centre = min(ok, key=lambda k: abs(ok[k] - F_C))
    lo = min(max(centre - n // 2, 0), CODES - n)
    return list(range(lo, lo + n))


def codes_of(corners, dut, form, tag) -> dict[str, list[int]]:
    """{corner: codes to tune}: every code, or (ci form) the window the locating runs find."""
    n = FORMS[form].get("window")
    if not n:
        return {c.name: list(range(CODES)) for c in corners}
    jobs = [(deck_locate(c, dut, k), f"loc{tag}_{c.name}_{k}", ("loc.txt",))
            for c in corners for k in range(CODES)]
    dirs, errs = run_many(jobs, label="locate", fail_fast=False)
    out = {}
    for c in corners:
        f_loc = {}
        for k in range(CODES):
            name = f"loc{tag}_{c.name}_{k}"
            try:
                if name not in dirs:
                    raise MeasureError(errs.get(name, "simulation failed"))
                w = read_wrdata(dirs[name] / "loc.txt")
                f_loc[k] = frequency(w["time"], w["d1"], LOCATE["t"] - LOCATE["t_meas"], LOCATE["t"])
            except (MeasureError, SimError) as e:
                print(f"locate {c.name} code {k}: {e}", file=sys.stderr)
                f_loc[k] = None
        try:
            out[c.name] = window(f_loc, n)
        except MeasureError as e:
            out[c.name] = e
        print(f"locate {c.name}: " + " ".join(f"{k}:{v/1e9:.3f}" if v else f"{k}:-" for k, v in f_loc.items())
              + f" GHz -> codes {out[c.name]}", file=sys.stderr)
    return out


def _windows(form):
    F = FORMS[form]
    ends = [F["t_first"] + j * F["t_step"] for j in range(len(F["vt"]))]
    return [(e - F["t_meas"], e) for e in ends]


def deck_op(c, dut, code, vt, form):
    """Operating point at the corner supply (phases, current), then VDD - 50 mV and VDD +
    50 mV, t_push each, for the static pushing."""
    F = FORMS[form]
    t1, tp = F["t_op"], F["t_push"]
    vdd = (f"VDD vdd 0 pwl(0 {c.vdd} {t1:.4g} {c.vdd} {t1+0.1e-9:.4g} {c.vdd-0.05} "
           f"{t1+tp:.4g} {c.vdd-0.05} {t1+tp+0.1e-9:.4g} {c.vdd+0.05})")
    s = _common(c, dut, code, vdd, f"VT vtune 0 {vt:.4f}") + KICK.format(v=0.7 * c.vdd)
    sv = " ".join(f"v({p})" for p in PHASES)
    return s + (f".control\n{CONTROL_HEAD}tran {F['dt']} {t1+2*tp:.4g}\n"
                f"let d1 = v(p1)-v(n1)\nlet idd = -i(vdd)\nlinearize\n"
                f"wrdata op.txt d1 idd {sv}\n.endc\n.end\n")


def measure_op(w, form):
    """f, I and phase spacing at the corner supply, and the static pushing from the ends of
    the two VDD steps.  When a step's frequency is still moving, push is None and push_error
    says why (the pushing row then fails by name; the other rows stand)."""
    F = FORMS[form]
    t, t1, tp, tm = w["time"], F["t_op"], F["t_push"], F["t_meas"]
    sp, ok = phase_spacing(t, {p: w[f"v({p})"] for p in PHASES}, t1 - tm, t1)
    f_end, err = [], None
    for end in (t1 + tp, t1 + 2 * tp):
        a = frequency(t, w["d1"], end - tm, end)
        b = frequency(t, w["d1"], end - 2 * tm, end - tm)
        if abs(a / b - 1) > SETTLE_PUSH:
            err = (f"frequency still moving at the end of a VDD step ({(a / b - 1) * 100:+.2f} % "
                   f"in {tm * 1e9:g} ns, limit {SETTLE_PUSH * 100:g} %)")
        f_end.append(a)
    return dict(spacing=sp.tolist(), order_ok=ok, f_op=frequency(t, w["d1"], t1 - tm, t1),
                i_op=mean_current(t, w["idd"], t1 - tm, t1),
                push=None if err else (f_end[1] - f_end[0]) / 0.1 / 1e9, push_error=err)


def deck_start(c, dut, code, mode, form):
    F = FORMS[form]
    # The nominal netlist is exactly p/n symmetric, and a simulator then stays on the
    # even-mode equilibrium forever; silicon always has mismatch.  The start-up benches
    # therefore use the kit's mismatch models with a fixed seed (the minimum physical
    # asymmetry) and no kick; Monte Carlo repeats them over seeds.
    if mode == "ramp":
        s = _common(c, dut, code, f"VDD vdd 0 pwl(0 0 1n {c.vdd})", "VT vtune 0 0.6", True)
    else:  # even mode: every phase held at the same voltage through the operating point
        s = _common(c, dut, code, f"VDD vdd 0 {c.vdd}", "VT vtune 0 0.6", True)
        s += ".ic " + " ".join(f"v({p})={c.vdd/3:.3f}" for p in PHASES) + "\n"
    tran = f"setseed {START_SEED}\nreset\ntran {F['dt']} {F['t_start']:.4g}"
    return s + (f".control\n{CONTROL_HEAD}{tran}\nlet d1 = v(p1)-v(n1)\nlinearize\n"
                f"wrdata start.txt d1\n.endc\n.end\n")


def measure_tune(d: Path, form):
    w = read_wrdata(d / "tune.txt")
    t, x, i = w["time"], w["d1"], w["idd"]
    f, cur, settle = [], [], []
    for a, b in _windows(form):
        f.append(frequency(t, x, a, b))
        mid = (a + b) / 2
        try:    # settling: the two halves of the window agree (needs a period in each half)
            settle.append(abs(frequency(t, x, mid, b, 1) / frequency(t, x, a, mid, 1) - 1))
        except MeasureError:
            # below ~0.8 GHz (the extracted ring) a 2.5 ns half window can hold less than a
            # period: the settling is then not checked, which the warning says
            settle.append(float("nan"))
        cur.append(mean_current(t, i, a, b))
    fin = [v for v in settle if v == v]
    worst = max(fin) if fin else float("nan")
    if len(fin) < len(settle) and not worst > SETTLE_TUNE:
        worst = float("nan")             # some step unchecked and none seen unsettled
    return np.array(f), np.array(cur), worst


# Rows whose conditions are "at 2.44 GHz" (spec/spec.csv): without a trim code whose band
# holds 2440 MHz the op bench runs at the nearest code and Vtune 0.6 V, and what it measures
# there (a lower current at a lower frequency, say) is not the row's quantity.
AT_F_C = ("CORE_IDD", "CORE_PUSH", "CORE_PHASE_NOM")


def off_centre(rows: list, corner: str, source: str, tu: dict) -> list:
    """Turn the AT_F_C rows of `corner` into named FAILs when no code holds 2440 MHz; the
    figure measured at the fallback point stays in the message for diagnosis."""
    if tu["centred"]:         # written by run(); a tuning result without it is an error, not a pass
        return rows
    fc = tu["f"][tu["centre"]]     # f per code (None for a code the form did not tune)
    why = (f"FAILED: no trim code holds 2440 MHz (nearest, code {tu['centre']}: "
           f"{min(fc)/1e9:.3f}-{max(fc)/1e9:.3f} GHz); at that code, Vtune {tu['vt_c']:g} V it reads ")
    return [(rid, cn, src, why + str(v)) if (cn == corner and src == source and rid in AT_F_C
                                             and not str(v).startswith("FAILED")) else (rid, cn, src, v)
            for rid, cn, src, v in rows]


def run(corner_sel="ci", form="short", dut: Path | None = None, out=RESULTS / "schematic.csv",
        source="schematic", tag="", detail: Path | None = None):
    """detail: where the per-corner tuning curves and centring points go (default
    build/bench_detail<tag>.json, which mc, pn, mux and mix benches read as the centring point
    of the short form; `make sim-full` writes build/bench_detail_full.json instead)."""
    t0 = time.monotonic()
    if dut is None:
        from .cells import build_netlist
        dut = build_netlist()
    allc = C.load()
    cns = C.names(corner_sel)
    rows, detail = [], {}
    # 1. tuning curves (every code, or the ci form's window around 2440 MHz)
    codes = codes_of([allc[c] for c in cns], dut, form, tag)
    jobs = [(deck_tune(allc[c], dut, k, form), f"tune{tag}_{c}_{k}", ("tune.txt",))
            for c in cns if isinstance(codes[c], list) for k in codes[c]]
    dirs, errs = run_many(jobs, label="tune", fail_fast=False)
    tune = {}
    for c in cns:
        fs, cs, problems = [], [], []
        if not isinstance(codes[c], list):
            problems.append(f"locating runs: {codes[c]}")
        for k in codes[c] if not problems else []:
            name = f"tune{tag}_{c}_{k}"
            try:
                if name not in dirs:
                    raise MeasureError(errs.get(name, "simulation failed"))
                f, cur, st = measure_tune(dirs[name], form)
                fs.append(f); cs.append(cur)
                if st > SETTLE_TUNE:
                    print(f"WARNING {name}: frequency not settled within a step ({st*100:.1f} %)",
                          file=sys.stderr)
                elif st != st:
                    print(f"WARNING {name}: settling not checked (under a period per half window)",
                          file=sys.stderr)
            except MeasureError as e:
                problems.append(f"code {k}: {e}")
        if problems:
            msg = "FAILED: " + "; ".join(problems)[:200]
            print(f"ERROR tuning {c}: {msg}", file=sys.stderr)
            for rid in BENCH_ROWS:
                rows.append((rid, c, source, msg))
            continue
        f, cur = np.array(fs), np.array(cs)
        vts = FORMS[form]["vt"]
        cover, overlap, fine, ratio, ic = band_metrics(np.array(vts), f)
        centre = codes[c][ic]
        fc = f[ic]
        centred = bool(fc[0] <= F_C <= fc[-1])
        if not centred:
            vt_c = 0.6
            print(f"WARNING {c}: code {centre} does not contain 2440 MHz; op at Vtune 0.6 V; "
                  f"{', '.join(AT_F_C)} FAIL (not measurable at 2440 MHz)", file=sys.stderr)
        else:
            # quadratic through the centring code's points (the curve is convex), root in range
            co = np.polyfit(vts, fc - F_C, 2)
            r = [x.real for x in np.roots(co) if abs(x.imag) < 1e-12 and vts[0] <= x.real <= vts[-1]]
            vt_c = float(r[0]) if r else float(np.interp(F_C, fc, vts))
        per_code = [None] * CODES
        per_i = [None] * CODES
        for j, k in enumerate(codes[c]):
            per_code[k], per_i[k] = f[j].tolist(), cur[j].tolist()
        tune[c] = dict(f=per_code, i=per_i, codes=codes[c], centre=centre, vt_c=vt_c,
                       centred=centred, form=form)
        rows += [("CORE_BAND", c, source, cover), ("CORE_OVERLAP", c, source, f"{overlap:.4g}"),
                 ("CORE_FINE", c, source, f"{fine:.4g}"), ("CORE_KVCO_RATIO", c, source, f"{ratio:.4g}")]
    # 2. operating point (phases, current, pushing) and start-up, at the centring code
    jobs = []
    for c, tu in tune.items():
        jobs += [(deck_op(allc[c], dut, tu["centre"], tu["vt_c"], form), f"op{tag}_{c}", ("op.txt",)),
                 (deck_start(allc[c], dut, tu["centre"], "ramp", form), f"ramp{tag}_{c}", ("start.txt",)),
                 (deck_start(allc[c], dut, tu["centre"], "even", form), f"even{tag}_{c}", ("start.txt",))]
    dirs, errs = run_many(jobs, label="op/start", fail_fast=False)
    F = FORMS[form]
    for c, tu in tune.items():
        def get(rid, fn):
            try:
                name = {"op": f"op{tag}_{c}", "ramp": f"ramp{tag}_{c}", "even": f"even{tag}_{c}"}[fn[0]]
                if name not in dirs:
                    raise MeasureError(errs.get(name, "simulation failed"))
                v = fn[1](dirs[name])
                rows.append((rid, c, source, f"{v:.5g}"))
                return v
            except (MeasureError, SimError) as e:
                rows.append((rid, c, source, f"FAILED: {str(e)[:150]}"))
                print(f"ERROR {rid} {c}: {e}", file=sys.stderr)

        def op_meas(d):
            tu.update(measure_op(read_wrdata(d / "op.txt"), form))
            if not tu["order_ok"]:
                raise MeasureError(f"phase order wrong: spacings {np.round(tu['spacing'], 1).tolist()}")
            tu["phase_rms"] = float(np.sqrt(np.mean((np.array(tu["spacing"]) - SPACING) ** 2)))
            return tu["i_op"] * 1e3

        get("CORE_IDD", ("op", op_meas))
        for rid, key in (("CORE_PUSH", "push"), ("CORE_PHASE_NOM", "phase_rms")):
            if tu.get(key) is not None:
                rows.append((rid, c, source, f"{abs(tu[key]):.5g}"))
            else:
                why = tu.get("push_error") if key == "push" and "f_op" in tu else "op bench failed"
                rows.append((rid, c, source, f"FAILED: {why}"))
                print(f"ERROR {rid} {c}: {why}", file=sys.stderr)
        get("CORE_START_RAMP", ("ramp", lambda d: startup_periods(
            *(lambda w: (w["time"], w["d1"]))(read_wrdata(d / "start.txt")), 1e-9)))
        get("CORE_START_EVEN", ("even", lambda d: startup_periods(
            *(lambda w: (w["time"], w["d1"]))(read_wrdata(d / "start.txt")), 0.0)))
        rows = off_centre(rows, c, source, tu)
    R.write(out, rows, form, append=bool(tag) and out.is_file())
    (detail or BUILD / f"bench_detail{tag}.json").write_text(json.dumps(tune, indent=1))
    print(f"benches ({form}, corners {','.join(cns)}): {len(rows)} rows -> {out}; "
          f"wall time {time.monotonic()-t0:.0f} s", file=sys.stderr)
    return rows, tune


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--form", default=None, choices=list(FORMS))
    ap.add_argument("--level", default=None, choices=("ci", "check"),
                    help="the form the gate 'sim' runs at this level (ringvco.check)")
    ap.add_argument("--cwire", type=float, default=None,
                    help=f"bench-only wire C per phase node in fF incl. coupling "
                         f"(default design.BENCH_WIRE: {BENCH_WIRE['c_wire']*1e15:g} fF)")
    ap.add_argument("--kcouple", type=float, default=None,
                    help=f"share of it between p_i and n_i (default {BENCH_WIRE['k_couple']:g})")
    ap.add_argument("--out", type=Path, default=RESULTS / "schematic.csv",
                    help="results file (default build/results/schematic.csv)")
    a = ap.parse_args(argv)
    if a.form and a.level:
        ap.error("--form or --level, not both")
    from .check import form_for
    form = a.form or form_for("sim", a.level or "check")
    set_wire(None if a.cwire is None else a.cwire * 1e-15, a.kcouple)
    run(a.corners, form, out=a.out,
        detail=BUILD / "bench_detail_full.json" if form == "full" else None)
    return 0


if __name__ == "__main__":
    sys.exit(main())


def op_point(corner: str, dut: Path, code: int, vt: float, form="short", tag="opx"):
    """Run only the operating-point bench; returns dict(f, i, spacing, phase_rms, push)."""
    c = C.load()[corner]
    F = FORMS[form]
    dirs = run_many([(deck_op(c, dut, code, vt, form), f"{tag}_{corner}", ("op.txt",))], label=tag)
    m = measure_op(read_wrdata(dirs[f"{tag}_{corner}"] / "op.txt"), form)
    sp = np.array(m["spacing"])
    return dict(f=m["f_op"], i=m["i_op"], spacing=m["spacing"], order_ok=m["order_ok"],
                phase_rms=float(np.sqrt(np.mean((sp - SPACING) ** 2))), push=m["push"],
                push_error=m["push_error"])
