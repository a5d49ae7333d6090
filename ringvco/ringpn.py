"""The revision-3 ring's own phase-noise floor (RING_PN): the extracted ring3 alone, every tail gate
on one ideal NOISELESS vbp, device noise only, at the vbp for 2.44 GHz of `make ring-pex`.

    python -m ringvco.ringpn [--dut pex] [--corners ci]   -> build/results/ring3_pn.csv (form short)
                                                            build/results/ring3_pn.json (detail)
    python -m ringvco.ringpn --split tt                   # study: white noise one device group at a
                                                            time (tails, main, ff, latch), not a gate

The project's method (docs/phase_noise.md sections 1-5: trnoise sized from `.noise`, edge times,
jitter and Welch, quasi-static flicker from gate-referred sources; the white sources are trrandom
instead of trnoise, item 4), on a FLAT netlist: Magic writes
one device instance per drawn finger, with its nets split into resistor sub-nodes (p1.t7, ...).

1. Classes.  Every sg13_lv finger of the netlist is put in a class by model, finger width and
   length; the class is named by its role in the stage3 schematic (build/netlist/ring3.spice:
   the gate port inp/inn = main, skp/skn = ff (feed-forward), outp/outn = latch, vbp = tail).
   A finger that matches no schematic device stops the run (named).
2. Bias.  A clean run (committed deck sim/ring/tb_ring3.sp via ringvco.ringbench, kick start, no
   mismatch) at the corner's centring vbp from build/ring3_detail_pex.json.  One finger of each
   switching class is biased at the rising and the falling mid-level crossing of its drain (the
   phase node it drives), every terminal at its simulated voltage there; the tail at its mean
   voltages (static device).
3. `.noise` of that finger at each bias point (ringvco.pnbench.deck_noise): drain-current density,
   mean of the two crossings, fitted S_w + K_f/f^a; gate-referred density at the conducting
   crossing (the larger |Id|).
4. White noise: a copy of the netlist with one white current source drain-source per finger at
   its class's white density (ngspice trrandom, sized as trnoise's white part: ringvco.pnbench.
   white_str; trrandom because `setseed` fixes its draws and not trnoise's); a stationary
   source (over-injects while the device is off, the
   pessimistic side, docs/phase_noise.md section 1); a transient of t_set + t_rec at dt with the
   committed deck sim/ring/tb_ring3_pn.sp, which writes the 8 single-ended phases.  L_white(1 MHz)
   from the DIFFERENTIAL crossings: the rising zero crossings of p_k - n_k (k = 1..4, from the
   columns the deck writes), each pair's accumulated jitter var(N) = a + c_N N fitted over
   N = N_MIN .. N_MAX (ringvco.jitter.white_fm: the slope is the white FM, the intercept the edge
   noise that does not accumulate), L = f0^2 c / df^2, power mean of the 4 pairs
   (ringvco.jitter.combine).  Beside it, not judged: L_white_se, the period-jitter (white-FM)
   conversion of the single-ended rising edges of the 8 phases (ringvco.pnbench.analyse, the
   measure this row used before; it counts the single-ended edges' non-accumulating noise as
   white FM, adjacent periods anti-correlated, rho1_se), and Welch where the record resolves it.
5. Flicker, quasi-static: df/dVg of one finger of each class, central differences of clean
   transients with +-SENS_DVG in series with its gate (the tail: +-SENS_DVG_TAIL in series with
   the gates of all fingers of stage 1's tail, divided by their count: they share one rail);
   L_flicker = sum over classes of n_fingers (df/dVg)^2 K_f,g / f^a / (2 f^2).
6. RING_PN = L_white (+) L_flicker (power sum).  Also df/dvbp (+-SENS_DV on the ideal vbp) and
   the ring current, for the bias budget (ringvco.budget3 reads ring3_pn.json).
Every failure is named in the results (FAILED: ...), never skipped.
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
from . import jitter as J
from . import pnbench as P
from . import results as R
from . import ringbench as RB
from .measure import PHASES, MeasureError, crossings, frequency
from .ngspice import SimError, read_wrdata, run_many
from .paths import BUILD, RESULTS, ROOT

DECK_PN = ROOT / "sim" / "ring" / "tb_ring3_pn.sp"
OUT = BUILD / "ringpn"
RES_CSV = RESULTS / "ring3_pn.csv"
RES_JSON = RESULTS / "ring3_pn.json"
DETAIL = {"pex": BUILD / "ring3_detail_pex.json", "schematic": BUILD / "ring3_detail_schematic.json"}
F_OFF = 1e6
SENS_DVG = 2e-3          # V in series with one inverter finger's gate (as ringvco.pngate)
SENS_DVG_TAIL = 5e-3     # V in series with the gates of every finger of stage 1's tail
SENS_DV = 2e-3           # V on the ideal vbp
ROLE = {"inp": "main", "inn": "main", "skp": "ff", "skn": "ff", "outp": "latch", "outn": "latch",
        "vbp": "tail"}
RAILS = ("vdd", "vss", "vbp") + tuple(f"vr{k}" for k in range(1, 5))
# short form (the gate, CI and make check): clean and sensitivity runs of t_set + t_meas from a kick
# start at dt (central differences: the step's own frequency error is common to both runs);
# one noise seed, one record
# (the kick start settles within 3 periods: RING_START about 2.5; 5 ns before the record)
FORM = dict(dt=10e-12, t_clean=15e-9, t_meas=10e-9, t_set=5e-9, t_rec=100e-9, seeds=(1,), k=1.0)
LIN_K = 3.0              # `--lin C`: a second record with every white source x LIN_K (linearity, reported)
# the accumulated-jitter fit of L_white (ringvco.jitter.white_fm) on the short form's record:
# t_rec = 100 ns is about 243 periods at 2.44 GHz, about 242 periods between the differential
# crossings of each pair.  N_MIN = 3: from 3 periods up the differential crossings' accumulated
# jitter grows as a random walk; the intercept takes any edge noise below that.  N_MAX = 60, a
# quarter of the record: past it an overlapping var(N) holds few independent samples and the
# record's own mean period takes a growing share (N / 242) of the walk.  At this length the fit's
# standard error is about 1.1 dB per pair (synthetic white-FM records of 242 periods, the docstring
# of white_fm); the 4 pairs carry one walk, so their mean does not narrow it.  A record too short
# for N_MAX (fewer than 2 N_MAX periods) fails the row by name (JitterError).
N_MIN, N_MAX = 3, 60
PAIRS = tuple((f"p{k}", f"n{k}") for k in range(1, 5))


class RingPNError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlist: fingers and classes
def base(node: str) -> str:
    """Net of an extracted sub-node: p1.t7 -> p1, vss.n2 -> vss."""
    return node.split(".")[0]


def _num(s: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)(u|n|p)?", s)
    if not m:
        raise RingPNError(f"cannot read the size {s!r}")
    return float(m.group(1)) * {None: 1e6, "u": 1, "n": 1e-3, "p": 1e-6}[m.group(2)]


def schematic_classes(sch: Path) -> dict:
    """{(model, finger w um, l um): class name} from .subckt stage3 of the xschem netlist."""
    text = sch.read_text()
    ports, body = P._subckt(text, "stage3")
    out = {}
    for line in body.splitlines():
        f = line.split()
        if not f or not f[0].upper().startswith("XM") or "sg13_lv" not in line:
            continue
        kv = dict(x.split("=") for x in f[6:] if "=" in x)
        ng = int(kv.get("ng", 1))
        key = (f[5], round(_num(kv["w"]) / ng, 4), round(_num(kv["l"]), 4))
        role = ROLE.get(f[2])
        if role is None:
            raise RingPNError(f"{sch}: device {f[0]} has gate {f[2]}, not a stage3 port of a known role")
        name = f"{'n' if 'nmos' in f[5] else 'p'}_{role}"
        if out.get(key, name) != name:
            raise RingPNError(f"{sch}: two roles share the size {key}")
        out[key] = name
    if not out:
        raise RingPNError(f"{sch}: no devices in .subckt stage3")
    return out


def fingers(dut: Path, classes: dict) -> list[dict]:
    """Every sg13_lv instance line of the flat netlist: name, nodes, model, w, l, class."""
    out = []
    for line in dut.read_text().splitlines():
        f = line.split()
        if len(f) < 6 or not f[0][0] in "Xx" or not f[5].startswith("sg13_lv"):
            continue
        kv = dict(x.split("=") for x in f[6:] if "=" in x)
        key = (f[5], round(_num(kv["w"]), 4), round(_num(kv["l"]), 4))
        if key not in classes:
            raise RingPNError(f"{dut}: {f[0]} ({key}) matches no device of the stage3 schematic")
        out.append(dict(name=f[0], d=f[1], g=f[2], s=f[3], b=f[4], model=f[5], w=key[1], l=key[2],
                        cls=classes[key]))
    if not out:
        raise RingPNError(f"{dut}: no sg13_lv device lines")
    return out


def _oriented(fg: dict) -> tuple[str, str]:
    """(drain, source) nets of a finger as the circuit uses it: a switching finger's drain is the
    phase node it drives, its source the rail; a tail's drain is its stage rail vr_k."""
    d, s = base(fg["d"]), base(fg["s"])
    if fg["cls"].endswith("tail"):
        return (d, s) if d.startswith("vr") else (s, d)
    return (d, s) if d not in RAILS else (s, d)


def representative(fgs: list[dict], cls: str) -> dict:
    """One finger of the class, in stage 1 (rail vr1, or for an NMOS a drain driven by stage 1:
    p1/n1); stage 1 is the stage whose tail the sensitivity runs step."""
    for fg in fgs:
        if fg["cls"] != cls:
            continue
        d, s = _oriented(fg)
        if (cls.startswith("p") and "vr1" in (d, s)) or (cls.startswith("n") and d in ("p1", "n1")):
            return fg
    raise RingPNError(f"no finger of class {cls} in stage 1")


# ---------------------------------------------------------------- netlist copies
def _ring_body(text: str):
    m = re.search(r"^\.subckt\s+ring3\s.*?^\.ends\s*$", text, re.M | re.S | re.I)
    if not m:
        raise RingPNError("netlist has no .subckt ring3 ... .ends")
    return m


def gate_step_netlist(dut: Path, names: list[str], dv: float, out: Path) -> Path:
    """Copy of the netlist with a DC source dv in series with the gate of each finger named."""
    text = dut.read_text()
    lines = text.split("\n")
    done = set()
    for i, l in enumerate(lines):
        f = l.split()
        if f and f[0] in names and f[0] not in done:
            g, f[2] = f[2], f"gsz_{f[0]}"
            lines[i] = " ".join(f) + f"\nVGSZ_{f[0]} gsz_{f[0]} {g} dc {dv:g}"
            done.add(f[0])
    if done != set(names):
        raise RingPNError(f"{dut}: fingers {sorted(set(names) - done)} not found")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def noisy_netlist(dut: Path, fgs: list[dict], dens: dict, nt: float, out: Path, k: float = 1.0,
                  only: tuple = ()) -> Path:
    """Copy of the netlist with one white current source (pnbench.white_str) drain-source per finger at its
    class's density dens[cls] [A^2/Hz] (x k in amplitude); `only`: the classes that get one
    (study), () = every class.  Inserted before the .ends of ring3."""
    text = dut.read_text()
    m = _ring_body(text)
    add = [f"* --- white noise sources (trrandom, seeded by setseed), one per finger (ringvco.ringpn), K = {k:g}; in the order of"
           f" canonical_order, not the netlist's (ngspice draws their samples in source order)"]
    for fg in canonical_order(fgs):
        if only and fg["cls"] not in only:
            continue
        tr = P.white_str(dens[fg["cls"]], nt, k)
        add.append(f"INZ_{fg['name']} {fg['d']} {fg['s']} dc 0 {tr}")
    body = m.group(0)
    cut = body.lower().rfind(".ends")
    text = text[:m.start()] + body[:cut] + "\n".join(add) + "\n" + body[cut:] + text[m.end():]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def canonical_order(fgs: list[dict]) -> list[dict]:
    """The fingers in an order that does not depend on how the extractor listed them: by class,
    then the nets of their drain, gate, source and bulk.  (ngspice draws the sources' samples in
    source order, so a reordered device list would give other draws of the same seed; ringvco.pex
    writes the capacitors in a canonical order too, so that two builds give one netlist.)  Fingers with the
    same key are parallel fingers of one device between the same nets; among them the netlist's
    order stays."""
    return sorted(fgs, key=lambda fg: (fg["cls"],) + tuple(_oriented(fg)) + (base(fg["g"]), base(fg["b"])))


# ---------------------------------------------------------------- decks
def clean_job(name, c, dut, vbp, F):
    return RB.job(name, c, dut, vbp, "kick", 0, F["dt"], F["t_clean"])


def noise_job(name, c, dut, vbp, F, seed):
    inc = RB.run_inc(c, dut, vbp, "kick", 0, F["dt"], F["t_set"] + F["t_rec"])
    inc += f".param nseed={seed} tstart={F['t_set']:g}\n"
    if not DECK_PN.is_file():
        raise RingPNError(f"{DECK_PN} missing")
    return (DECK_PN.read_text(), name, ("ring.txt",), {"run.inc": inc})


def diff_edges_of(d: Path) -> list:
    """Rising zero crossings of p_k - n_k (k = 1..4) of a noisy record's ring.txt: 4 edge arrays."""
    w = read_wrdata(d / "ring.txt")
    miss = [f"v({x})" for pr in PAIRS for x in pr if f"v({x})" not in w]
    if miss:
        raise RingPNError(f"{d / 'ring.txt'}: no column {', '.join(miss)}")
    return [J.diff_edges(w["time"], w[f"v({p})"], w[f"v({n})"]) for p, n in PAIRS]


def white_of(d_list, k: float) -> dict:
    """L_white of the noisy records d_list (seeds) at source scale k (20 log10 k removed): the
    differential accumulated-jitter measure (judged) and the single-ended period-jitter one
    (pnbench.analyse, reported beside).  Raises (JitterError, PhaseNoiseError, ...) when a record
    cannot be analysed."""
    g = 20 * np.log10(k)
    es = [e for d in d_list for e in diff_edges_of(d)]
    names = [f"{Path(d).name} {p}-{n}" for d in d_list for p, n in PAIRS]
    cb = J.combine(es, F_OFF, N_MIN, N_MAX, names)
    se = P.analyse([P.edges_of(d) for d in d_list], k)
    pairs = [dict(L=p["L"] - g, L_err_db=p["L_err_db"], L_period=p["L_period"] - g, rho1=p["rho1"],
                  a=p["a"], sigma_e=p["sigma_e"], chi2_dof=p["chi2_dof"], n=p["n"]) for p in cb["pairs"]]
    return dict(L_white=cb["L"] - g, L_white_err_db=cb["L_err_db"], rho1=cb["rho1"],
                L_white_diff_period=cb["L_period"] - g, f0=cb["f0"], n_periods=cb["n"],
                n_min=cb["n_min"], n_max=cb["n_max"], pairs=pairs,
                L_white_se=se["L_jitter"], rho1_se=se["rho1"], se={x: v for x, v in se.items() if x not in ("f", "L")})


def f_of(d: Path, t_meas: float) -> float:
    w = read_wrdata(d / "ring.txt")
    t = w["time"]
    return frequency(t, w["d1"], t[-1] - t_meas, t[-1])


# ---------------------------------------------------------------- bias points
def bias_points(fg: dict, w: dict, c: C.Corner, vbp: float) -> list[list[float]]:
    """(vd, vg, vs, vb) of finger fg: the tail at mean voltages; a switching finger at the rising
    and the falling mid-level crossings of its drain (the phase node it drives)."""
    t = w["time"]

    def wave(n):
        n = base(n)
        if n == "vss":
            return np.zeros_like(t)
        if n == "vdd":
            return np.full_like(t, c.vdd)
        if n == "vbp":
            return np.full_like(t, vbp)
        if f"v({n})" not in w:
            raise RingPNError(f"no waveform of net {n} in the clean run")
        return w[f"v({n})"]
    d, s = _oriented(fg)
    g, b = base(fg["g"]), base(fg["b"])
    if fg["cls"].endswith("tail"):
        return [[float(np.mean(wave(n))) for n in (d, g, s, b)]]
    vd = wave(d)
    lvl = 0.5 * (vd.max() + vd.min())
    pts = []
    for rising in (True, False):
        tc = crossings(t, vd, lvl, rising)
        if len(tc) < 2:
            raise RingPNError(f"{fg['name']}: drain {d} does not switch in the clean run")
        pts.append([float(np.mean(np.interp(tc, t, wave(n)))) for n in (d, g, s, b)])
    return pts


def _dev(fg: dict) -> P.Dev:
    d, s = _oriented(fg)
    return P.Dev(fg["name"], d, base(fg["g"]), s, base(fg["b"]), fg["model"], fg["w"], fg["l"], 1, 1)


# ---------------------------------------------------------------- the gate
def centring(kind: str, corner: str) -> float:
    p = DETAIL[kind]
    if not p.is_file():
        raise RingPNError(f"{p} missing: run `make ring-{'pex' if kind == 'pex' else 'sim'}` first "
                          f"(the vbp for 2440 MHz per corner)")
    d = json.loads(p.read_text())
    if corner not in d:
        raise RingPNError(f"{p} has no corner {corner}")
    if not d[corner].get("centred") or "vbp_c" not in d[corner]:
        raise RingPNError(f"{p}: the ring is not centred on 2440 MHz at {corner}: RING_PN is a row "
                          f"at f0 = 2.44 GHz")
    return float(d[corner]["vbp_c"])


def run(kind="pex", corners=("tt", "ss", "ff"), out=RES_CSV, out_json=RES_JSON, F=None, tag="",
        lin_corners=()):
    """The gate: RING_PN per corner (source pex for the extracted ring).  Returns the detail."""
    t0 = time.monotonic()
    F = dict(FORM, **(F or {}))
    source = "pex" if kind == "pex" else "schematic"
    dut = Path(RB.DUTS[kind])
    if not dut.is_file():
        raise RingPNError(f"ring netlist {dut} missing (make ring-pex)")
    sch = RB.DUTS["schematic"]
    if not sch.is_file():
        raise RingPNError(f"{sch} missing (make netlist): the device classes are read from it")
    fgs = fingers(dut, schematic_classes(sch))
    cls_names = sorted({fg["cls"] for fg in fgs})
    count = {k: sum(fg["cls"] == k for fg in fgs) for k in cls_names}
    rep = {k: representative(fgs, k) for k in cls_names}
    tail1 = [fg["name"] for fg in fgs if fg["cls"].endswith("tail") and "vr1" in _oriented(fg)]
    cs = C.load()
    rows, det, vbp = [], {}, {}
    for c in corners:
        try:
            vbp[c] = centring(kind, c)
        except RingPNError as e:
            rows.append(("RING_PN", c, source, f"FAILED: {e}"[:200]))
            det[c] = dict(error=str(e))
    todo = [c for c in corners if c in vbp]
    lab = f"rpn{tag}_{kind}"
    # 1. clean runs
    dirs = run_many([clean_job(f"{lab}_clean_{c}", cs[c], dut, vbp[c], F) for c in todo], label=f"{lab} clean")
    # 2. .noise of one finger per class at its bias points
    bias, jobs = {}, []
    for c in todo:
        w = RB.wave(dirs[f"{lab}_clean_{c}"])
        t = w["time"]
        f0 = frequency(t, w["d1"], t[-1] - F["t_meas"], t[-1])
        det[c] = dict(vbp=vbp[c], f0_clean=f0, i_ring=float(np.mean(w["iring"][t >= t[-1] - F["t_meas"]])),
                      classes={})
        for k in cls_names:
            pts = bias_points(rep[k], w, cs[c], vbp[c])
            bias[(c, k)] = pts
            for j, v in enumerate(pts):
                jobs.append((P.deck_noise(cs[c], _dev(rep[k]), v), f"{lab}_nz_{c}_{k}_{j}", ("nz.txt", "nzg.txt")))
    nd = run_many(jobs, label=f"{lab} .noise")
    dens = {}
    for c in todo:
        dens[c] = {}
        for k in cls_names:
            ds = [nd[f"{lab}_nz_{c}_{k}_{j}"] for j in range(len(bias[(c, k)]))]
            sp = [P.read_noise(d) for d in ds]
            f = sp[0][0]
            s = np.mean([x[1] for x in sp], axis=0)
            sw, kf, a, err = P.fit_noise(f, s)
            ids = [abs(float(read_wrdata(d / "op.txt")["id"][0])) for d in ds]
            j = int(np.argmax(ids))
            fg_, sg = P.read_noise(ds[j], "nzg.txt")
            gsw, gkf, ga, gerr = P.fit_noise(fg_, sg)
            dens[c][k] = sw
            det[c]["classes"][k] = dict(n=count[k], w=rep[k]["w"], l=rep[k]["l"], finger=rep[k]["name"],
                                        bias=bias[(c, k)], id=ids, sw=sw, kf=kf, a=a, fit_err_db=err,
                                        g=dict(sw=gsw, kf=gkf, a=ga, fit_err_db=gerr))
    # 3. sensitivities and the noisy records, in one batch
    jobs, meta = [], {}
    for c in todo:
        for k in cls_names:
            names = tail1 if k.endswith("tail") else [rep[k]["name"]]
            dv = SENS_DVG_TAIL if k.endswith("tail") else SENS_DVG
            for sg in (1, -1):
                nm = f"{lab}_gs_{c}_{k}_{'p' if sg > 0 else 'm'}"
                nl = gate_step_netlist(dut, names, sg * dv, OUT / "nl" / f"{nm}.spice")
                jobs.append(clean_job(nm, cs[c], nl, vbp[c], F))
                meta[nm] = ("gs", c, k, sg, dv, len(names))
        for sg in (1, -1):
            nm = f"{lab}_vbp_{c}_{'p' if sg > 0 else 'm'}"
            jobs.append(clean_job(nm, cs[c], dut, vbp[c] + sg * SENS_DV, F))
            meta[nm] = ("vbp", c, None, sg, SENS_DV, 1)
        for kk in sorted({F["k"]} | ({LIN_K} if c in lin_corners else set())):
            nl = noisy_netlist(dut, fgs, dens[c], F["dt"], OUT / "nl" / f"{lab}_noisy_{c}_k{kk:g}.spice", kk)
            for sd in F["seeds"]:
                nm = f"{lab}_ring_{c}_k{kk:g}_s{sd}"
                jobs.append(noise_job(nm, cs[c], nl, vbp[c], F, sd))
                meta[nm] = ("ring", c, None, kk, sd, 0)
    jobs.sort(key=lambda j: meta[j[1]][0] != "ring")      # the long noisy records start first
    rd, errs = run_many(jobs, label=f"{lab} sens+noise", fail_fast=False)
    freq = {}
    for nm, m in meta.items():
        if m[0] in ("gs", "vbp") and nm in rd:
            try:
                freq[nm] = f_of(rd[nm], F["t_meas"])
            except (MeasureError, KeyError) as e:
                errs[nm] = f"no frequency: {e}"
    for c in todo:
        bad = sorted(n for n in errs if meta[n][1] == c)
        if bad:
            det[c]["errors"] = {n: errs[n][:300] for n in bad}
            rows.append(("RING_PN", c, source, f"FAILED: {len(bad)} runs failed ({bad[0]}: "
                                                 f"{errs[bad[0]][:80]})"))
            continue
        d = det[c]
        qs = {}
        for k in cls_names:
            cl = d["classes"][k]
            p_, m_ = f"{lab}_gs_{c}_{k}_p", f"{lab}_gs_{c}_{k}_m"
            dv, nstep = meta[p_][4], meta[p_][5]
            cl["dfdvg"] = (freq[p_] - freq[m_]) / (2 * dv) / nstep      # one finger
            g = cl["g"]
            qs[k] = cl["n"] * cl["dfdvg"] ** 2 * g["kf"] / F_OFF ** g["a"] / (2 * F_OFF ** 2)
        d["dfdvbp"] = (freq[f"{lab}_vbp_{c}_p"] - freq[f"{lab}_vbp_{c}_m"]) / (2 * SENS_DV)
        d["L_flicker_parts"] = {k: float(10 * np.log10(v)) for k, v in qs.items()}
        d["L_flicker"] = float(10 * np.log10(sum(qs.values())))
        est = {}
        for nm, m in meta.items():
            if m[0] == "ring" and m[1] == c:
                est.setdefault(m[3], []).append(rd[nm])
        an = {}
        for kk, ds in est.items():
            try:
                an[kk] = white_of(ds, kk)
            except Exception as e:         # a record that cannot be analysed fails the row, named
                an[kk] = dict(error=f"{type(e).__name__}: {e}")
        main = an.get(F["k"], {})
        d["white"] = {f"k{kk:g}": a_ for kk, a_ in an.items()}
        if "L_white" not in main:
            rows.append(("RING_PN", c, source, f"FAILED: no white-noise estimate: "
                                               f"{main.get('error', 'no record')}"[:200]))
            continue
        for x in ("L_white", "L_white_err_db", "rho1", "L_white_se", "rho1_se", "L_white_diff_period",
                  "n_min", "n_max", "n_periods", "f0"):
            d[x] = main[x]
        lin = [a_["L_white"] for a_ in an.values() if "L_white" in a_]
        if len(lin) > 1:
            d["lin_spread_db"] = float(max(lin) - min(lin))
        d["L_ring"] = P._dbsum(d["L_white"], d["L_flicker"])
        rows.append(("RING_PN", c, source, f"{d['L_ring']:.4g}"))
    summ = dict(kind=kind, source=source, form="short", F=F, f_off=F_OFF, counts=count,
                wall_s=time.monotonic() - t0, corners=det)
    if out is not None:
        R.write(out, rows, "short")
    if out_json is not None:
        Path(out_json).parent.mkdir(parents=True, exist_ok=True)
        Path(out_json).write_text(json.dumps(summ, indent=1))
    print_summary(summ)
    return rows, summ


def print_summary(s):
    print(f"RING_PN ({s['source']}, form {s['form']}): fingers per class {s['counts']}; "
          f"wall {s['wall_s']:.0f} s")
    for c, d in s["corners"].items():
        if "L_ring" not in d:
            print(f"  {c}: {d.get('error') or d.get('errors') or 'no estimate'}")
            continue
        parts = ", ".join(f"{k} {v:.1f}" for k, v in sorted(d["L_flicker_parts"].items(), key=lambda x: -x[1]))
        print(f"  {c}: vbp {d['vbp']:.4f} V, f0 {d['f0'] / 1e9:.4f} GHz, ring {d['i_ring'] * 1e3:.3f} mA: "
              f"L(1 MHz) {d['L_ring']:.1f} dBc/Hz = white {d['L_white']:.1f} +- {d['L_white_err_db']:.1f} "
              f"(differential, N {d['n_min']}-{d['n_max']}, rho1 {d['rho1']:.2f}; single-ended period "
              f"jitter {d['L_white_se']:.1f}, rho1 {d['rho1_se']:.2f}) (+) flicker {d['L_flicker']:.1f} "
              f"[{parts}]; df/dvbp {d['dfdvbp'] / 1e9:.2f} GHz/V"
              + (f"; K {LIN_K:g} spread {d['lin_spread_db']:.2f} dB" if "lin_spread_db" in d else ""))


# ---------------------------------------------------------------- study: white noise by group
def split(corner="tt", kind="pex", groups=("tail", "main", "ff", "latch"), seeds=(1,), F=None):
    """White-noise transients with the sources of one device group at a time (study, not a gate):
    which devices set the white part of the floor.  Needs ring3_pn.json of the gate (densities)."""
    F = dict(FORM, **(F or {}))
    s = json.loads(RES_JSON.read_text())
    d = s["corners"][corner]
    dens = {k: v["sw"] for k, v in d["classes"].items()}
    dut = Path(RB.DUTS[kind])
    fgs = fingers(dut, schematic_classes(RB.DUTS["schematic"]))
    c = C.load()[corner]
    jobs, meta = [], {}
    for g in groups:
        only = tuple(k for k in dens if k.endswith("_" + g))
        nl = noisy_netlist(dut, fgs, dens, F["dt"], OUT / "nl" / f"rpn_split_{corner}_{g}.spice", 1.0, only)
        for sd in seeds:
            nm = f"rpn_split_{corner}_{g}_s{sd}"
            jobs.append(noise_job(nm, c, nl, d["vbp"], F, sd))
            meta[nm] = g
    rd = run_many(jobs, label="rpn split")
    out = {}
    for g in groups:
        out[g] = white_of([rd[nm] for nm, gg in meta.items() if gg == g], 1.0)["L_white"]
    tot = P._dbsum(*out.values())
    print(f"white L(1 MHz) by group at {corner}: " + ", ".join(f"{g} {v:.1f}" for g, v in out.items())
          + f"; power sum {tot:.1f} (all together: {d.get('L_white', float('nan')):.1f})")
    p = OUT / f"split_{corner}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(dict(corner=corner, white=out, sum=tot, together=d.get("L_white")), indent=1))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dut", default="pex", choices=sorted(RB.DUTS))
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--split", metavar="CORNER", help="study: white noise one device group at a time")
    ap.add_argument("--lin", default="", help="corners (comma list) with a second record at K = LIN_K")
    a = ap.parse_args(argv)
    if a.split:
        split(a.split, a.dut)
        return 0
    rows, _ = run(a.dut, C.names(a.corners), lin_corners=tuple(x for x in a.lin.split(",") if x))
    return 0


if __name__ == "__main__":
    sys.exit(main())
