"""CORE_PN of the revision-3 core (issue 35): the ring's own floor (RING_PN, seeded) plus every
bias device's noise, at the centring point of `make core3-sim`.

    python -m ringvco.core3pn [--corners ci]

The gate `make core3-pn` writes build/results/core3_pn.csv (CORE_PN, source `rev3`, form `short`)
and build/results/core3_pn.json.  Per corner:
  1. df/dI: two runs of the core (sim/core3/tb_core3.sp) at the centring code and Vtune of
     build/core3_detail.json with +-IRAIL DC into each of the four rails; df/dI = (f+ - f-) /
     (2 x 4 x IRAIL), the frequency per ampere of rail current (the tails, the tune sinks and a
     test current enter the ring the same way: docs/phase_noise.md R3.1);
  2. `.noise` of the bias (deck written here): bias3 (every device of the reference, trim DAC,
     filter and tuning path, kit models with their thermal, flicker, shot and gate-leakage
     noise) driving four kit PMOS tails (the ring3 tail: 12 fingers of 8u/0.5u each) whose drains
     and the four tune sinks sit on one DC source at the centring run's mean rail voltage; the
     output is that source's current (H source, bench only).  A second deck holds vbp with an
     ideal source at the same DC level and has no tuning path: the tails' own noise, which the
     ring floor already holds.  S_bias = S_all - S_tails at 1 MHz (power difference); two more
     decks give the filtered branch alone (ideal tuning path removed) and the tuning path alone
     (ideal vbp), reported, not judged;
  3. L_bias = 10 log10(df/dI^2 S_bias / (2 f_m^2)) (white FM, quasi-static, f_m = 1 MHz);
  4. CORE_PN = RING_PN's L_ring of the same corner (build/results/ring3_pn.json, seeded
     white sources and quasi-static flicker, extracted ring at 2.44 GHz) (+) L_bias.
A missing input, a failed run, a noise output without data or a non-positive S_bias fail the
corner's row by name.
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
from .design import CORE3
from .ngspice import SimError, read_wrdata, run_many
from .paths import BUILD, RESULTS

OUT = RESULTS / "core3_pn.csv"
OUT_JSON = RESULTS / "core3_pn.json"
RING_PN = RESULTS / "ring3_pn.json"
IRAIL = 5e-6                 # A into each rail for df/dI
F_M = 1e6
TAIL = dict(w=CORE3["wt_f"] * CORE3["ngt"], l=CORE3["lt"], ng=CORE3["ngt"])   # ring3's stage tail
MODES = ("all", "tails", "filt", "tune")
K_B, Q_E = 1.380649e-23, 1.602176634e-19
I_TEST = 10e-9               # A into vbp for the pseudo-resistor's resistance (hand model input)
DV_GM = 1e-3                 # V on the ideal vbp for the tails' gm_T (hand model input)
GM_ID_MS = 8.0               # /V: gm/Id of MV and MS1-4 (L 2 um, Vov about 0.25 V), hand figure
GAMMA = 1.0                  # channel thermal-noise factor of MV and MS1-4, hand figure
MODEL_TOL_DB = 3.0           # the hand model against the simulated CORE_PN, each corner


class PNError(RuntimeError):
    pass


def _tails(prefix: str, drain: str, gate: str) -> str:
    """The four ring3 tails (kit devices, TAIL) from vdd into `drain`, gates at `gate`."""
    return "\n".join(f"X{prefix}{k} {drain} {gate} vdd vdd sg13_lv_pmos w={TAIL['w']}u l={TAIL['l']}u "
                     f"ng={TAIL['ng']} m=1" for k in range(1, 5))


def _supplies(c: C.Corner, code: int, vt_line: str) -> str:
    """Vtune, the supply and the trim bits of a bias deck."""
    b = B.bit_levels(code, c.vdd)
    return "\n".join([vt_line, f"VDD vdd 0 {c.vdd:g}"] + [f"VB{k} b{k} 0 {b[f'b{k}']:g}" for k in range(4)])


CONTROL = "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption noinit\n"


def noise_deck(c: C.Corner, mode: str, code: int, vtune: float, vr: float, vbp: float,
               bias: Path = B.BIAS) -> str:
    """.noise deck of the bias with the ring's four tails as load; output = rail current."""
    if mode not in MODES:
        raise PNError(f"mode {mode!r}: one of {MODES}")
    if mode == "all":
        dut = "XB vt b0 b1 b2 b3 0 vdd 0 vdd vbp vrs vrs vrs vrs vdd 0 bias3"
    else:
        parts = []
        if mode == "filt":
            parts += ["XREF vbn vbpr vcas vdd 0 vref",
                      "XDAC vbn vcas b0 b1 b2 b3 vd vdd 0 trim3",
                      "XF 0 vdd 0 vdd vd vbp vdd 0 filt3"]
        else:
            parts += [f"VBPX vbp 0 {vbp:.6f}"]
        if mode == "tune":
            parts += ["XREF vbn vbpr vcas vdd 0 vref",
                      "XTU vt vbn vbpr vrs vrs vrs vrs vdd 0 tune3"]
        dut = "\n".join(parts)
    return f"""* core3pn {mode}: corner {c.name}, code {code}, Vtune {vtune:.4f}, rails {vr:.4f} V
{c.lib_lines()}
.include {bias}
{dut}
{_tails("TL", "vrs", "vbp")}
VR vrs 0 {vr:.6f}
H1 out 0 VR 1
{_supplies(c, code, f"VT vt 0 dc {vtune:.6f} ac 1")}
.control
{CONTROL}op
wrdata op.txt v(vbp) i(vr)
noise v(out) VT dec 20 1e4 1e8
setplot noise1
wrdata nz.txt onoise_spectrum
.endc
.end
"""


def model_deck(c: C.Corner, code: int, vtune: float, vr: float, vbp: float, bias: Path = B.BIAS) -> str:
    """Inputs of the hand model, by simulation of the bias with the four tails: the impedance at
    vbp at 1 MHz (C_vbp), the pseudo-resistor's resistance (+I_TEST into vbp), vbp - vd (the leakage
    offset), gm_T of the tails (ideal vbp +-DV_GM) and the tune sinks' current."""
    return f"""* core3pn hand-model inputs: corner {c.name}, code {code}, Vtune {vtune:.4f}, rails {vr:.4f} V
{c.lib_lines()}
.include {bias}
XB vt b0 b1 b2 b3 0 vdd 0 vdd vbp vrs vrs vrs vrs vdd 0 bias3
{_tails("TL", "vrs", "vbp")}
VR vrs 0 {vr:.6f}
IT 0 vbp dc 0 ac 1
{_tails("TM", "vrs2", "vbq")}
VR2 vrs2 0 {vr:.6f}
VQ vbq 0 {vbp:.6f}
{_supplies(c, code, f"VT vt 0 {vtune:.6f}")}
.control
{CONTROL}op
let v0 = v(vbp) - v(xb.vd)
let ir0 = i(vr)
let it0 = i(vr2)
print v0 ir0 it0 > op0.txt
alter IT dc={I_TEST:g}
alter VQ dc={vbp + DV_GM:.6f}
op
let v1 = v(vbp) - v(xb.vd)
let it1 = i(vr2)
print v1 it1 > op1.txt
alter VQ dc={vbp - DV_GM:.6f}
op
let it2 = i(vr2)
print it2 > op2.txt
alter IT dc=0
alter VQ dc={vbp:.6f}
ac lin 1 1e6 1e6
let zr = real(v(vbp))
let zi = imag(v(vbp))
print zr zi > ac.txt
.endc
.end
"""


def _printed(ps, names) -> dict:
    """Values of `print a b > file` lines ('a = 1.0e-3') from one file or several."""
    ps = [ps] if isinstance(ps, (str, Path)) else list(ps)
    out = {}
    for p in ps:
        if not Path(p).is_file():
            raise PNError(f"{p}: missing")
    for line in "\n".join(Path(p).read_text() for p in ps).splitlines():
        m = line.split("=")
        if len(m) == 2 and m[0].strip() in names:
            try:
                out[m[0].strip()] = float(m[1].split()[0])
            except ValueError as e:
                raise PNError(f"{p}: unparsable line {line!r}") from e
    miss = [n for n in names if n not in out]
    if miss:
        raise PNError(f"{ps}: {miss} not printed")
    return out


def hand_model(c: C.Corner, d: dict, op: dict, ac: dict, s_tails: float) -> dict:
    """The budget model as hand formulas, white FM at 1 MHz, rail-current densities [A^2/Hz]:
      filter: the pseudo-resistor's thermal noise 4kT/R into the vbp node, the gate-leakage shot
        noise 2 q I_leak (I_leak = offset / R), both across Z_vbp = 1/(j w C_vbp), times gm_T^2;
      tune: R_t's thermal noise reaches the four sinks through MV (each copy 1:1): 16 x 4kT/R_t,
        with R_t = (VDD - Vtune) / I_MV; MV's channel noise likewise 16 x, each sink's own 4 x 1:
        20 x 4 kT gamma (gm/Id) I_MV; the OTA, every flicker term and the reference/DAC/diode
        noise through the filter are left out (named in the docs)."""
    kt4 = 4 * K_B * (c.temp_c + 273.15)
    w = 2 * np.pi * F_M
    r = (op["v1"] - op["v0"]) / I_TEST                       # pseudo-resistor, small signal
    i_leak = op["v0"] / r
    z = abs(complex(ac["zr"], ac["zi"]))
    c_vbp = 1 / (w * z)
    gm_t = abs(op["it1"] - op["it2"]) / (2 * DV_GM)
    s_filt = gm_t ** 2 * z ** 2 * (kt4 / r + 2 * Q_E * i_leak)
    i_mv = abs(op["it0"] - op["ir0"]) / 4                     # the four sinks' current, per rail
    r_t = (c.vdd - d["vtune"]) / i_mv
    s_tune = 16 * kt4 / r_t + 20 * kt4 * GAMMA * GM_ID_MS * i_mv
    lb = L_of(d["dfdi"], s_filt + s_tune)
    return dict(R_pseudo=r, I_leak=i_leak, C_vbp=c_vbp, gm_T=gm_t, I_sink=i_mv, R_t=r_t,
                S_filter=s_filt, S_tune=s_tune, L_filter=L_of(d["dfdi"], s_filt),
                L_tune=L_of(d["dfdi"], s_tune), L_bias=lb, L_core=dbsum(d["L_ring"], lb))


def agreement(det: dict, tol: float = MODEL_TOL_DB) -> dict:
    """{corner: (model - simulation in dB, within tol)} of the hand model against the simulated
    CORE_PN; a corner without both figures raises."""
    out = {}
    for c, d in det.items():
        if "L_core" not in d or "model" not in d:
            raise PNError(f"{c}: no simulated CORE_PN or no hand model")
        diff = d["model"]["L_core"] - d["L_core"]
        out[c] = (diff, abs(diff) <= tol)
    return out


def density(d: Path, f=F_M) -> float:
    """Output current density [A^2/Hz] at f from nz.txt (log interpolation)."""
    p = Path(d) / "nz.txt"
    if not p.is_file() or p.stat().st_size == 0:
        raise PNError(f"{p}: no noise output")
    try:
        w = read_wrdata(p)
    except SimError as e:
        raise PNError(f"{p}: {e}") from e
    if "frequency" not in w or "onoise_spectrum" not in w or len(w["frequency"]) < 5:
        raise PNError(f"{p}: no noise spectrum")
    fr, s = w["frequency"], w["onoise_spectrum"] ** 2
    if not (fr.min() <= f <= fr.max()) or not np.all(np.isfinite(s)):
        raise PNError(f"{p}: spectrum does not cover {f:g} Hz or is not finite")
    return float(10 ** np.interp(np.log10(f), np.log10(fr), np.log10(s)))


def L_of(dfdi: float, s: float, fm=F_M) -> float:
    if not (s > 0 and np.isfinite(s) and np.isfinite(dfdi)):
        raise PNError(f"S = {s!r}, df/dI = {dfdi!r}: no phase-noise figure")
    return float(10 * np.log10(dfdi ** 2 * s / (2 * fm ** 2)))


def dbsum(*ls: float) -> float:
    return float(10 * np.log10(sum(10 ** (x / 10) for x in ls)))


def run(corners=("tt", "ss", "ff"), out=OUT, out_json=OUT_JSON, detail=B.DETAIL, ring_pn=RING_PN,
        ring_kind="pex", tag=""):
    t0 = time.monotonic()
    cs = C.load()
    rows, det = [], {}
    try:
        dj = json.loads(Path(detail).read_text())["corners"]
    except (OSError, ValueError, KeyError) as e:
        raise PNError(f"{detail}: no centring points ({e}); run make core3-sim") from e
    try:
        rj = json.loads(Path(ring_pn).read_text())["corners"]
    except (OSError, ValueError, KeyError) as e:
        raise PNError(f"{ring_pn}: no ring floor ({e}); run make ring-pn") from e
    ring = Path(B.RINGS[ring_kind])
    lab = f"core3pn{tag}"
    todo, jobs = {}, []
    for c in corners:
        cen = dj.get(c, {}).get("centre")
        if not cen or "error" in cen:
            rows.append(("CORE_PN", c, B.SOURCE, f"FAILED: no centring point from core3-sim"))
            continue
        if "L_ring" not in rj.get(c, {}):
            rows.append(("CORE_PN", c, B.SOURCE, f"FAILED: no RING_PN floor for {c}"))
            continue
        code, vt = int(cen["code"]), float(cen["vtune"])
        vr, vbp = float(np.mean(cen["vr"])), float(cen["vbp"])
        todo[c] = dict(code=code, vtune=vt, vr=vr, vbp=vbp, f0=cen["f"], L_ring=rj[c]["L_ring"],
                       ring_white=rj[c].get("L_white"), ring_white_se=rj[c].get("L_white_se"),
                       ring_flicker=rj[c].get("L_flicker"))
        if todo[c]["ring_white_se"] is not None and todo[c]["ring_flicker"] is not None:
            # the floor with the single-ended period-jitter figure (reported beside, not judged)
            todo[c]["L_ring_se"] = dbsum(todo[c]["ring_white_se"], todo[c]["ring_flicker"])
        for sg in (1, -1):
            jobs.append(B.job(f"{lab}_{c}_i{'p' if sg > 0 else 'm'}", cs[c], ring, code, vt, sg * IRAIL))
        for mode in MODES:
            jobs.append((noise_deck(cs[c], mode, code, vt, vr, vbp), f"{lab}_{c}_nz_{mode}", ("nz.txt", "op.txt")))
        jobs.append((model_deck(cs[c], code, vt, vr, vbp), f"{lab}_{c}_model", ("op0.txt", "op1.txt", "op2.txt", "ac.txt")))
    dirs, errs = run_many(jobs, label=lab, fail_fast=False)
    for c, d in todo.items():
        det[c] = d
        try:
            bad = [n for n in errs if n.startswith(f"{lab}_{c}_")]
            if bad:
                raise PNError(f"{len(bad)} runs failed ({bad[0]}: {errs[bad[0]][:120]})")
            mp = B.measure(dirs[f"{lab}_{c}_ip"])
            mm = B.measure(dirs[f"{lab}_{c}_im"])
            if not (mp["settled"] and mm["settled"] and mp["f"] > 0 and mm["f"] > 0):
                raise PNError("a df/dI run did not settle or oscillate")
            d["dfdi"] = (mp["f"] - mm["f"]) / (2 * 4 * IRAIL)          # Hz/A of total rail current
            s = {m: density(dirs[f"{lab}_{c}_nz_{m}"]) for m in MODES}
            d["S"] = s
            d["S_bias"] = s["all"] - s["tails"]
            d["L_bias"] = L_of(d["dfdi"], d["S_bias"])
            d["L_tails"] = L_of(d["dfdi"], s["tails"])
            for m in ("filt", "tune"):
                d[f"L_{m}"] = L_of(d["dfdi"], s[m] - s["tails"]) if s[m] > s["tails"] else None
            d["L_core"] = dbsum(d["L_ring"], d["L_bias"])
            if "L_ring_se" in d:
                d["L_core_se"] = dbsum(d["L_ring_se"], d["L_bias"])
            md = dirs[f"{lab}_{c}_model"]
            d["model"] = hand_model(cs[c], d, _printed([md / f"op{k}.txt" for k in range(3)],
                                                       ("v0", "v1", "it1", "it2", "ir0", "it0")),
                                    _printed(md / "ac.txt", ("zr", "zi")), s["tails"])
            d["model_minus_sim_db"] = d["model"]["L_core"] - d["L_core"]
            rows.append(("CORE_PN", c, B.SOURCE, f"{d['L_core']:.4g}"))
        except (PNError, B.BenchError, KeyError, ValueError) as e:
            d["error"] = str(e)
            rows.append(("CORE_PN", c, B.SOURCE, f"FAILED: {e}"[:200]))
    rows.sort(key=lambda r: list(corners).index(r[1]))
    summ = dict(form="short", f_m=F_M, irail=IRAIL, wall_s=time.monotonic() - t0, corners=det)
    if out is not None:
        R.write(out, rows, "short")
    if out_json is not None:
        Path(out_json).parent.mkdir(parents=True, exist_ok=True)
        Path(out_json).write_text(json.dumps(summ, indent=1, default=float))
    for c, d in det.items():
        if "L_core" in d:
            print(f"{c}: code {d['code']} Vtune {d['vtune']:.3f} V, df/dI {d['dfdi']/1e12:.3f} MHz/uA, "
                  f"L_ring {d['L_ring']:.2f}, L_bias {d['L_bias']:.2f} (filter {d['L_filt']}, tune "
                  f"{d['L_tune']}), CORE_PN {d['L_core']:.2f} dBc/Hz (with the single-ended white figure "
                  f"{d.get('L_core_se', float('nan')):.2f}); hand model {d['model']['L_core']:.2f} "
                  f"(filter {d['model']['L_filter']:.2f}, tune {d['model']['L_tune']:.2f}; R {d['model']['R_pseudo']/1e6:.2f} "
                  f"MOhm, C_vbp {d['model']['C_vbp']*1e12:.2f} pF, gm_T {d['model']['gm_T']*1e3:.2f} mS, "
                  f"I_leak {d['model']['I_leak']*1e9:.2f} nA)")
    for r in rows:
        print(" ".join(str(x) for x in r))
    return rows, summ


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corners", default="ci")
    a = ap.parse_args(argv)
    try:
        run(tuple(C.names(a.corners)))
    except (PNError, B.BenchError, SimError) as e:
        print(f"ERROR core3pn: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
