"""Start-up and supply pushing of the revision-3 core (issue 36, core revision 3 step 2c).

    python -m ringvco.core3start sim [--corners ci]

The gate `make core3-start` reads the centring point (code, Vtune, f) of `make core3-sim`
(build/core3_detail.json) and runs, at tt/ss/ff, on the extracted ring3 with bias3 at schematic
level (source `rev3`):
  1. the committed deck sim/core3/tb_start3.sp (bias3, its sequencer start3 of kit standard cells
     clocked by div4 on p1): a plain supply ramp (CORE_START_RAMP) and a start from power-down
     with every phase forced to 0 V (CORE_START_EVEN), form `short` (START below);
  2. the committed deck sim/core3/tb_core3.sp with VDD 50 mV below and above the corner supply
     (DC operating point: the filter and its leakage offset settled): CORE_PUSH, the static
     |df/dVDD| at the centring point;
  3. the same deck with a 50 mV VDD step (reported, not a row): f before the step and over the
     windows after it; the filter's capacitor holds V_SG there, so this is the pushing above the
     filter pole.
The start-up rows take the table's criterion (periods from the supply ramp's end / from en until
every later period is within 1 % and every later amplitude within 5 % of final) twice:
  - after the hand-over: 'final' = the record's last 20 % (the switch SB is open by then);
  - after the leakage offset has built up: 'final' period = 1 / the centring run's f (the DC
    operating point, SB open, offset built: what the core settles to over the filter's RC).
The row is the worse of the two.  When the record's end is not within 1 % of the offset-built f,
the second count is not reached within the record and the row FAILS by name with both figures.
A run that ngspice cannot finish, a missing column or an unset centring point fails the rows of
its corner by name.  The even run's operating point (en low) gives the power-down current.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from . import corners as C
from . import core3bench as B
from . import results as R
from .design import PHASE_LOAD, START3
from .env import kit_dir
from .measure import MeasureError, crossings, frequency
from .ngspice import SimError, read_wrdata, run_many
from .paths import BUILD, RESULTS, ROOT

DECK = ROOT / "sim" / "core3" / "tb_start3.sp"
SEQ = BUILD / "netlist" / "start3.spice"
DIV = BUILD / "netlist" / "div4.spice"
OUT = RESULTS / "core3_start.csv"
DETAIL = BUILD / "core3_start.json"
SOURCE = B.SOURCE
FORM_NAME = "short"
START = dict(dt=10e-12, t_stop=180e-9, tr=1e-9, ten_ramp=1.1e-9, ten_even=0.5e-9)
PUSH = dict(dv=0.05, t_stop=10e-9)                       # static: DC op at VDD -+ dv
STEP = dict(dv=0.05, t_sw=4e-9, t_stop=10e-9, before=(1.5e-9, 4e-9), after=((4.2e-9, 7e-9), (7e-9, 10e-9)))
CRIT = dict(amp_tol=0.05, per_tol=0.01, tail=0.2, min_amp=0.1)     # the table's criterion
COLS = ["d1", "itot", "v(vbp)", "v(xb.vd)", "v(st)", "v(bst)", "v(ck4)"]
from .brief import CORE3_START_ROWS as ROWS  # the rows this gate writes (one place)
KINDS = ("ramp", "even")


class StartError(RuntimeError):
    pass


# ---------------------------------------------------------------- measurements
def settle_count(t, x, t_start, T_fin=None, amp_tol=CRIT["amp_tol"], per_tol=CRIT["per_tol"],
                 tail=CRIT["tail"], min_amp=CRIT["min_amp"]) -> float:
    """Periods from t_start until every later cycle has its amplitude within amp_tol of the final
    amplitude (the record's last `tail`) and its period within per_tol of T_fin (None: the median
    period of the record's last `tail`).  Raises MeasureError if the ring does not oscillate, or
    if the last cycles are still outside (not reached within the record)."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if len(t) < 10 or len(t) != len(x) or not np.all(np.isfinite(x)):
        raise MeasureError("record empty, unequal or not finite")
    tf0 = t[-1] - tail * (t[-1] - t_start)
    m = t >= tf0
    a_fin = (x[m].max() - x[m].min()) / 2
    if a_fin < min_amp:
        raise MeasureError(f"did not oscillate (final differential amplitude {a_fin*1e3:.1f} mV)")
    c = crossings(t, x)
    c = c[c > t_start]
    if len(c) < 8:
        raise MeasureError(f"only {len(c)} cycles after release: did not start")
    per = np.diff(c)
    if T_fin is None:
        T_fin = float(np.median(per[c[1:] > tf0])) if np.any(c[1:] > tf0) else float(per[-1])
    if not (T_fin > 0 and np.isfinite(T_fin)):
        raise MeasureError(f"final period {T_fin!r} not positive")
    amps = np.array([(x[(t >= a) & (t < b)].max() - x[(t >= a) & (t < b)].min()) / 2
                     for a, b in zip(c[:-1], c[1:])])
    ok = (np.abs(per / T_fin - 1) <= per_tol) & (np.abs(amps / a_fin - 1) <= amp_tol)
    bad = np.where(~ok)[0]
    k = 0 if len(bad) == 0 else bad[-1] + 1
    if k >= len(per) - 2:
        raise MeasureError(f"not within {per_tol*100:g} % / {amp_tol*100:g} % of final within the "
                           f"record (last period {per[-1]*1e12:.2f} ps against {T_fin*1e12:.2f} ps)")
    return float((c[k] - t_start) / T_fin)


def end_frequency(t, x, tail=CRIT["tail"], t_start=0.0) -> float:
    """Mean frequency over the record's last `tail` (after t_start)."""
    t = np.asarray(t, float)
    return frequency(t, np.asarray(x, float), t[-1] - tail * (t[-1] - t_start), t[-1])


def start_figures(t, x, t_start, f_steady) -> dict:
    """Both counts of one start-up record: after the hand-over (the record's own final) and after
    the leakage offset has built up (final period 1/f_steady); the row value is the worse.  When
    the second is not reached within the record, its figure is the lower bound 'at least the
    record's periods after t_start' (offset_reached False): a number past the limit, never a pass.
    A record that does not settle to its own final raises (the row fails by name)."""
    if not (f_steady and f_steady > 0 and np.isfinite(f_steady)):
        raise StartError(f"steady-state f {f_steady!r} not set (make core3-sim)")
    t, x = np.asarray(t, float), np.asarray(x, float)
    out = dict(f_end=end_frequency(t, x, t_start=t_start), f_steady=float(f_steady))
    out["dev_end_pct"] = (out["f_end"] / f_steady - 1) * 100
    out["handover"] = settle_count(t, x, t_start)
    try:
        out["offset"] = settle_count(t, x, t_start, T_fin=1.0 / f_steady)
        out["offset_reached"] = True
    except MeasureError as e:
        out["offset"] = float((t[-1] - t_start) * f_steady)
        out["offset_reached"], out["offset_note"] = False, str(e)
    out["value"] = max(out["handover"], out["offset"])
    return out


def start_row(fig: dict) -> str:
    """The row text of start_figures: the worse count (a lower bound when not reached)."""
    return f"{fig['value']:.5g}"


def events(t, st, bst, vdd, t_en) -> dict:
    """The sequencer's two events after en rises at t_en [ns]: the boost's end (bst's first fall
    after its first rise) and SB's opening (st's first fall after t_en); None if not seen."""
    t, st, bst = (np.asarray(a, float) for a in (t, st, bst))
    hi = np.where((t > t_en) & (bst > 0.5 * vdd))[0]
    off = np.where((t > (t[hi[0]] if len(hi) else np.inf)) & (bst < 0.5 * vdd))[0]
    op = np.where((t > t_en) & (st < 0.5 * vdd))[0]
    return dict(t_boost_off_ns=float(t[off[0]] * 1e9) if len(off) else None,
                t_sb_open_ns=float(t[op[0]] * 1e9) if len(op) else None)


def pushing(f_lo: float, f_hi: float, dv: float = PUSH["dv"]) -> float:
    """Static pushing df/dVDD [GHz/V] from f at VDD - dv and VDD + dv (signed)."""
    for f in (f_lo, f_hi):
        if not (f and f > 0 and np.isfinite(f)):
            raise StartError(f"pushing: frequency {f!r} not positive")
    return (f_hi - f_lo) / (2 * dv) / 1e9


# ---------------------------------------------------------------- decks
def start_inc(c: C.Corner, ring: Path, code: int, vtune: float, kind: str, F=START) -> str:
    if kind not in KINDS:
        raise StartError(f"start kind {kind!r}: one of {KINDS}")
    f = B.bit_levels(code, 1.0)
    v0, ten = (0.0, F["ten_ramp"]) if kind == "ramp" else (c.vdd, F["ten_even"])
    kit = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    L = [f"* run.inc of sim/core3/tb_start3.sp (ringvco.core3start): corner {c.name}, {kind}, code "
         f"{code}, Vtune {vtune:.4f} V", c.lib_lines().rstrip(), f".include {kit}",
         f".include {B.BIAS}", f".include {SEQ}", f".include {DIV}", f".include {ring}",
         f".param vdd={c.vdd:g} v0={v0:g} tr={F['tr']:g} ten={ten:g} vtune={vtune:.4f} "
         + " ".join(f"f{b}={f[f'b{b}']:g}" for b in range(4))
         + f" tstep={F['dt']:g} tstop={F['t_stop']:g}",
         "* divider-input load on p2..p4, n1..n4 (p1 drives div4, whose input buffer is that load)"]
    for k, p in enumerate(B.PHASES, 1):
        if p == "p1":
            continue
        L += [f"XLN{k} lo{k} {p} 0 0 sg13_lv_nmos w={PHASE_LOAD['wn']}u l={PHASE_LOAD['l']}u ng=1 m=1",
              f"XLP{k} lo{k} {p} vddl vddl sg13_lv_pmos w={PHASE_LOAD['wp']}u l={PHASE_LOAD['l']}u ng=1 m=1"]
    if kind == "even":
        L.append(".ic " + " ".join(f"v({p})=0" for p in B.PHASES))
    return "\n".join(L) + "\n"


def _need(paths):
    for p in paths:
        if not Path(p).is_file() or Path(p).stat().st_size == 0:
            raise StartError(f"{p} missing or empty (make netlist / make ring-pex / python -m ringvco.div4)")


def centring(detail: Path = B.DETAIL) -> dict:
    """{corner: (code, vtune, f)} of core3-sim's centring runs; raises if the file is missing."""
    if not Path(detail).is_file():
        raise StartError(f"{detail} missing (make core3-sim)")
    d = json.loads(Path(detail).read_text())
    out = {}
    for c, v in d.get("corners", {}).items():
        ce = v.get("centre")
        if ce and "error" not in ce and ce.get("f"):
            out[c] = (int(ce["code"]), float(ce["vtune"]), float(ce["f"]))
    return out


# ---------------------------------------------------------------- the gate
def sim(corners=("tt", "ss", "ff"), ring_kind="pex", out: Path | None = OUT,
        detail: Path | None = DETAIL) -> tuple[list, dict]:
    t0 = time.monotonic()
    ring = Path(B.RINGS[ring_kind])
    _need([DECK, B.DECK, B.BIAS, SEQ, DIV, ring])
    cs = C.load()
    cen = centring()
    rows, det, jobs, names = [], {}, [], {}
    for c in corners:
        if c not in cen:
            det[c] = dict(error="no centring point from core3-sim")
            for rid in ROWS:
                rows.append((rid, c, SOURCE, "FAILED: no centring point from core3-sim"))
            continue
        code, vt, _ = cen[c]
        for kind in KINDS:
            n = names[(c, kind)] = f"c3start_{c}_{kind}"
            jobs.append((DECK.read_text(), n, ("start.txt",),
                         {"run.inc": start_inc(cs[c], ring, code, vt, kind)}))
        for s, dv in (("lo", -PUSH["dv"]), ("hi", PUSH["dv"])):
            n = names[(c, s)] = f"c3push_{c}_{s}"
            jobs.append((B.DECK.read_text(), n, ("core.txt",),
                         {"run.inc": B.run_inc(cs[c], ring, code, vt, tstop=PUSH["t_stop"], dv_dc=dv)}))
        n = names[(c, "step")] = f"c3step_{c}"
        jobs.append((B.DECK.read_text(), n, ("core.txt",),
                     {"run.inc": B.run_inc(cs[c], ring, code, vt, tstop=STEP["t_stop"],
                                           step=(STEP["dv"], STEP["t_sw"]))}))
    dirs, errs = run_many(jobs, label="core3-start", fail_fast=False)

    def rec(c, key, fname):
        n = names[(c, key)]
        if n not in dirs:
            raise StartError(f"{n}: ngspice: {errs.get(n, 'no run')[:150]}")
        w = read_wrdata(Path(dirs[n]) / fname)
        cols = COLS if fname == "start.txt" else B.COLS
        miss = [k for k in cols if k not in w]
        if miss:
            raise StartError(f"{n}/{fname}: columns {miss} missing")
        return w

    for c in corners:
        if c not in cen:
            continue
        code, vt, f_st = cen[c]
        d = det[c] = dict(code=code, vtune=vt, f_steady=f_st)
        # static pushing
        try:
            m = {s: B.measure(Path(dirs[names[(c, s)]]), dict(B.FORM, t_stop=PUSH["t_stop"]))
                 if names[(c, s)] in dirs else None for s in ("lo", "hi")}
            for s, v in m.items():
                if v is None:
                    raise StartError(f"{names[(c, s)]}: ngspice: {errs.get(names[(c, s)], 'no run')[:150]}")
                if not v["settled"]:
                    raise StartError(f"{names[(c, s)]}: f not settled within {B.FORM['settle_tol']*100:g} %")
            d["push"] = pushing(m["lo"]["f"], m["hi"]["f"])
            d["push_f"] = [m["lo"]["f"], m["hi"]["f"]]
            rows.append(("CORE_PUSH", c, SOURCE, f"{abs(d['push']):.5g}"))
        except (StartError, MeasureError, B.BenchError, KeyError) as e:
            rows.append(("CORE_PUSH", c, SOURCE, f"FAILED: {e}"[:200]))
        # start-ups
        for kind, rid in (("ramp", "CORE_START_RAMP"), ("even", "CORE_START_EVEN")):
            try:
                w = rec(c, kind, "start.txt")
                t_start = START["tr"] if kind == "ramp" else START["ten_even"]
                fig = start_figures(w["time"], w["d1"], t_start, f_st)
                ten = START["ten_ramp"] if kind == "ramp" else START["ten_even"]
                fig.update(events(w["time"], w["v(st)"], w["v(bst)"], cs[c].vdd, ten))
                fig["vbp_minus_vd_end_mV"] = float((w["v(vbp)"][-1] - w["v(xb.vd)"][-1]) * 1e3)
                if kind == "even":
                    fig["i_off_uA"] = float(w["itot"][0] * 1e6)
                    fig["vbp_off"] = float(w["v(vbp)"][0])
                d[kind] = fig
                rows.append((rid, c, SOURCE, start_row(fig)))
            except (StartError, MeasureError, SimError, KeyError, IndexError) as e:
                rows.append((rid, c, SOURCE, f"FAILED: {e}"[:200]))
                d[kind] = dict(error=str(e))
        # supply step (report)
        try:
            w = rec(c, "step", "core.txt")
            f0 = frequency(w["time"], w["d1"], *STEP["before"])
            fa = [frequency(w["time"], w["d1"], *win) for win in STEP["after"]]
            d["step"] = dict(f_before=f0, f_after=fa,
                             push_above_pole=[(f - f0) / STEP["dv"] / 1e9 for f in fa])
        except (StartError, MeasureError, KeyError) as e:
            d["step"] = dict(error=str(e))
    order = {r: i for i, r in enumerate(ROWS)}
    rows.sort(key=lambda r: (list(corners).index(r[1]), order[r[0]]))
    summ = dict(ring=str(ring), form=FORM_NAME, START=START, PUSH=PUSH, STEP=STEP,
                start3=START3, source=SOURCE, wall_s=time.monotonic() - t0, corners=det)
    if out is not None:
        R.write(out, rows, FORM_NAME)
    if detail is not None:
        Path(detail).parent.mkdir(parents=True, exist_ok=True)
        Path(detail).write_text(json.dumps(summ, indent=1, default=float))
    for r in rows:
        print(",".join(r), file=sys.stderr)
    return rows, summ


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=("sim",))
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--ring", default="pex", choices=list(B.RINGS))
    a = ap.parse_args(argv)
    try:
        sim(tuple(C.names(a.corners)), a.ring)
    except (StartError, SimError) as e:
        print(f"ERROR core3start: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
