"""Benches of the revision-3 core (issue 35, core revision 3 step 2b): the extracted ring3
driven by its bias (bias3: reference, 4-bit trim, filter, tuning path; xschem netlist).

    python -m ringvco.core3bench sim [--corners ci] [--ring pex|schematic]
    python -m ringvco.core3bench --example        # rewrite sim/core3/run_example.inc

The gate `make core3-sim` runs the committed deck sim/core3/tb_core3.sp once per (code, Vtune)
with a run.inc written here, at tt/ss/ff, and writes build/results/core3.csv (source `rev3`:
the revision-3 core, ring extracted, bias at schematic level) with CORE_BAND, CORE_OVERLAP,
CORE_FINE, CORE_KVCO_RATIO and CORE_IDD, and the detail build/core3_detail.json (every tuning
point, the centring point, the leakage offset vd - vbp) that `make core3-pn` reads.

Form `short` (one form at both levels; counts only):
  1. every code 0..15 at Vtune 0.3 and 0.9 V (the band edges);
  2. every code whose band touches 2400-2480 MHz at the 7 points 0.3, 0.4, ... 0.9 V
     (CORE_KVCO_RATIO: 'df/dVtune at 7 points');
  3. the centring code (band centre nearest 2440 MHz) at the Vtune for 2440 MHz (interpolated on
     its 7 points): CORE_IDD, the core's whole supply current (bias, reference and ring).
Each run: kick start (.ic), 10 ns at 10 ps, f and currents over the last 4 ns; the 4 ns before
must give f within 0.5 % (a run that has not settled fails its rows by name, never feeds a row).
A run that ngspice cannot finish fails the rows by name; a point that does not oscillate is a
measured result (f = 0: a band of zero width).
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
from .design import PHASE_LOAD
from .measure import MeasureError, frequency, mean_current
from .ngspice import SimError, read_wrdata, run_many
from .paths import BUILD, RESULTS, ROOT

DECK = ROOT / "sim" / "core3" / "tb_core3.sp"
EXAMPLE = ROOT / "sim" / "core3" / "run_example.inc"
BIAS = BUILD / "netlist" / "bias3.spice"
RINGS = {"pex": BUILD / "pex" / "ring3_rc.spice", "schematic": BUILD / "netlist" / "ring3.spice"}
OUT = RESULTS / "core3.csv"
DETAIL = BUILD / "core3_detail.json"
SOURCE = "rev3"
FORM_NAME = "short"
FORM = dict(dt=10e-12, t_stop=10e-9, t_meas=4e-9, settle_tol=0.005)
VT7 = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
from .model import F_C, F_HI, F_LO      # the band, defined once (ringvco.model)
CENTRE_TOL = 0.005          # the centring run within 0.5 % of 2440 MHz
CODES = tuple(range(16))
PHASES = ("p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4")
COLS = ["d1", "itot", "v(vbp)", "v(xb.vd)", "v(vr1)", "v(vr2)", "v(vr3)", "v(vr4)", "v(xb.xtune.nx)"]
from .brief import CORE3_ROWS as ROWS  # the rows this gate writes (one place)


class BenchError(RuntimeError):
    pass


def bit_levels(code: int, vdd: float) -> dict:
    if not 0 <= int(code) <= 15:
        raise BenchError(f"trim code {code}: 0..15")
    return {f"b{b}": (vdd if (int(code) >> b) & 1 else 0.0) for b in range(4)}


def run_inc(c: C.Corner, ring: Path, code: int, vtune: float, irail: float = 0.0,
            tstep: float = FORM["dt"], tstop: float = FORM["t_stop"], bias: Path = BIAS,
            dv_dc: float = 0.0, step: tuple = (0.0, 1.0)) -> str:
    """dv_dc: the core supply VDD this far from the corner's (the divider load, the bits and en
    stay at the corner's supply); step = (dvdd, tsw): VDD steps by dvdd at tsw (20 ps edge)."""
    b = bit_levels(code, c.vdd)
    lines = [f"* run.inc of sim/core3/tb_core3.sp (ringvco.core3bench): corner {c.name}, ring "
             f"{Path(ring).name}, code {code}, Vtune {vtune:.4f} V, rail current {irail:g} A"
             + (f", VDD {dv_dc * 1e3:+.0f} mV" if dv_dc else "")
             + (f", VDD step {step[0] * 1e3:+.0f} mV at {step[1] * 1e9:g} ns" if step[0] else ""),
             c.lib_lines().rstrip(),
             f".include {bias}",
             f".include {ring}",
             f".param vdd={c.vdd + dv_dc:g} vddl={c.vdd:g} vtune={vtune:.4f} b0={b['b0']:g} "
             f"b1={b['b1']:g} b2={b['b2']:g} b3={b['b3']:g} irail={irail:g} tstep={tstep:g} "
             f"tstop={tstop:g} dvdd={step[0]:g} tsw={step[1]:g}",
             "* divider-input load on every phase (ringvco.design.PHASE_LOAD)"]
    for k, p in enumerate(PHASES, 1):
        lines += [f"XLN{k} lo{k} {p} 0 0 sg13_lv_nmos w={PHASE_LOAD['wn']}u l={PHASE_LOAD['l']}u ng=1 m=1",
                  f"XLP{k} lo{k} {p} vddl vddl sg13_lv_pmos w={PHASE_LOAD['wp']}u l={PHASE_LOAD['l']}u ng=1 m=1"]
    lines.append(f".ic v(p1)=0 v(n1)={0.7 * c.vdd:.3f}")
    return "\n".join(lines) + "\n"


def job(name, c, ring, code, vtune, irail=0.0, F=FORM):
    for p in (DECK, BIAS, Path(ring)):
        if not Path(p).is_file() or Path(p).stat().st_size == 0:
            raise BenchError(f"{p} missing or empty (make netlist / make ring-pex)")
    return (DECK.read_text(), name, ("core.txt",),
            {"run.inc": run_inc(c, ring, code, vtune, irail, F["dt"], F["t_stop"])})


def example() -> str:
    """run_example.inc: tt, the schematic netlists (paths from a run folder build/hand), code 5,
    Vtune 0.6 V, 10 ns at 10 ps."""
    c = C.load()["tt"]
    return run_inc(c, Path("../../build/netlist/ring3.spice"), 5, 0.6,
                   bias=Path("../../build/netlist/bias3.spice"))


# ---------------------------------------------------------------- measurements
def measure(d: Path, F=FORM) -> dict:
    """f over the last t_meas (0 if the core does not oscillate there), the f of the window
    before (settling), supply current, vbp, vd, the rails and nx, means over the last t_meas."""
    w = read_wrdata(Path(d) / "core.txt")
    miss = [k for k in COLS if k not in w]
    if miss:
        raise BenchError(f"{Path(d) / 'core.txt'}: columns {miss} missing")
    t = w["time"]
    t1 = t[-1]
    t0 = t1 - F["t_meas"]
    if t0 - F["t_meas"] < 0:
        raise BenchError(f"{d}: record of {t1*1e9:.2f} ns is shorter than two windows")
    m = t >= t0
    out = dict(itot=mean_current(t, w["itot"], t0, t1), vbp=float(np.mean(w["v(vbp)"][m])),
               vd=float(np.mean(w["v(xb.vd)"][m])), nx=float(np.mean(w["v(xb.xtune.nx)"][m])),
               vr=[float(np.mean(w[f"v(vr{k})"][m])) for k in range(1, 5)])
    try:
        f = frequency(t, w["d1"], t0, t1)
    except MeasureError as e:
        return dict(out, f=0.0, f_prev=0.0, settled=True, stopped=str(e))
    try:
        fp = frequency(t, w["d1"], t0 - F["t_meas"], t0)
    except MeasureError:
        fp = 0.0
    return dict(out, f=f, f_prev=fp, settled=bool(fp > 0 and abs(f - fp) <= F["settle_tol"] * f))


def metrics(curves: dict, f_lo=F_LO, f_hi=F_HI, f_c=F_C) -> dict:
    """The table's band rows from tuning curves {code: {vtune: f}} (every code at 0.3 and 0.9 V;
    the used codes at the 7 points): cover (codes whose band covers f_lo..f_hi), the worst
    adjacent overlap (f_hi(k) - f_lo(k+1)) / (f_hi(k) - f_lo(k)) in % (a band of zero or negative
    width counts 0 %), the used codes (band touching f_lo..f_hi; if none, the code whose band
    centre is nearest f_c), the worst fine range f(0.9) - f(0.3) over them in MHz, the worst KVCO
    max/min over them (slopes between adjacent points; a non-positive slope gives inf), the
    centring code (band centre nearest f_c)."""
    codes = sorted(curves)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise BenchError(f"codes {codes}: every code from 0 needed")
    lo = np.array([curves[k][min(curves[k])] for k in codes], float)
    hi = np.array([curves[k][max(curves[k])] for k in codes], float)
    if not np.all(np.isfinite(lo)) or not np.all(np.isfinite(hi)):
        raise BenchError("a band edge is not finite")
    cover = int(np.sum((lo <= f_lo) & (hi >= f_hi)))
    ov = [((hi[k] - lo[k + 1]) / (hi[k] - lo[k]) if hi[k] > lo[k] else 0.0) for k in range(len(codes) - 1)]
    overlap = float(min(ov)) * 100
    used = [k for k in codes if hi[k] >= f_lo and lo[k] <= f_hi]
    if not used:
        used = [int(np.argmin(abs((lo + hi) / 2 - f_c)))]
    fine = float(min(hi[k] - lo[k] for k in used)) / 1e6
    ratios = {}
    for k in used:
        v = np.array(sorted(curves[k]))
        if len(v) < 3:
            raise BenchError(f"code {k}: {len(v)} Vtune points, a used code needs the 7-point curve")
        f = np.array([curves[k][x] for x in v])
        kv = np.diff(f) / np.diff(v)
        ratios[k] = float(kv.max() / kv.min()) if kv.min() > 0 else float("inf")
    centre = int(np.argmin(abs((lo + hi) / 2 - f_c)))
    return dict(cover=cover, overlap=overlap, overlaps=[float(x) * 100 for x in ov], used=used,
                fine=fine, ratio=float(max(ratios.values())), ratios=ratios, centre=centre,
                lo=lo.tolist(), hi=hi.tolist())


def vtune_for(curve: dict, f_target=F_C) -> float:
    """Vtune where a monotonic 7-point curve crosses f_target (linear between points)."""
    v = np.array(sorted(curve))
    f = np.array([curve[x] for x in v])
    if not np.all(np.diff(f) > 0):
        raise BenchError("the centring code's tuning curve is not monotonic")
    if not f[0] <= f_target <= f[-1]:
        raise BenchError(f"the centring code's band {f[0]/1e9:.4f}-{f[-1]/1e9:.4f} GHz does not hold "
                         f"{f_target/1e9:.3f} GHz")
    return float(np.interp(f_target, f, v))


# ---------------------------------------------------------------- the gate
def sim(corners=("tt", "ss", "ff"), ring_kind="pex", out: Path | None = OUT,
        detail: Path | None = DETAIL, F=None, tag="") -> tuple[list, dict]:
    t0 = time.monotonic()
    F = dict(FORM, **(F or {}))
    ring = Path(RINGS[ring_kind])
    cs = C.load()
    lab = f"core3{tag}_{ring_kind}"
    rows, det = [], {}

    def name(c, code, vt):
        return f"{lab}_{c}_c{code}_v{vt:.3f}"

    def batch(pts, label):
        jobs = [job(name(c, k, v), cs[c], ring, k, v, F=F) for c, k, v in pts]
        dirs, errs = run_many(jobs, label=label, fail_fast=False)
        res = {}
        for c, k, v in pts:
            nm = name(c, k, v)
            if nm not in dirs:
                res[(c, k, v)] = dict(error=f"ngspice: {errs.get(nm, 'no run')[:200]}")
                continue
            try:
                res[(c, k, v)] = measure(dirs[nm], F)
            except (BenchError, MeasureError, KeyError, ValueError) as e:
                res[(c, k, v)] = dict(error=f"{type(e).__name__}: {e}"[:200])
        return res

    def fail(c, why):
        for rid in ROWS:
            rows.append((rid, c, SOURCE, f"FAILED: {why}"[:200]))

    pts = {}
    pts.update(batch([(c, k, v) for c in corners for k in CODES for v in (VT7[0], VT7[-1])],
                     f"{lab} band edges"))
    bad = {}
    for c in corners:
        errs = [(k, v, p["error"]) for (cc, k, v), p in pts.items() if cc == c and "error" in p]
        unset = [(k, v) for (cc, k, v), p in pts.items() if cc == c and "error" not in p and not p["settled"]]
        if errs:
            bad[c] = f"{len(errs)} band-edge runs failed (code {errs[0][0]} Vtune {errs[0][1]}: {errs[0][2]})"
        elif unset:
            bad[c] = f"{len(unset)} band-edge runs not settled within {F['settle_tol']*100:g} % (code {unset[0][0]} Vtune {unset[0][1]})"
    mets = {}
    for c in corners:
        if c in bad:
            continue
        curves = {k: {v: pts[(c, k, v)]["f"] for v in (VT7[0], VT7[-1])} for k in CODES}
        pre = metrics({k: {**cv, 0.6: (cv[0.3] + cv[0.9]) / 2} for k, cv in curves.items()})
        mets[c] = pre["used"]
    inner = [(c, k, v) for c in mets for k in mets[c] for v in VT7[1:-1]]
    pts.update(batch(inner, f"{lab} 7-point curves"))
    cen = {}
    for c in corners:
        d = det[c] = {}
        if c in bad:
            fail(c, bad[c])
            d["error"] = bad[c]
            continue
        curves = {k: {v: pts[(c, k, v)]["f"] for v in (VT7[0], VT7[-1])} for k in CODES}
        errs = []
        for k in mets[c]:
            for v in VT7[1:-1]:
                p = pts[(c, k, v)]
                if "error" in p:
                    errs.append(f"code {k} Vtune {v}: {p['error']}")
                elif not p["settled"]:
                    errs.append(f"code {k} Vtune {v}: not settled")
                else:
                    curves[k][v] = p["f"]
        d["points"] = [dict(code=k, vtune=v, **pts[(c, k, v)]) for (cc, k, v) in sorted(pts) if cc == c]
        if errs:
            fail(c, f"{len(errs)} 7-point runs failed ({errs[0]})")
            d["error"] = errs
            continue
        m = metrics(curves)
        d["metrics"] = m
        d["curves"] = {str(k): {f"{v:.2f}": f for v, f in sorted(cv.items())} for k, cv in curves.items()}
        rows += [("CORE_BAND", c, SOURCE, f"{m['cover']}"),
                 ("CORE_OVERLAP", c, SOURCE, f"{m['overlap']:.4g}"),
                 ("CORE_FINE", c, SOURCE, f"{m['fine']:.4g}"),
                 ("CORE_KVCO_RATIO", c, SOURCE, f"{m['ratio']:.4g}")]
        try:
            if m["centre"] not in curves or len(curves[m["centre"]]) < 7:
                raise BenchError(f"centring code {m['centre']} has no 7-point curve (its band "
                                 f"does not touch 2400-2480 MHz)")
            cen[c] = (m["centre"], vtune_for(curves[m["centre"]]))
        except BenchError as e:
            rows.append(("CORE_IDD", c, SOURCE, f"FAILED: {e}"[:200]))
            d["centring_error"] = str(e)
    res = batch([(c, k, v) for c, (k, v) in cen.items()], f"{lab} centring")
    for c, (k, v) in cen.items():
        p = res[(c, k, v)]
        d = det[c]
        d["centre"] = dict(code=k, vtune=v, **p)
        if "error" in p or not p["settled"]:
            rows.append(("CORE_IDD", c, SOURCE, f"FAILED: centring run {p.get('error', 'not settled')}"[:200]))
        elif abs(p["f"] / F_C - 1) > CENTRE_TOL:
            rows.append(("CORE_IDD", c, SOURCE, f"FAILED: centring run at {p['f']/1e9:.4f} GHz, not within "
                                                f"{CENTRE_TOL*100:g} % of 2.44 GHz"))
        else:
            d["leak_offset_mV"] = (p["vbp"] - p["vd"]) * 1e3
            rows.append(("CORE_IDD", c, SOURCE, f"{p['itot'] * 1e3:.4g}"))
    order = {r: i for i, r in enumerate(ROWS)}
    rows.sort(key=lambda r: (list(corners).index(r[1]), order[r[0]]))
    summ = dict(ring=str(ring), bias=str(BIAS), form=FORM_NAME, F=F, source=SOURCE,
                wall_s=time.monotonic() - t0, corners=det)
    if out is not None:
        R.write(out, rows, FORM_NAME)
    if detail is not None:
        Path(detail).parent.mkdir(parents=True, exist_ok=True)
        Path(detail).write_text(json.dumps(summ, indent=1, default=float))
    for r in rows:
        print(" ".join(str(x) for x in r))
    print(f"[core3] {time.monotonic() - t0:.0f} s", file=sys.stderr)
    return rows, summ


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("what", nargs="?", choices=("sim",))
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--ring", default="pex", choices=tuple(RINGS))
    ap.add_argument("--example", action="store_true", help="write sim/core3/run_example.inc")
    a = ap.parse_args(argv)
    if a.example:
        EXAMPLE.write_text(example())
        print(f"wrote {EXAMPLE}")
        return 0
    if a.what is None:
        ap.error("sim (or --example)")
    try:
        sim(tuple(C.names(a.corners)), a.ring)
    except (BenchError, SimError) as e:
        print(f"ERROR core3bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
