"""Study (not a gate): one transient-noise run of the WHOLE revision-3 core at tt, seeded, against
the quasi-static CORE_PN of `make core3-pn`.

    python -m ringvco.core3tn [--t-rec 400e-9] [--t-set 10e-9] [--seed 1]
        -> build/core3_tn.json, a table on stdout

CORE_PN (ringvco.core3pn) is RING_PN's L_ring (+) L_bias, with L_bias QUASI-STATIC:
L_bias = 10 log10(dfdi^2 S_bias / (2 f_m^2)), S_bias the bias's rail-current density at 1 MHz
(`.noise` of bias3 with the four tails as load, the tails' own noise taken out), dfdi the
frequency per ampere of total rail current.  This study puts both parts into ONE transient of the
core (bias3 + the extracted ring3, at the tt centring code and Vtune of build/core3_detail.json)
and measures what comes out:

1. The ring's white device noise: a copy of the extracted ring with one white current source per
   finger (ngspice trrandom, seeded by `setseed`), exactly as ringvco.ringpn writes it for RING_PN
   (ringpn.fingers, ringpn.schematic_classes, ringpn.noisy_netlist), at the class densities `sw`
   of build/results/ring3_pn.json's tt classes.  The bias devices themselves are noiseless in a
   transient.
2. The bias's noise: ONE trrandom source (bench element) whose voltage v(nb) drives four VCCS
   into vr1..vr4, gain 1/4 each: a white rail current fully correlated between the four rails
   whose TOTAL has the one-sided density S_bias of build/results/core3_pn.json at tt.  The
   source is a trrandom CURRENT source INB into a 1 ohm resistor RNB (v(nb) = 1 ohm x i), not a
   trrandom voltage source: in ngspice 45 a trrandom voltage source in the deck freezes the
   trrandom current sources (the ring's per-finger sources) after their first one or two draws
   for the rest of the run (measured on a deck of two trrandom current sources in a subcircuit,
   each into 1 ohm || 1 pF, and one trrandom voltage source, 200 ps at NT = 10 ps: with the
   voltage source the current sources' nodes hold one value after 20 ps; without it, or with the
   noise source as a current source, they change every NT); a 60 ns record (c) with the voltage
   source ran with the ring's sources held as DC currents (rail offsets of a few mV, f0 +4 MHz).
   This source represents the bias's density AT 1 MHz as white at every frequency: the run
   checks the quasi-static conversion (dfdi) and the addition of the two parts, not the bias's
   spectral shape (its flicker rise, the filter's roll-off at high frequency).
3. Three records, same deck, same circuit (the bias source's four VCCS are present in each):
   (a) ring sources only (bias source at 0 A), (b) bias source only (the clean extracted ring),
   (c) both.  Seeds: seed, seed + 1, seed + 2 (independent draws, so the three fits' errors are
   independent in the comparison).  Kick start, 10 ps step (= the sources' sample time NT),
   t_set settle then t_rec record, one thread per ngspice.
   Each record: L_white(1 MHz) from the accumulated-jitter growth of the differential crossings
   p_k - n_k (ringvco.jitter.combine: white_fm per pair, N = N_MIN .. a quarter of the record's
   periods, power mean of the 4 pairs; the pairs carry one walk, so the error is one pair's, not
   narrowed by 4), the same fit over N = 3 .. 60 (RING_PN's window) beside it, and for
   reference the single-ended period-jitter figure (ringvco.pnbench.analyse).
4. Comparisons, each difference with its 1-sigma uncertainty from the fits' standard errors:
   (c) against (a) (+) (b) in power; (b) against the quasi-static L_bias; (a) against RING_PN's
   L_white at tt; (c) against L_white(RING_PN) (+) L_bias (the white part of CORE_PN).

Density convention (the test checks it against ringvco.pnbench.white_str): densities here are
ONE-SIDED, S1 [A^2/Hz] over f >= 0, as `.noise` prints them.  trrandom(2 NT 0 NA 0) holds a
Gaussian of rms NA for NT; independent samples every NT have the one-sided density
S1 = 2 NA^2 NT at f << 1/NT (two-sided S2 = S1 / 2 = NA^2 NT), so NA = sqrt(S1 / (2 NT)) =
sqrt(S2 / NT).  The bias source's NA in amperes through RNB = 1 ohm gives v(nb) of NA volts, and
the VCCS (A/V, 4 x 1/4) give NA amperes of total rail current.

A missing or garbled input (no core3_pn.json, no centring point, no tt classes) raises
Core3TNError naming the file and the field.
"""
from __future__ import annotations

import argparse
import datetime as dt_
import json
import sys
import time
from pathlib import Path

import numpy as np

from . import core3bench as B
from . import corners as C
from . import jitter as J
from . import pnbench as P
from . import ringbench as RB
from . import ringpn as RP
from .ngspice import SimError, read_wrdata, reused, run_many
from .paths import BUILD, RESULTS

CORE_PN = RESULTS / "core3_pn.json"
RING_PN = RESULTS / "ring3_pn.json"
DETAIL = B.DETAIL
OUT_JSON = BUILD / "core3_tn.json"
OUT_DIR = BUILD / "core3tn"
SECTION = BUILD / "core3_tn_section.md"
CORNER = "tt"
F_OFF = 1e6
FORM = dict(dt=10e-12, t_set=10e-9, t_rec=400e-9)
N_MIN = 3
N_MAX_RINGPN = 60                 # RING_PN's window (ringvco.ringpn.N_MAX), reported beside
# sub-windows of N (None: the record's n_max), fitted apart, reported: a white FM gives one slope
# in each; a conversion that falls with modulation frequency (a pole on the rails) gives a lower
# slope at small N (N periods of 0.41 ns: N = 3 .. 20 weighs offsets of some 100 MHz, N = 80 and
# up some MHz)
WINDOWS = ((3, 20), (20, 80), (80, None))
GAIN = 0.25                       # A/V of each of the four VCCS: 1/4 of the total each
RAILS4 = ("vr1", "vr2", "vr3", "vr4")
MODES = {"a": "ring sources only (bias source off)",
         "b": "bias source only (ring sources off)",
         "c": "ring and bias sources"}
COLS = [f"v({p})" for p in B.PHASES] + ["v(vbp)"] + [f"v({r})" for r in RAILS4]


class Core3TNError(RuntimeError):
    """An input of the study is missing or garbled, or a record cannot be analysed."""


# ---------------------------------------------------------------- density scaling
def na_one_sided(s1: float, nt: float) -> float:
    """trrandom NA [V or A rms] for a ONE-SIDED density s1 with samples held for nt:
    s1 = 2 NA^2 NT."""
    if not (np.isfinite(s1) and s1 > 0 and np.isfinite(nt) and nt > 0):
        raise Core3TNError(f"density {s1!r} / sample time {nt!r}: both must be positive and finite")
    return float(np.sqrt(s1 / (2 * nt)))


def na_two_sided(s2: float, nt: float) -> float:
    """trrandom NA for a TWO-SIDED density s2 (= s1 / 2): s2 = NA^2 NT."""
    return na_one_sided(2 * s2, nt)


def one_sided_of(na: float, nt: float) -> float:
    """The one-sided density of trrandom(2 nt 0 na 0) at f << 1/nt: 2 na^2 nt."""
    return float(2 * na * na * nt)


RNB = 1.0                         # ohm: v(nb) = RNB x the bias source's current


def bias_source_lines(s_bias: float | None, nt: float) -> str:
    """The bias noise source: a white current of one-sided density s_bias [A^2/Hz] from node 0
    into nb through RNB = 1 ohm, so v(nb) has s_bias [V^2/Hz] and the four VCCS give it as total
    rail current; None: the source at 0 A (record a).  A current source, not a trrandom voltage
    source: see the module docstring, item 2."""
    src = "INB 0 nb dc 0"
    if s_bias is not None:
        src += f" trrandom(2 {nt:.4g} 0 {na_one_sided(s_bias, nt) / RNB:.6g} 0)"
    return f"{src}\nRNB nb 0 {RNB:g}"


# ---------------------------------------------------------------- deck
def deck(mode: str, s_bias: float, nt: float) -> str:
    """The study deck (modelled on sim/core3/tb_core3.sp) of record `mode` (a, b, c).  run.inc
    (run_inc) holds the corner, the bias and ring netlists (for a and c the noisy ring copy), the
    parameters, the phase loads and the kick."""
    if mode not in MODES:
        raise Core3TNError(f"record {mode!r}: one of {sorted(MODES)}")
    src = bias_source_lines(s_bias if mode in ("b", "c") else None, nt)
    g = "\n".join(f"GNB{k} 0 {r} nb 0 {GAIN:g}" for k, r in enumerate(RAILS4, 1))
    return f"""* core3tn record {mode}: {MODES[mode]} (ringvco.core3tn, a study deck)
* The revision-3 core as sim/core3/tb_core3.sp: bias3 driving the extracted ring3, the
* divider-input load on every phase on its own supply vddl, kick start (run.inc).  Noise parts
* (bench elements): the ring copy in run.inc carries one trrandom current source per finger
* (records a, c); INB is the bias's rail-current noise, white, one-sided density S_bias at 1 MHz
* (core3_pn.json) as NA = sqrt(S_bias / (2 NT)), into RNB = 1 ohm; v(nb) drives four VCCS of 1/4
* each into vr1..vr4 (fully correlated; total = v(nb) A/V); in record a INB is 0 A.  (A trrandom
* current source: a trrandom voltage source would freeze the ring's trrandom current sources in
* ngspice 45, ringvco.core3tn docstring.)
.include run.inc
.csparam nseed={{nseed}}
.csparam tstep={{tstep}}
.csparam tstop={{tstop}}
.csparam tstart={{tstart}}
XB vtune b0 b1 b2 b3 0 en 0 en vbp vr1 vr2 vr3 vr4 vdd 0 bias3
XR vbp p1 p2 p3 p4 n1 n2 n3 n4 vr1 vr2 vr3 vr4 vdd 0 ring3
VDD vdd 0 {{vdd}}
VDDL vddl 0 {{vdd}}
VT vtune 0 {{vtune}}
VEN en 0 {{vdd}}
VB0 b0 0 {{b0}}
VB1 b1 0 {{b1}}
VB2 b2 0 {{b2}}
VB3 b3 0 {{b3}}
* bias noise: one source, four VCCS (current from node 0 through G into vr_k)
{src}
{g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
setseed $&nseed
reset
tran $&tstep $&tstop $&tstart
wrdata ring.txt {' '.join(COLS)}
.endc
.end
"""


def run_inc(c: C.Corner, ring: Path, code: int, vtune: float, F: dict, seed: int) -> str:
    inc = B.run_inc(c, ring, code, vtune, 0.0, F["dt"], F["t_set"] + F["t_rec"])
    return inc + f".param nseed={int(seed)} tstart={F['t_set']:g}\n"


# ---------------------------------------------------------------- inputs
def _load(p: Path, what: str) -> dict:
    p = Path(p)
    if not p.is_file():
        raise Core3TNError(f"{p} missing: {what}")
    try:
        return json.loads(p.read_text())
    except ValueError as e:
        raise Core3TNError(f"{p}: not readable JSON ({e}): {what}") from None


def _num(d: dict, key: str, where: str, positive=False) -> float:
    try:
        v = float(d[key])
    except (KeyError, TypeError, ValueError):
        raise Core3TNError(f"{where}: no numeric field {key!r}") from None
    if not np.isfinite(v) or (positive and v <= 0):
        raise Core3TNError(f"{where}: field {key!r} = {v!r} is not {'positive and ' if positive else ''}finite")
    return v


def inputs(corner=CORNER, detail=DETAIL, core_pn=CORE_PN, ring_pn=RING_PN) -> dict:
    """The centring point, the bias density and the quasi-static figures, the ring's class
    densities.  Raises Core3TNError naming the file and the field."""
    dj = _load(detail, "the centring point (make core3-sim)")
    cen = (dj.get("corners") or {}).get(corner, {}).get("centre") if isinstance(dj, dict) else None
    if not isinstance(cen, dict) or "error" in cen:
        raise Core3TNError(f"{detail}: no centring point corners.{corner}.centre (make core3-sim)")
    w = f"{detail} corners.{corner}.centre"
    out = dict(code=int(_num(cen, "code", w)), vtune=_num(cen, "vtune", w),
               f_centre=_num(cen, "f", w, True), vbp_centre=_num(cen, "vbp", w))
    if not 0 <= out["code"] <= 15:
        raise Core3TNError(f"{w}: code {out['code']} not in 0..15")
    pj = _load(core_pn, "the quasi-static CORE_PN (make core3-pn)")
    d = (pj.get("corners") or {}).get(corner) if isinstance(pj, dict) else None
    if not isinstance(d, dict):
        raise Core3TNError(f"{core_pn}: no corners.{corner}")
    w = f"{core_pn} corners.{corner}"
    for k in ("S_bias", "dfdi"):
        out[k] = _num(d, k, w, positive=(k == "S_bias"))
    for k in ("L_bias", "L_ring", "L_core"):
        out[k] = _num(d, k, w)
    if int(d.get("code", out["code"])) != out["code"] or abs(float(d.get("vtune", out["vtune"])) - out["vtune"]) > 1e-6:
        raise Core3TNError(f"{w}: centring point (code {d.get('code')}, Vtune {d.get('vtune')}) differs "
                           f"from {detail}'s (code {out['code']}, Vtune {out['vtune']}): rerun make core3-pn")
    rj = _load(ring_pn, "the ring floor and its class densities (make ring-pn)")
    r = (rj.get("corners") or {}).get(corner) if isinstance(rj, dict) else None
    if not isinstance(r, dict) or not isinstance(r.get("classes"), dict) or not r["classes"]:
        raise Core3TNError(f"{ring_pn}: no corners.{corner}.classes")
    w = f"{ring_pn} corners.{corner}"
    out["dens"] = {k: _num(v, "sw", f"{w}.classes.{k}", True) for k, v in r["classes"].items()}
    for k in ("L_white", "L_white_err_db", "L_flicker", "vbp", "f0"):
        out[f"ringpn_{k}"] = _num(r, k, w)
    return out


# ---------------------------------------------------------------- analysis
def waves(d: Path) -> dict:
    """ring.txt of a record with repeated time samples dropped: ngspice ends a record whose last
    trrandom breakpoint falls on tstop with a few steps closer than wrdata's 9 digits print
    (seen: five samples at 6.00000000e-08), which the edge routines refuse as a non-increasing
    time axis.  The first sample of each printed time is kept (the values of the repeats agree
    to 1e-8 V)."""
    w = read_wrdata(Path(d) / "ring.txt")
    miss = [k for k in COLS if k not in w]
    if miss:
        raise Core3TNError(f"{Path(d) / 'ring.txt'}: no column {', '.join(miss)}")
    t = w["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    if np.any(np.diff(t[keep]) <= 0):
        raise Core3TNError(f"{Path(d) / 'ring.txt'}: time axis goes backwards")
    return {k: v[keep] for k, v in w.items()}


def se_edges(w: dict) -> dict:
    """Rising mid-level crossings of each single-ended phase, as ringvco.pnbench.edges_of (level
    from the 1st and 99th percentiles, the first crossing dropped)."""
    out = {}
    for p in B.PHASES:
        v = w[f"v({p})"]
        out[p] = J.crossings(w["time"], v, 0.5 * (np.percentile(v, 99) + np.percentile(v, 1)))[1:]
    return out


def analyse(d: Path, f_off=F_OFF) -> dict:
    """L_white of one record: the differential accumulated-jitter fit over N = N_MIN .. a quarter
    of the periods, the same over RING_PN's N = 3 .. 60, the single-ended period-jitter figure."""
    w = waves(d)
    es = [J.diff_edges(w["time"], w[f"v({p})"], w[f"v({n})"]) for p, n in RP.PAIRS]
    m = min(len(e) for e in es) - 1
    n_max = m // 4
    names = [f"{p}-{n}" for p, n in RP.PAIRS]
    try:
        cb = J.combine(es, f_off, N_MIN, n_max, names)
    except J.JitterError as e:
        raise Core3TNError(f"{d}: {e}") from None
    out = dict(L=cb["L"], L_err_db=cb["L_err_db"], f0=cb["f0"], n_periods=cb["n"], n_min=N_MIN, n_max=n_max,
               rho1=cb["rho1"], L_diff_period=cb["L_period"],
               pairs=[dict(L=p["L"], L_err_db=p["L_err_db"], a=p["a"], chi2_dof=p["chi2_dof"],
                           rho1=p["rho1"]) for p in cb["pairs"]])
    if m >= 2 * N_MAX_RINGPN:
        c60 = J.combine(es, f_off, N_MIN, N_MAX_RINGPN, names)
        out.update(L_n60=c60["L"], L_n60_err_db=c60["L_err_db"])
    out["windows"] = []
    for lo, hi in WINDOWS:
        hi = n_max if hi is None else hi
        if hi > n_max or hi - lo + 1 < J.MIN_POINTS:
            continue
        cw = J.combine(es, f_off, lo, hi, names)
        out["windows"].append(dict(n_min=lo, n_max=hi, L=cw["L"], L_err_db=cw["L_err_db"]))
    se = P.analyse([se_edges(w)], 1.0, f_off)
    out.update(L_se_period=se["L_jitter"], rho1_se=se["rho1"])
    out.update(vbp=float(np.mean(w["v(vbp)"])), vr=[float(np.mean(w[f"v({r})"])) for r in RAILS4])
    return out


def dbsum(*ls: float) -> float:
    return float(10 * np.log10(sum(10 ** (x / 10) for x in ls)))


def dbsum_err(l1: float, e1: float, l2: float, e2: float) -> float:
    """1-sigma dB error of dbsum(l1, l2) for independent dB errors e1, e2 (first order)."""
    p1, p2 = 10 ** (l1 / 10), 10 ** (l2 / 10)
    return float(np.hypot(p1 * e1, p2 * e2) / (p1 + p2))


def compare(rec: dict, inp: dict) -> dict:
    """The four comparisons: difference [dB] and its 1-sigma uncertainty."""
    a, b, c = rec["a"], rec["b"], rec["c"]
    s_ab = dbsum(a["L"], b["L"])
    e_ab = dbsum_err(a["L"], a["L_err_db"], b["L"], b["L_err_db"])
    qs_white = dbsum(inp["ringpn_L_white"], inp["L_bias"])
    qs_err = dbsum_err(inp["ringpn_L_white"], inp["ringpn_L_white_err_db"], inp["L_bias"], 0.0)

    def cmp(name, x, ex, y, ey, what):
        d = x - y
        u = float(np.hypot(ex, ey))
        return dict(name=name, what=what, x=x, x_err=ex, y=y, y_err=ey, diff=d, sigma=u,
                    within=bool(abs(d) <= u), n_sigma=float(abs(d) / u) if u > 0 else float("inf"))
    return dict(
        sum_ab=s_ab, sum_ab_err=e_ab, qs_white=qs_white, qs_white_err=qs_err,
        items=[cmp("c vs a(+)b", c["L"], c["L_err_db"], s_ab, e_ab, "the two parts add in power"),
               cmp("b vs L_bias", b["L"], b["L_err_db"], inp["L_bias"], 0.0,
                   "the bias source against the quasi-static conversion of core3-pn"),
               cmp("a vs RING_PN L_white", a["L"], a["L_err_db"], inp["ringpn_L_white"],
                   inp["ringpn_L_white_err_db"], "the ring's sources in the core against the ring alone"),
               cmp("c vs L_white(+)L_bias", c["L"], c["L_err_db"], qs_white, qs_err,
                   "the whole core against CORE_PN's white part (L_flicker left out)")])


# ---------------------------------------------------------------- the study
def run(t_rec=FORM["t_rec"], t_set=FORM["t_set"], seed=1, out_json=OUT_JSON, tag="", corner=CORNER,
        reuse=False):
    """The study; reuse: analyse the run folders of an earlier run of the same decks and run.inc
    files (ngspice.reused checks the deck, this the run.inc) instead of simulating again."""
    t0 = time.monotonic()
    F = dict(FORM, t_rec=float(t_rec), t_set=float(t_set))
    inp = inputs(corner)
    c = C.load()[corner]
    dut = Path(B.RINGS["pex"])
    sch = RB.DUTS["schematic"]
    for p in (dut, sch, B.BIAS):
        if not Path(p).is_file():
            raise Core3TNError(f"{p} missing (make netlist / make ring-pex)")
    fgs = RP.fingers(dut, RP.schematic_classes(sch))
    miss = sorted({fg["cls"] for fg in fgs} - set(inp["dens"]))
    if miss:
        raise Core3TNError(f"{RING_PN} corners.{corner}.classes has no density for {miss}")
    noisy = RP.noisy_netlist(dut, fgs, inp["dens"], F["dt"], OUT_DIR / "nl" / f"c3tn{tag}_noisy_{corner}.spice")
    seeds = {"a": seed, "b": seed + 1, "c": seed + 2}
    lab = f"c3tn{tag}_{corner}"
    jobs = []
    for m in MODES:
        ring = dut if m == "b" else noisy
        jobs.append((deck(m, inp["S_bias"], F["dt"]), f"{lab}_{m}_s{seeds[m]}", ("ring.txt",),
                     {"run.inc": run_inc(c, ring, inp["code"], inp["vtune"], F, seeds[m])}))
    if reuse:
        dirs = reused(jobs)
        bad = [j[1] for j in jobs if (dirs[j[1]] / "run.inc").read_text() != j[3]["run.inc"]]
        if bad:
            raise Core3TNError(f"runs to reuse were made with another run.inc: {bad}")
    else:
        dirs = run_many(jobs, label=lab)
    walls = {m: float((dirs[f"{lab}_{m}_s{seeds[m]}"] / "walltime").read_text()) for m in MODES}
    rec = {m: analyse(dirs[f"{lab}_{m}_s{seeds[m]}"]) for m in MODES}
    for m in MODES:
        rec[m].update(seed=seeds[m], what=MODES[m], run=str(dirs[f"{lab}_{m}_s{seeds[m]}"]),
                      ngspice_wall_s=walls[m])
    cmpd = compare(rec, inp)
    summ = dict(study="core3tn", date_utc=dt_.datetime.now(dt_.timezone.utc).strftime("%Y-%m-%d %H:%M"),
                corner=corner, F=F, seeds=seeds, f_off=F_OFF, n_fingers=len(fgs),
                bias_source=dict(S_bias=inp["S_bias"], na=na_one_sided(inp["S_bias"], F["dt"]), nt=F["dt"],
                                 gain_each=GAIN, convention="one-sided S = 2 NA^2 NT"),
                inputs={k: v for k, v in inp.items()}, records=rec, compare=cmpd,
                wall_s=time.monotonic() - t0, reused=bool(reuse))
    if out_json is not None:
        Path(out_json).parent.mkdir(parents=True, exist_ok=True)
        Path(out_json).write_text(json.dumps(summ, indent=1, default=float))
    print_table(summ)
    return summ


def print_table(s: dict) -> None:
    i, r, k = s["inputs"], s["records"], s["compare"]
    print(f"core3tn {s['corner']}: code {i['code']}, Vtune {i['vtune']:.4f} V, {s['n_fingers']} ring fingers, "
          f"S_bias {i['S_bias']:.4g} A^2/Hz (one-sided, white), dfdi {i['dfdi'] / 1e12:.4f} MHz/uA; "
          f"t_set {s['F']['t_set'] * 1e9:g} ns, t_rec {s['F']['t_rec'] * 1e9:g} ns at {s['F']['dt'] * 1e12:g} ps")
    print(f"{'record':<40} {'seed':>4} {'f0 GHz':>8} {'periods':>7} {'N':>7} {'L_white':>8} {'+-dB':>5} "
          f"{'N 3-60':>8} {'SE per.':>8} {'vbp V':>7}")
    for m, x in r.items():
        print(f"({m}) {x['what']:<36} {x['seed']:>4} {x['f0'] / 1e9:8.4f} {x['n_periods']:7d} "
              f"{x['n_min']:>3}-{x['n_max']:<3} {x['L']:8.2f} {x['L_err_db']:5.2f} "
              f"{x.get('L_n60', float('nan')):8.2f} {x['L_se_period']:8.2f} {x['vbp']:7.4f}")
    print(f"(a) (+) (b) power sum: {k['sum_ab']:.2f} +- {k['sum_ab_err']:.2f} dBc/Hz")
    print(f"quasi-static: L_bias {i['L_bias']:.2f}, RING_PN L_white {i['ringpn_L_white']:.2f} +- "
          f"{i['ringpn_L_white_err_db']:.2f}, L_white (+) L_bias {k['qs_white']:.2f} +- {k['qs_white_err']:.2f}; "
          f"(L_flicker {i['ringpn_L_flicker']:.2f}, L_ring {i['L_ring']:.2f}, CORE_PN {i['L_core']:.2f}) dBc/Hz")
    for m, x in r.items():
        if x.get("windows"):
            print(f"({m}) by N window: " + ", ".join(f"N {w['n_min']}-{w['n_max']} {w['L']:.2f} +- {w['L_err_db']:.2f}"
                                                   for w in x["windows"]))
    for it in k["items"]:
        print(f"  {it['name']:<24} {it['x']:8.2f} - {it['y']:8.2f} = {it['diff']:+6.2f} dB, 1 sigma "
              f"{it['sigma']:.2f} dB ({it['n_sigma']:.1f} sigma: {'within 1 sigma' if it['within'] else 'beyond 1 sigma'}); "
              f"{it['what']}")
    print(f"wall {s['wall_s']:.0f} s{' (analysis of reused run folders)' if s.get('reused') else ''} (ngspice per record: "
          + ", ".join(f"{m} {x['ngspice_wall_s']:.0f} s" for m, x in r.items()) + ")")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--t-rec", type=float, default=FORM["t_rec"], help="record length after the settle [s]")
    ap.add_argument("--t-set", type=float, default=FORM["t_set"], help="settle before the record [s]")
    ap.add_argument("--seed", type=int, default=1, help="record a's seed (b: +1, c: +2)")
    ap.add_argument("--out", type=Path, default=OUT_JSON)
    ap.add_argument("--tag", default="", help="run-folder tag (a probe run beside the study)")
    ap.add_argument("--reuse", action="store_true", help="analyse the run folders of an earlier run "
                    "of the same decks instead of simulating")
    a = ap.parse_args(argv)
    try:
        run(a.t_rec, a.t_set, a.seed, a.out, a.tag, reuse=a.reuse)
    except (Core3TNError, RP.RingPNError, B.BenchError, SimError) as e:
        print(f"ERROR core3tn: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
