"""Phase noise of the ring core by transient noise (trnoise sources sized from `.noise`).

    python -m ringvco.pnbench [--corners ci|full|tt,ss] [--form short|full] [--map-only]

ngspice has no PSS/pnoise, and a transient has no device noise.  The method:

1. Noise mapping (`noise_map`).  Every transistor of the delay stage (and its ring current
   source MSRC) is grouped into a device class by its kit model and size, read from the
   `stage` subcircuit of the xschem netlist (so a change of ringvco.design.CORE is
   followed).  Each class is biased at its terminal voltages in the oscillating ring
   (clean transient `clean_<c>`): supply/rail nodes at their mean values (vdd, vr, vbp), every
   switching node at the transition level vr/2 (gate = drain = vr/2: the inverter trip
   point, where the stage's impulse sensitivity is largest).  `.noise` gives the drain
   current noise density S_id(f) (drain held by a voltage source, H-source read-out);
   S_id = S_w + K_f/f^a is fitted on 1 kHz - 1 GHz.
   Mapping to a `trnoise(NA NT NALPHA NAMP)` current source drain-source (ngspice:
   white samples rms NA every NT, linearly interpolated; Kasdin 1/f^a generator with
   variance NAMP^2):
       single-sided white density       S_w   = 2 NA^2 NT          ->  NA   = sqrt(S_w/(2 NT))
       single-sided 1/f^a density       K_f/f^a = 2 NAMP^2 NT^(1-a)/(2 pi f)^a
                                                        ->  NAMP = sqrt(K_f (2 pi)^a / (2 NT^(1-a)))
   (a = 1: S = NAMP^2/(pi f)).  `verify_map` checks it: a transient of the same biased
   device, noiseless model plus its trnoise source, Welch PSD of the drain current, against
   the `.noise` density in several bands, tolerance MAP_TOL_DB.
   Cyclostationarity: the ring devices switch, so their noise is modulated; the
   stationary source at the transition bias is applied all the time.  It is exact where
   the impulse sensitivity is large (the transition) and over-injects while the device is
   off (there the node is held by the other device and the sensitivity is small); the
   time-averaged bias gives a density lower by AVG_NOTE (printed per class), which bounds
   the error on the pessimistic side.
   Bias noise: v(vbp) (gate of the four MSRC) is common to the ring; its noise density
   is taken from `.noise` of the whole core at its DC operating point, fitted with a
   low-pass (S_w + K_f/f)/(1+(f/f_p)^2) and injected in series with the ring's vbp pin by a
   trnoise voltage through an RC filter.

   Device flicker (quasi-static term, `L_quasistatic`): by default (device_noise "gate") the
   noise of each ring transistor is a voltage in series with its gate, density S_id/gm^2 at
   its conducting crossing (`.noise` inoise, same run), times (df/dVg)^2 from +-SENS_DVG in
   series with the gate of one device of one stage.  The gate source is modulated by the
   device's own gm(t), as the real noise is; a stationary drain-source current (device_noise
   "drain", the first method: crossing-mean drain density x (df/dI_DC)^2) also acts while the
   device is off and over-predicted a direct transient by ~7 dB (docs/phase_noise.md sec. 5).

2. Ring bench (`deck_ring`): the vco_core netlist with the sources added by a netlist
   post-process (in `.subckt stage`: one source per transistor, so the four stage
   instances get independent streams), at the centring code and the Vtune for 2.44 GHz
   (from build/bench_detail.json written by `make sim`).  Every rising edge of each of
   the 8 phases (crossing of its own mid-level) is written, and ringvco.phasenoise gives
   L(f) by Welch and by the period-jitter (white-FM) conversion.

3. Short and full forms.  Every noise amplitude is multiplied by K (power by K^2); in the
   linear regime L(f) - 20 log K is independent of K, which the short form checks at two
   K values at tt (LIN_TOL_DB).  L(1 MHz) is obtained
     * by Welch: S_phi averaged over the 8 phases and the seeds, power-law fit in the
       band [3 RBW, F_FIT_HI]; the slope must be -2 within SLOPE_TOL (white FM), then
       extrapolated to 1 MHz along f^-2;
     * by the jitter conversion L = f0^3 sigma_T^2 / df^2 (white FM) at 1 MHz.
   Flicker (1/f^3 region) is NOT included by either extrapolation; the flicker sources are
   in the transient, but a record of a few us cannot resolve offsets where they dominate.
   The full form (`make pn`) records longer (and more seeds) and is the reference the
   short form is compared with (docs/phase_noise.md).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from . import corners as C
from . import results as R
from . import phasenoise as pn
from .benches import KICK, _common
from .measure import PHASES, crossings, frequency
from .ngspice import CONTROL_HEAD, SimError, read_wrdata, reused, run_many
from .paths import BUILD, DOCS, RESULTS

K_BOLTZ = 1.380649e-23
MAP_TOL_DB = 1.0            # .noise vs trnoise transient, per band
LIN_TOL_DB = 1.0            # L - 20 log K at two K values
SLOPE_TOL = 0.25            # fitted Welch slope vs -2 (white FM)
F_FIT = (1e3, 1e9)          # .noise fit band of the devices
F_OFF = 1e6                 # the spec offset
F_FIT_HI = 300e6            # top of the Welch fit band (well inside the 1/f^2 region)
NPAR = None                 # ngspice processes at once: None = env.jobs() ($JOBS, else nproc)

FORMS = {
    # dt: transient step = trnoise NT; t_set: settle before recording; t_rec: record length;
    # k: noise scale of the reported run; k_lin: scales run at lin_corners (linearity check);
    # value: which estimate goes into the results row
    # device_noise: how the ring devices' flicker enters the quasi-static term ("gate":
    # gate-referred voltage x df/dVg, validated against a direct transient in
    # docs/phase_noise.md section 5; "drain": the first method, stationary drain current x
    # df/dI_DC, kept as a switch: --device-noise drain); white_noise: how the white device noise
    # is injected in the ring transient (same two choices; drain-source is the larger figure)
    # sens_dt: step of the clean sensitivity runs (central differences +-dV: the step's own
    # frequency error is common to both runs and cancels; tests/test_pnbench.py holds the ci
    # form's 10 ps against 5 ps)
    "short": dict(dt=10e-12, t_set=20e-9, t_rec=100e-9, seeds=(1,), k=1.0, k_lin=(1.0, 3.0),
                  lin_corners=("tt",), t_map=2e-6, value="jitter", verify=False,
                  device_noise="gate", white_noise="drain", sens_dt=5e-12),
    "full": dict(dt=10e-12, t_set=20e-9, t_rec=600e-9, seeds=(1, 2), k=1.0, k_lin=(1.0, 3.0),
                 lin_corners=("tt", "ss", "ff"), t_map=4e-6, value="welch", verify=True,
                 device_noise="gate", white_noise="drain", sens_dt=5e-12),
    # CI: the short form with the sensitivity runs at 10 ps (about half of its wall time)
    "ci": dict(dt=10e-12, t_set=20e-9, t_rec=100e-9, seeds=(1,), k=1.0, k_lin=(1.0, 3.0),
               lin_corners=("tt",), t_map=2e-6, value="jitter", verify=False,
               device_noise="gate", white_noise="drain", sens_dt=10e-12),
}


# --------------------------------------------------------------------------- netlist
RAILS = ("vss", "vdd", "vr", "vbp")


@dataclass
class Dev:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float
    ng: int
    m: int

    @property
    def cls(self):
        """Class: kit model, size and the role of the gate (stage port without its p/n
        suffix: in = main, sk = feed-forward, out = latch, vbp = ring source)."""
        t = "n" if "nmos" in self.model else "p"
        role = re.sub(r"[pn]$", "", self.g) if self.g not in RAILS else self.g
        return f"{t}_{role}_{self.w:g}x{self.l:g}" + (f"_ng{self.ng}" if self.ng > 1 else "") \
            + (f"_m{self.m}" if self.m > 1 else "")

    def line(self, d, g, s, b):
        return (f"XM d g s b {self.model} w={self.w:g}u l={self.l:g}u ng={self.ng} m={self.m}"
                .replace("XM d g s b", f"XM {d} {g} {s} {b}"))


def _subckt(text, name):
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise SimError(f"netlist has no .subckt {name}")
    return m.group(1).split(), m.group(2)


def _val(s):
    m = re.fullmatch(r"([0-9.eE+-]+)(u|n|p)?", s)
    return float(m.group(1)) * {None: 1, "u": 1, "n": 1e-3, "p": 1e-6}[m.group(2)]


def stage_devices(dut: Path) -> list[Dev]:
    """Transistors of `.subckt stage` (sizes in um), as the netlist from design.CORE has them."""
    _, body = _subckt(dut.read_text(), "stage")
    out = []
    for line in body.splitlines():
        f = line.split()
        if not f or not f[0].upper().startswith("XM") or "mos" not in f[5]:
            continue
        kv = dict(x.split("=") for x in f[6:] if "=" in x)
        out.append(Dev(f[0], f[1], f[2], f[3], f[4], f[5], _val(kv["w"]), _val(kv["l"]),
                       int(kv.get("ng", 1)), int(kv.get("m", 1))))
    if not out:
        raise SimError("no transistors found in .subckt stage")
    return out


# --------------------------------------------------------------------------- operating point
def centring(corner: str):
    p = BUILD / "bench_detail.json"
    if not p.is_file():
        raise SimError(f"{p} missing: run `make sim` first (centring code and Vtune per corner)")
    d = json.loads(p.read_text())
    if corner not in d:
        raise SimError(f"{p} has no corner {corner}: run the benches at that corner")
    if d[corner].get("centred") is False:
        raise SimError(f"{p}: no trim code holds 2440 MHz at {corner} (code {d[corner]['centre']} at Vtune "
                       f"{d[corner]['vt_c']:g} V is only the nearest): CORE_PN is a row at f0 = 2.44 GHz")
    return int(d[corner]["centre"]), float(d[corner]["vt_c"])


def _dut():
    dut = BUILD / "netlist" / "vco_core.spice"
    if not dut.is_file():
        from .cells import build_netlist
        dut = build_netlist()
    return dut


def deck_clean(c, dut, code, vt, t_set=25e-9, t_meas=5e-9):
    s = _common(c, dut, code, f"VDD vdd 0 {c.vdd}", f"VT vtune 0 {vt:.4f}") + KICK.format(v=0.7 * c.vdd)
    sv = " ".join(f"v({p})" for p in PHASES)
    return s + (f".control\n{CONTROL_HEAD}tran 2p {t_set + t_meas:.4g} {t_set:.4g}\n"
                f"linearize\nwrdata clean.txt v(vr) v(vbp) v(vdd) {sv}\n.endc\n.end\n")


def op_bias(d: Path, c):
    w = read_wrdata(d / "clean.txt")
    t = w["time"]
    vr, vbp = float(np.mean(w["v(vr)"])), float(np.mean(w["v(vbp)"]))
    f0 = frequency(t, w["v(p1)"] - w["v(n1)"], t[0], t[-1])
    return dict(vr=vr, vbp=vbp, vdd=c.vdd, f0=f0, t=t, w=w)


def stage_map(dut: Path, inst="x1"):
    """Stage port -> top-level node of ring instance `inst` (ports of .subckt ring are
    named as in vco_core)."""
    text = dut.read_text()
    sports, _ = _subckt(text, "stage")
    _, body = _subckt(text, "ring")
    for line in body.splitlines():
        f = line.split()
        if f and f[0].lower() == inst and f[-1] == "stage":
            return dict(zip(sports, f[1:-1]))
    raise SimError(f"no stage instance {inst} in .subckt ring")


def terminal_bias(dev: Dev, b, smap):
    """Bias points (vd, vg, vs, vb) of `dev` representing its noise in the oscillating ring.

    A device whose drain is a rail (MSRC -> vr) is static: mean voltages.  A switching
    device is taken at the instants when its drain node crosses its mid-level, rising and
    falling (where the impulse sensitivity of that node peaks), with every terminal at its
    simulated voltage at that instant (instance x1 of the clean run).  Returns a list of
    bias points; the effective stationary density is their mean (ISF concentrated at the
    two crossings with equal weight)."""
    w, t = b["w"], b["t"]

    def wave(n):
        if n == "vss":
            return np.zeros_like(t)
        return w[f"v({smap.get(n, n)})"]
    if dev.d in RAILS:
        return [[float(np.mean(wave(n))) for n in (dev.d, dev.g, dev.s, dev.b)]]
    vd = wave(dev.d)
    lvl = 0.5 * (vd.max() + vd.min())
    pts = []
    for rising in (True, False):
        tc = crossings(t, vd, lvl, rising)
        pts.append([float(np.mean(np.interp(tc, t, wave(n)))) for n in (dev.d, dev.g, dev.s, dev.b)])
    return pts


# --------------------------------------------------------------------------- device noise
def deck_noise(c, dev: Dev, v):
    vd, vg, vs, vb = v
    return (f"* drain current noise of {dev.cls}, corner {c.name}\n{c.lib_lines()}"
            f"VG g 0 dc {vg:.4f} ac 1\nVD d 0 dc {vd:.4f}\nVS s 0 dc {vs:.4f}\nVB b 0 dc {vb:.4f}\n"
            f"{dev.line('d', 'g', 's', 'b')}\nH1 out 0 VD 1\n"
            f".control\n{CONTROL_HEAD}op\nlet id = i(VD)\nwrdata op.txt id\n"
            f"noise v(out) VG dec 20 1e3 1e11\nsetplot noise1\nwrdata nz.txt onoise_spectrum\n"
            f"wrdata nzg.txt inoise_spectrum\n.endc\n.end\n")


def read_noise(d: Path, name="nz.txt"):
    """.noise spectrum: f, S.  nz.txt: drain current [A^2/Hz] (H-source: 1 V per A);
    nzg.txt: referred to the gate source VG [V^2/Hz] = S_id / |gm|^2 at low frequency."""
    lines = (d / name).read_text().split()
    a = np.array([float(x) for x in lines if not re.match(r"[a-z]", x, re.I)]).reshape(-1, 2)
    return a[:, 0], a[:, 1] ** 2            # f, S [A^2/Hz] (H-source: 1 V per A)


def fit_noise(f, s, band=F_FIT):
    """S = S_w + K_f / f^a on `band` (least squares on log S); returns (S_w, K_f, a)."""
    m = (f >= band[0]) & (f <= band[1])
    x, y = f[m], np.log(s[m])
    sw0 = s[m][-1]
    kf0 = max((s[m][0] - sw0) * x[0], sw0 * x[0] * 1e-3)

    def res(p):
        return np.log(np.exp(p[0]) + np.exp(p[1]) / x ** p[2]) - y
    r = optimize.least_squares(res, [np.log(sw0), np.log(kf0), 1.0],
                               bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 1.5]))
    sw, kf, a = float(np.exp(r.x[0])), float(np.exp(r.x[1])), float(r.x[2])
    err = float(np.max(np.abs(r.fun)) * 10 / np.log(10))
    return sw, kf, a, err


def fit_lowpass(f, s, band=(1e4, 3e9)):
    """Bias-node noise: S = (S_w + K_f/f^a) / (1 + (f/f_p)^2) on `band` (above it the
    density is >30 dB below its low-frequency value and irrelevant)."""
    m = (f >= band[0]) & (f <= band[1]) & (s > 0)
    x, y = f[m], np.log(s[m])

    def res(p):
        return np.log((np.exp(p[0]) + np.exp(p[1]) / x ** p[3]) / (1 + (x / np.exp(p[2])) ** 2)) - y
    r = optimize.least_squares(res, [np.log(s[m][len(x) // 2]), np.log(s[m][0] * x[0]), np.log(1e8), 1.0],
                               bounds=([-np.inf, -np.inf, np.log(1e5), 0.3], [np.inf, np.inf, np.log(1e11), 1.7]))
    return float(np.exp(r.x[0])), float(np.exp(r.x[1])), float(np.exp(r.x[2])), float(r.x[3]), \
        float(np.max(np.abs(r.fun)) * 10 / np.log(10))


def trnoise_args(sw, kf, a, nt, k=1.0):
    """(NA, NT, NALPHA, NAMP) of a trnoise source with single-sided density
    k^2 (S_w + K_f/f^a) (see the module docstring)."""
    na = np.sqrt(sw / (2 * nt))
    namp = np.sqrt(kf * (2 * np.pi) ** a / (2 * nt ** (1 - a)))
    return k * na, nt, a, k * namp


def trnoise_str(sw, kf, a, nt, k=1.0):
    na, nt, a, namp = trnoise_args(sw, kf, a, nt, k)
    return f"trnoise({na:.5g} {nt:.4g} {a:.4f} {namp:.5g})"


def white_str(sw, nt, k=1.0):
    """A white source of single-sided density k^2 S_w that `setseed` fixes: ngspice
    `trrandom(2 NT 0 NA 0)`, a Gaussian of rms NA held for NT, with trnoise's NA = sqrt(S_w/(2 NT)).
    Held or linearly interpolated, independent samples every NT give the same density 2 NA^2 NT
    at f << 1/NT (the hold's sinc^2 is -0.14 dB at 10 GHz for NT = 10 ps).  trrandom draws from
    the generator `setseed` seeds.  trnoise's draws are not fixed in ngspice 45 by `setseed`,
    `set rndseed` in .spiceinit or `.option seed`: two runs of one trnoise deck give two records
    (measured; docs/phase_noise.md section 1, "Seeds")."""
    na = trnoise_args(sw, 0.0, 1.0, nt, k)[0]
    return f"trrandom(2 {nt:.4g} 0 {na:.5g} 0)"


def deck_core_noise(c, dut, code, vt):
    """.noise of the whole core at its DC operating point: v(vbp) density (bias noise)."""
    s = _common(c, dut, code, f"VDD vdd 0 {c.vdd} ac 1", f"VT vtune 0 {vt:.4f}")
    return s + (f".control\n{CONTROL_HEAD}op\nnoise v(vbp) VDD dec 20 1e3 1e11\nsetplot noise1\n"
                f"wrdata nz.txt onoise_spectrum\n.endc\n.end\n")


def deck_verify(c, dev: Dev, v, tr, t_stop, nt):
    """Same biased device, noiseless (transient), with its trnoise source drain-source."""
    vd, vg, vs, vb = v
    return (f"* trnoise check of {dev.cls}, corner {c.name}\n{c.lib_lines()}"
            f"VG g 0 dc {vg:.4f}\nVD d 0 dc {vd:.4f}\nVS s 0 dc {vs:.4f}\nVB b 0 dc {vb:.4f}\n"
            f"{dev.line('d', 'g', 's', 'b')}\nINZ d s dc 0 {tr}\n"
            f".control\n{CONTROL_HEAD}setseed 1\nreset\ntran {nt:.4g} {t_stop:.4g}\nlet id = i(VD)\nlinearize\n"
            f"wrdata tr.txt id\n.endc\n.end\n")


def deck_verify_gate(c, dev: Dev, v, tr, t_stop, nt):
    """Same biased device, noiseless (transient), with its gate-referred trnoise voltage in
    series with the gate: the drain current must show the .noise drain density at that bias."""
    vd, vg, vs, vb = v
    return (f"* gate trnoise check of {dev.cls}, corner {c.name}\n{c.lib_lines()}"
            f"VG g0 0 dc {vg:.4f}\nVGN g g0 dc 0 {tr}\nVD d 0 dc {vd:.4f}\nVS s 0 dc {vs:.4f}\nVB b 0 dc {vb:.4f}\n"
            f"{dev.line('d', 'g', 's', 'b')}\n"
            f".control\n{CONTROL_HEAD}setseed 1\nreset\ntran {nt:.4g} {t_stop:.4g}\nlet id = i(VD)\nlinearize\n"
            f"wrdata tr.txt id\n.endc\n.end\n")


VERIFY_BANDS = [(10e6, 30e6), (30e6, 100e6), (100e6, 300e6), (1e9, 3e9), (3e9, 10e9)]


def verify_psd(d: Path, f_nz, s_nz, nperseg=2 ** 14):
    w = read_wrdata(d / "tr.txt")
    t, i = w["time"], w["id"]
    dt = t[1] - t[0]
    f, s = signal.welch(i - i.mean(), fs=1 / dt, window="hann", nperseg=nperseg,
                        noverlap=nperseg // 2, detrend="linear", scaling="density")
    out = []
    for lo, hi in VERIFY_BANDS:
        if hi > 0.1 / dt:
            continue
        m = (f >= lo) & (f < hi)
        mn = (f_nz >= lo) & (f_nz < hi)
        ref = np.mean(np.interp(f[m], f_nz, s_nz))
        # statistical spread of the band mean: dof ~ 2 B T (Hann, 50 % overlap)
        dof = 2 * (hi - lo) * (t[-1] - t[0])
        out.append(dict(band=(lo, hi), welch=float(np.mean(s[m])), noise=float(ref),
                        diff_db=float(10 * np.log10(np.mean(s[m]) / ref)), bins=int(m.sum()),
                        sigma_db=float(10 / np.log(10) * np.sqrt(2 / dof))))
    return out


# --------------------------------------------------------------------------- mapping
def noise_map(cns, form="short", verify=True, tag="", reuse=False):
    """Per corner: op bias, device classes, their .noise fits and (optionally) the trnoise
    check.  Returns {corner: dict(bias, code, vt, classes{cls: ...}, vbp{...})}.
    reuse: read the runs a gate already made under the same names and decks
    (ngspice.reused), simulating nothing."""
    runner = (lambda jobs, label: reused(jobs)) if reuse else \
        (lambda jobs, label: run_many(jobs, label=label, n=NPAR))
    F = FORMS[form] if isinstance(form, str) else form
    dut = _dut()
    devs = stage_devices(dut)
    smap = stage_map(dut)
    allc = C.load()
    cen = {c: centring(c) for c in cns}
    dirs = runner([(deck_clean(allc[c], dut, *cen[c]), f"pn{tag}_clean_{c}", ("clean.txt",))
                   for c in cns], "pn clean")
    res = {}
    jobs = []
    for c in cns:
        b = op_bias(dirs[f"pn{tag}_clean_{c}"], allc[c])
        classes = {}
        for dv in devs:
            classes.setdefault(dv.cls, dict(dev=dv, members=[], v=terminal_bias(dv, b, smap)))
            classes[dv.cls]["members"].append(dv.name)
        res[c] = dict(bias=b, code=cen[c][0], vt=cen[c][1], classes=classes)
        for k, cl in classes.items():
            for j, v in enumerate(cl["v"]):
                jobs.append((deck_noise(allc[c], cl["dev"], v), f"pn{tag}_nz_{c}_{k}_{j}", ("nz.txt",)))
        jobs.append((deck_core_noise(allc[c], dut, *cen[c]), f"pn{tag}_vbp_{c}", ("nz.txt",)))
    nd = runner(jobs, "pn .noise")
    vjobs = []
    for c in cns:
        for k, cl in res[c]["classes"].items():
            ds = [nd[f"pn{tag}_nz_{c}_{k}_{j}"] for j in range(len(cl["v"]))]
            sp = [read_noise(d) for d in ds]
            f = sp[0][0]
            s = np.mean([x[1] for x in sp], axis=0)     # stationary equivalent: mean density
            sw, kf, a, err = fit_noise(f, s)
            cl.update(f=f, s=s, sw=sw, kf=kf, a=a, fit_err_db=err,
                      ids=[abs(float(read_wrdata(d / "op.txt")["id"][0])) for d in ds],
                      sw_pts=[float(np.interp(1e9, f, x[1])) for x in sp],
                      fc=(kf / sw) ** (1 / a))
            cl["id"] = float(np.mean(cl["ids"]))
            # gate-referred density at the conducting crossing (the one with the larger |Id|)
            j = int(np.argmax(cl["ids"]))
            fg, sg = read_noise(ds[j], "nzg.txt")
            gsw, gkf, ga, gerr = fit_noise(fg, sg)
            gm = float(np.sqrt(np.interp(1e5, f, sp[j][1]) / np.interp(1e5, fg, sg)))
            cl["g"] = dict(j=j, sw=gsw, kf=gkf, a=ga, fit_err_db=gerr, gm=gm, fc=(gkf / gsw) ** (1 / ga))
            if verify:
                tr = trnoise_str(sw, kf, a, F["dt"])
                vjobs.append((deck_verify(allc[c], cl["dev"], cl["v"][0], tr, F["t_map"], F["dt"]),
                              f"pn{tag}_map_{c}_{k}", ("tr.txt",)))
        f, s = read_noise(nd[f"pn{tag}_vbp_{c}"])
        sw, kf, fp, a, err = fit_lowpass(f, s)
        res[c]["vbp"] = dict(f=f, s=s, sw=sw, kf=kf, fp=fp, a=a, fit_err_db=err)
    if vjobs:
        vd = run_many(vjobs, label="pn map check", n=NPAR)
        for c in cns:
            for k, cl in res[c]["classes"].items():
                cl["check"] = verify_psd(vd[f"pn{tag}_map_{c}_{k}"], cl["f"], cl["s"])
    return res


# --------------------------------------------------------------------------- ring bench
def noisy_netlist(dut: Path, m: dict, k: float, nt: float, out: Path, bias_noise=True,
                  flicker=True, white=True, mode="drain"):
    """Copy of the core netlist with trnoise sources, one per stage transistor (inside
    .subckt stage, so the four instances get independent streams): mode "drain": a current
    source drain-source with the crossing-averaged drain-current density of its class;
    mode "gate": a voltage source in series with its gate with the gate-referred density of
    its class (conducting crossing).  Plus the vbp bias noise in series with the ring's vbp pin."""
    text = dut.read_text()
    devs = stage_devices(dut)
    m_st = re.search(r"^\.subckt\s+stage\s.*?^\.ends\s*$", text, re.M | re.S | re.I)
    if not m_st:
        raise SimError("cannot insert noise sources into .subckt stage")
    hdr, body = m_st.group(0).split("\n", 1)
    lines = body.split("\n")
    add = [f"* --- transient-noise sources (ringvco.pnbench, {mode}), K = {k:g}"]
    for dv in devs:
        cl = next(v for v in m["classes"].values() if dv.name in v["members"])
        src = cl["g"] if mode == "gate" else cl
        tr = trnoise_str(src["sw"] if white else 0.0, src["kf"] if flicker else 0.0, src["a"], nt, k)
        if mode == "gate":
            for i, l in enumerate(lines):
                f = l.split()
                if f and f[0] == dv.name:
                    f[2] = f"gn_{dv.name}"
                    lines[i] = " ".join(f)
            add.append(f"VNZ_{dv.name[1:]} gn_{dv.name} {dv.g} dc 0 {tr}")
        else:
            add.append(f"INZ_{dv.name[1:]} {dv.d} {dv.s} dc 0 {tr}")
    text = text[:m_st.start()] + hdr + "\n" + "\n".join(add) + "\n" + "\n".join(lines) + text[m_st.end():]
    if bias_noise:
        vb = m["vbp"]
        cap = 1e-12
        r = 1 / (2 * np.pi * vb["fp"] * cap)
        src = trnoise_str(vb["sw"], vb["kf"], vb["a"], nt, k)
        bias = (f"VNZB nzb 0 dc 0 {src}\nRNZB nzb nzbf {r:.5g} noisy=0\nCNZB nzbf 0 {cap:g}\n"
                f"ENZB vbpz vbp nzbf 0 1\n")
        lines = text.split("\n")
        for i, l in enumerate(lines):
            if re.match(r"^xring\s+vbp\s", l, re.I):
                lines[i] = re.sub(r"^(xring\s+)vbp\s", r"\1vbpz ", l, flags=re.I) + "\n" + bias.rstrip()
                break
        else:
            raise SimError("no 'xring vbp ...' line in vco_core")
        text = "\n".join(lines)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def deck_ring(c, dut_noisy, code, vt, F, seed):
    s = _common(c, dut_noisy, code, f"VDD vdd 0 {c.vdd}", f"VT vtune 0 {vt:.4f}")
    s += KICK.format(v=0.7 * c.vdd)
    sv = " ".join(f"v({p})" for p in PHASES)
    t_stop = F["t_set"] + F["t_rec"]
    return s + (f".control\n{CONTROL_HEAD}setseed {seed}\nreset\n"
                f"tran {F['dt']:.4g} {t_stop:.4g} {F['t_set']:.4g}\n"
                f"wrdata ring.txt {sv}\n.endc\n.end\n")


def edges_of(d: Path):
    """Rising mid-level crossings of each phase: {phase: edge times}."""
    w = read_wrdata(d / "ring.txt")
    t = w["time"]
    out = {}
    for p in PHASES:
        v = w[f"v({p})"]
        lvl = 0.5 * (np.percentile(v, 99) + np.percentile(v, 1))
        e = crossings(t, v, lvl)
        out[p] = e[1:]                      # first crossing may be clipped by the window
    return out


def analyse(edge_sets, k, f_off=F_OFF):
    """edge_sets: list of {phase: edges} (seeds).  Returns the Welch and jitter estimates of
    L(f_off) for unit noise (K removed), the fitted slope and the averaged spectrum."""
    psds, ljit, rho = [], [], []
    n_min = min(len(e) for es in edge_sets for e in es.values())
    nper = pn.default_nperseg(n_min)
    for es in edge_sets:
        for p, e in es.items():
            e = e[:n_min]
            f, s = pn.psd_welch(e, nperseg=nper)
            psds.append(s)
            ljit.append(pn.L_from_jitter(e, f_off))
            T = np.diff(e)
            rho.append(float(np.corrcoef(T[:-1], T[1:])[0, 1]))
    f0 = float(np.mean([pn.mean_frequency(e) for es in edge_sets for e in es.values()]))
    s = np.mean(psds, axis=0)
    bw = pn.rbw(f0, nper)
    g = 20 * np.log10(k)
    out = dict(L_jitter=float(10 * np.log10(np.mean(10 ** (np.array(ljit) / 10))) - g),
               L_jitter_phases=[x - g for x in ljit], rho1=float(np.mean(rho)), f0=f0, rbw=bw, n_edges=n_min, k=k,
               f=f.tolist(), L=(10 * np.log10(np.maximum(s, 1e-300) / 2) - g).tolist())
    m = (f >= pn.MIN_RBW_MULT * bw) & (f <= F_FIT_HI) & (s > 0)
    if m.sum() < pn.MIN_FIT_BINS:
        out["welch_error"] = (f"Welch not resolvable: {int(m.sum())} bins in [3 RBW = {3*bw/1e6:.0f} MHz, "
                              f"{F_FIT_HI/1e6:.0f} MHz] with {n_min} edges/phase")
        return out
    x = np.log(f[m] / f_off)
    slope = float(np.polyfit(x, np.log(s[m]), 1)[0])
    a2 = float(np.mean(s[m] * np.exp(2 * x)))       # S_phi(f_off) along f^-2
    out.update(L_welch=float(10 * np.log10(a2 / 2) - g), slope=slope,
               band=(float(f[m][0]), float(f[m][-1])), n_bins=int(m.sum()))
    return out


# --------------------------------------------------------------------------- quasi-static FM
SENS_DI = 4e-6          # DC current injected drain-source of one device [A] (device_noise="drain")
SENS_DVG = 2e-3         # DC step in series with the gate of one device [V] (device_noise="gate")
SENS_DV = 2e-3          # DC step in series with the ring's vbp [V]
DEVICE_NOISE = ("gate", "drain")


def gate_sens_netlist(dut: Path, dev_name: str, dv: float, out: Path, inst="x1"):
    """Copy of the core netlist in which ring instance `inst` uses a copy of .subckt stage
    (stage_gs) with a DC source dv in series with the gate of device `dev_name`."""
    text = dut.read_text()
    m = re.search(r"^\.subckt\s+stage\s.*?^\.ends\s*$", text, re.M | re.S | re.I)
    if not m:
        raise SimError("netlist has no .subckt stage")
    hdr, body = m.group(0).split("\n", 1)
    lines = body.split("\n")
    for i, l in enumerate(lines):
        f = l.split()
        if f and f[0] == dev_name:
            g, f[2] = f[2], "gsz_"
            lines[i] = " ".join(f) + f"\nVGSENS gsz_ {g} dc {dv:g}"
            break
    else:
        raise SimError(f"no device {dev_name} in .subckt stage")
    new = re.sub(r"^(\.subckt\s+)stage(\s)", r"\1stage_gs\2", hdr, flags=re.I) + "\n" + "\n".join(lines)
    text = text[:m.end()] + "\n\n" + new + "\n" + text[m.end():]
    text, n = re.subn(rf"^({inst}\s.*\s)stage\s*$", r"\1stage_gs", text, count=1, flags=re.M | re.I)
    if n != 1:
        raise SimError(f"no ring instance {inst} of stage")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def sens_netlist(dut: Path, dv: float, out: Path):
    text = re.sub(r"^(xring\s+)vbp\s", r"\1vbpz ", dut.read_text(), count=1, flags=re.M | re.I)
    text = re.sub(r"^(xring\s.*)$", lambda mm: mm.group(1) + f"\nVSENS vbpz vbp dc {dv:g}", text,
                  count=1, flags=re.M | re.I)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def deck_sens(c, dut, code, vt, extra="", t_set=25e-9, t_meas=10e-9, dt=5e-12):
    s = _common(c, dut, code, f"VDD vdd 0 {c.vdd}", f"VT vtune 0 {vt:.4f}") + KICK.format(v=0.7 * c.vdd)
    return s + extra + (f".control\n{CONTROL_HEAD}tran {dt:g} {t_set + t_meas:.4g} {t_set:.4g}\n"
                        f"let d1 = v(p1)-v(n1)\nlinearize\nwrdata f.txt d1\n.endc\n.end\n")


def sensitivities(cns, m, tag="", mode="gate", dt=5e-12):
    """Per class, ONE device (instance x1): mode "gate": df/dVg of a DC source in series with
    its gate (+-SENS_DVG); mode "drain": df/dI of a DC current drain-source (+-SENS_DI).  And
    df/dV of the ring's vbp (+-SENS_DV).  Central differences of clean transients."""
    if mode not in DEVICE_NOISE:
        raise ValueError(f"device noise mode {mode!r} not in {DEVICE_NOISE}")
    dut = _dut()
    smap = stage_map(dut)
    allc = C.load()
    jobs, keys = [], []

    def node(n):
        return "0" if n == "vss" else smap.get(n, n)
    for c in cns:
        code, vt = m[c]["code"], m[c]["vt"]
        for k, cl in m[c]["classes"].items():
            dv = cl["dev"]
            for sg in (1, -1):
                name = f"pn{tag}_sens_{c}_{k}_{mode}_{'p' if sg > 0 else 'm'}"
                if mode == "drain":
                    extra = f"ISENS {node(dv.d)} {node(dv.s)} dc {sg * SENS_DI:g}\n"
                    jobs.append((deck_sens(allc[c], dut, code, vt, extra, dt=dt), name, ("f.txt",)))
                else:
                    nl = gate_sens_netlist(dut, dv.name, sg * SENS_DVG, BUILD / "pn" / f"{name}.spice")
                    jobs.append((deck_sens(allc[c], nl, code, vt, t_meas=20e-9, dt=dt), name, ("f.txt",)))
                keys.append((c, k, sg, name))
        for sg in (1, -1):
            nl = sens_netlist(dut, sg * SENS_DV, BUILD / "pn" / f"vco_core_sens_{c}_{sg}.spice")
            name = f"pn{tag}_sens_{c}_vbp_{'p' if sg > 0 else 'm'}"
            jobs.append((deck_sens(allc[c], nl, code, vt, dt=dt), name, ("f.txt",)))
            keys.append((c, "vbp", sg, name))
    d = run_many(jobs, label="pn sens", n=NPAR)
    fr = {}
    for c, k, sg, name in keys:
        w = read_wrdata(d[name] / "f.txt")
        fr[(c, k, sg)] = frequency(w["time"], w["d1"], w["time"][0], w["time"][-1])
    for c in cns:
        for k, cl in m[c]["classes"].items():
            if mode == "drain":
                cl["dfdi"] = (fr[(c, k, 1)] - fr[(c, k, -1)]) / (2 * SENS_DI)
            else:
                cl["dfdvg"] = (fr[(c, k, 1)] - fr[(c, k, -1)]) / (2 * SENS_DVG)
        m[c]["device_noise"] = mode
        m[c]["vbp"]["dfdv"] = (fr[(c, "vbp", 1)] - fr[(c, "vbp", -1)]) / (2 * SENS_DV)


def L_quasistatic(mc, f_off=F_OFF):
    """Quasi-static FM of the slow sources at offset f_off (f_off << f0): each source x with
    density S_x modulates f by (df/dx) x, so S_f = sum n_x (df/dx)^2 S_x(f_off) and
    L = S_f / (2 f_off^2).  Sources: the FLICKER part K_f/f^a of every stage transistor
    (n_x = 4 stages x members of its class; white device noise is in the transient), and
    the whole vbp noise (common to the ring).  Device flicker per mc["device_noise"]:
    "gate" (default): gate-referred density S_id/gm^2 at the conducting crossing x
    (df/dVg)^2; "drain" (the first method): crossing-averaged drain-current density x
    (df/dI_DC)^2.  Returns (L_total, {source: L})."""
    parts = {}
    mode = mc.get("device_noise", "drain")
    for k, cl in mc["classes"].items():
        n = 4 * len(cl["members"])
        if mode == "gate":
            g = cl["g"]
            parts[k] = n * cl["dfdvg"] ** 2 * g["kf"] / f_off ** g["a"] / (2 * f_off ** 2)
        else:
            parts[k] = n * cl["dfdi"] ** 2 * cl["kf"] / f_off ** cl["a"] / (2 * f_off ** 2)
    vb = mc["vbp"]
    s_vbp = (vb["sw"] + vb["kf"] / f_off ** vb["a"]) / (1 + (f_off / vb["fp"]) ** 2)
    parts["vbp"] = vb["dfdv"] ** 2 * s_vbp / (2 * f_off ** 2)
    tot = sum(parts.values())
    return float(10 * np.log10(tot)), {k: float(10 * np.log10(v)) for k, v in parts.items()}


def _dbsum(*ls):
    return float(10 * np.log10(sum(10 ** (x / 10) for x in ls)))


# --------------------------------------------------------------------------- driver
def run(corner_sel="ci", form="short", out=RESULTS / "schematic_pn.csv", tag="", **over):
    t0 = time.monotonic()
    F = dict(FORMS[form], **{k: v for k, v in over.items() if v is not None})
    cns = C.names(corner_sel)
    allc = C.load()
    dut = _dut()
    m = noise_map(cns, F, verify=F["verify"], tag=tag)
    sensitivities(cns, m, tag, F["device_noise"], F["sens_dt"])
    t_map = time.monotonic() - t0
    jobs, meta = [], {}
    for c in cns:
        ks = sorted(set([F["k"]] + (list(F["k_lin"]) if c in F["lin_corners"] else [])))
        for k in ks:
            # white device noise only: flicker and bias noise enter by the quasi-static term
            nl = noisy_netlist(dut, m[c], k, F["dt"], BUILD / "pn" / f"vco_core_noisy_{c}_k{k:g}.spice",
                               bias_noise=False, flicker=False, mode=F["white_noise"])
            for sd in F["seeds"]:
                name = f"pn{tag}_ring_{c}_k{k:g}_s{sd}"
                jobs.append((deck_ring(allc[c], nl, m[c]["code"], m[c]["vt"], F, sd), name, ("ring.txt",)))
                meta[name] = (c, k)
    dirs, errs = run_many(jobs, label="pn ring", n=NPAR, fail_fast=False)
    results, rows = {}, []
    for c in cns:
        byk = {}
        for name, (cc, k) in meta.items():
            if cc == c and name in dirs:
                byk.setdefault(k, []).append(edges_of(dirs[name]))
        est = {}
        for k, es in byk.items():
            try:
                est[k] = analyse(es, k)
            except pn.PhaseNoiseError as e:
                est[k] = dict(error=str(e))
        r = dict(corner=c, temp=allc[c].temp_c, vdd=allc[c].vdd, code=m[c]["code"], vt=m[c]["vt"],
                 f0=m[c]["bias"]["f0"], est=est,
                 errors=[errs[n] for n in errs if meta[n][0] == c])
        main = est.get(F["k"], {})
        lqs, parts = L_quasistatic(m[c])
        r.update(L_qs=lqs, L_qs_parts=parts)
        if "L_jitter" in main:
            main["L_total_jitter"] = _dbsum(main["L_jitter"], lqs)
        if "L_welch" in main:
            main["L_total_welch"] = _dbsum(main["L_welch"], lqs)
        if "error" in main or not main:
            val = "FAILED: " + (main.get("error") or "; ".join(r["errors"]) or "no ring run")[:150]
        elif F["value"] == "welch" and "L_welch" in main:
            if abs(main["slope"] + 2) <= SLOPE_TOL:
                val = f"{main['L_total_welch']:.4g}"
            else:
                val = f"FAILED: Welch slope {main['slope']:.2f} not -2 +- {SLOPE_TOL} (not white FM)"
        elif F["value"] == "welch":
            val = "FAILED: " + main.get("welch_error", "no Welch estimate")
        else:
            val = f"{main['L_total_jitter']:.4g}"
        rows.append(("CORE_PN", c, "schematic", val))
        lin = [v for v in est.values() if "L_jitter" in v]
        if len(lin) > 1:
            r["lin_spread_db"] = dict(jitter=max(v["L_jitter"] for v in lin) - min(v["L_jitter"] for v in lin))
            lw = [v["L_welch"] for v in lin if "L_welch" in v]
            if len(lw) > 1:
                r["lin_spread_db"]["welch"] = max(lw) - min(lw)
        results[c] = r
    out.parent.mkdir(parents=True, exist_ok=True)
    R.write(out, rows, form)
    summ = summary(m, results, form, time.monotonic() - t0, t_map)
    summ.update(device_noise=F["device_noise"], white_noise=F["white_noise"])
    (RESULTS / f"pn_{form}{tag}.json").write_text(json.dumps(summ, indent=1))
    print_summary(summ)
    try:
        plot(RESULTS / f"pn_{form}{tag}.json", BUILD / "pn" / f"phase_noise_{form}{tag}.png")
    except Exception as e:          # a plot problem must not hide the numbers
        print(f"WARNING plot: {e}", file=sys.stderr)
    return summ


def summary(m, results, form, wall, t_map):
    out = dict(form=form, k=FORMS[form]["k"], wall_s=wall, map_s=t_map, corners={})
    for c, r in results.items():
        mm = m[c]
        cls = {}
        for k, cl in mm["classes"].items():
            cls[k] = dict(members=cl["members"], bias=cl["v"], id=cl["id"], sw=cl["sw"], kf=cl["kf"],
                          dfdi=cl.get("dfdi"), dfdvg=cl.get("dfdvg"), g=cl.get("g"),
                          a=cl["a"], fc=cl["fc"], fit_err_db=cl["fit_err_db"], check=cl.get("check"))
        vb = {k: v for k, v in mm["vbp"].items() if k not in ("f", "s")}
        b = {k: v for k, v in mm["bias"].items() if k not in ("t", "w")}
        out["corners"][c] = dict(r, bias=b, classes=cls, vbp=vb, device_noise=mm.get("device_noise", "drain"))
    return out


def print_summary(s):
    print(f"phase noise ({s['form']}), wall {s['wall_s']:.0f} s (mapping {s['map_s']:.0f} s), device flicker "
          f"{s.get('device_noise', 'drain')}, white injection {s.get('white_noise', 'drain')}")
    for c, r in s["corners"].items():
        print(f"[{c}] {r['temp']:g} C, {r['vdd']:g} V, code {r['code']}, Vtune {r['vt']:.3f} V, "
              f"f0 {r['f0']/1e9:.4f} GHz, vr {r['bias']['vr']:.3f} V, vbp {r['bias']['vbp']:.3f} V")
        for k, cl in r["classes"].items():
            chk = " ".join(f"{x['diff_db']:+.2f}" for x in (cl["check"] or []))
            print(f"   {k:<22} {','.join(cl['members']):<12} Id {cl['id']*1e6:7.1f} uA  "
                  f"S_w {np.sqrt(cl['sw'])*1e12:6.2f} pA/rtHz  f_c {cl['fc']/1e6:8.2f} MHz  a {cl['a']:.2f}  "
                  f"fit {cl['fit_err_db']:.2f} dB  " +
                  (f"df/dI {cl['dfdi']/1e12:+.3f} MHz/uA  " if cl.get("dfdi") is not None else "") +
                  (f"gm {cl['g']['gm']*1e3:.3f} mS  vg_fl(1MHz) {np.sqrt(cl['g']['kf']/F_OFF**cl['g']['a'])*1e9:.1f} nV/rtHz  "
                   f"df/dVg {cl['dfdvg']/1e6:+.1f} MHz/V  " if cl.get("dfdvg") is not None else "") +
                  f"check[dB] {chk}")
        vb = r["vbp"]
        print(f"   vbp bias noise: {np.sqrt(vb['sw'])*1e9:.2f} nV/rtHz white, f_p {vb['fp']/1e6:.1f} MHz, "
              f"df/dvbp {vb.get('dfdv', 0)/1e9:.3f} GHz/V")
        for k, e in sorted(r["est"].items()):
            if "error" in e:
                print(f"   K={k:g}: {e['error']}")
                continue
            wl = (f"Welch {e['L_welch']:.2f} (slope {e['slope']:.2f} in {e['band'][0]/1e6:.0f}-"
                  f"{e['band'][1]/1e6:.0f} MHz)" if "L_welch" in e else e["welch_error"])
            print(f"   K={k:g}: white-device transient L(1MHz) jitter {e['L_jitter']:.2f} dBc/Hz; {wl}; "
                  f"{e['n_edges']} edges/phase, f0 {e['f0']/1e9:.4f} GHz, period corr rho1 {e['rho1']:.2f}")
        print(f"   quasi-static FM (flicker + bias) {r['L_qs']:.2f} dBc/Hz: "
              + ", ".join(f"{k} {v:.1f}" for k, v in r["L_qs_parts"].items()))
        mn = r["est"].get(s.get("k", 1.0)) or next(iter(r["est"].values()))
        for key in ("L_total_jitter", "L_total_welch"):
            if key in mn:
                print(f"   L(1 MHz) total ({key[8:]}): {mn[key]:.2f} dBc/Hz")
        if "lin_spread_db" in r:
            print(f"   linearity: spread of L-20logK over K: {r['lin_spread_db']}")


def L_curve(rc, f):
    """Composite L(f) [dBc/Hz] of one corner from a summary: white-device part along f^-2
    from the transient (jitter conversion) plus the quasi-static terms at each f."""
    e = rc["est"][str(rc.get("k_main", 1.0))] if str(rc.get("k_main", 1.0)) in rc["est"] else \
        next(iter(rc["est"].values()))
    lw = e["L_jitter"] - 20 * np.log10(f / F_OFF)
    qs = np.array([L_quasistatic(dict(classes=rc["classes"], vbp=rc["vbp"],
                                      device_noise=rc.get("device_noise", "drain")), x)[0] for x in f])
    return 10 * np.log10(10 ** (lw / 10) + 10 ** (qs / 10)), lw, qs, e


def fom(L, f0, p_w, df=F_OFF):
    return float(-L + 20 * np.log10(f0 / df) - 10 * np.log10(p_w / 1e-3))


def plot(summary_json=RESULTS / "pn_short.json", png=DOCS / "phase_noise.png"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    s = json.loads(Path(summary_json).read_text())
    f = np.logspace(4, 8.5, 91)
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for (c, rc), col in zip(s["corners"].items(), ("k", "b", "r", "g", "m")):
        tot, lw, qs, e = L_curve(rc, f)
        ax.semilogx(f, tot, col + "-", label=f"{c}: total")
        ax.semilogx(f, lw, col + ":", lw=1, label=f"{c}: white device noise (transient)")
        ax.semilogx(f, qs, col + "--", lw=1, label=f"{c}: flicker + bias (quasi-static)")
        fw, Lw = np.array(e["f"]), np.array(e["L"])
        m = (fw > 0) & (fw <= 10 ** 8.5)
        if m.any():
            ax.semilogx(fw[m], Lw[m], col + ".", ms=4)
    ax.axhline(-85, color="gray", lw=0.8)
    ax.axvline(F_OFF, color="gray", lw=0.8)
    ax.text(1.1e4, -84, "spec -85 dBc/Hz at 1 MHz", fontsize=8, color="gray")
    ax.set_xlabel("offset [Hz]")
    ax.set_ylabel("L(f) [dBc/Hz]")
    ax.set_title(f"Ring VCO core, schematic, 2.44 GHz ({s['form']} form)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=1)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=120)
    return png


def main(argv=None):
    global NPAR
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--form", default=None, choices=list(FORMS))
    ap.add_argument("--level", default=None, choices=("ci", "check"),
                    help="the form the gate pn-short runs at this level (ringvco.check)")
    ap.add_argument("--map-only", action="store_true")
    ap.add_argument("--plot", action="store_true", help="only redraw docs/phase_noise.png from the json")
    ap.add_argument("--dt", type=float, help="override the form's step (= trnoise NT)")
    ap.add_argument("--t-rec", type=float, help="override the record length [s]")
    ap.add_argument("--npar", type=int, help="ngspice processes (default: $JOBS, else nproc)")
    ap.add_argument("--tag", default="", help="suffix of run names and of the json summary")
    ap.add_argument("--out", default=str(RESULTS / "schematic_pn.csv"))
    ap.add_argument("--device-noise", choices=DEVICE_NOISE,
                    help="device flicker: gate-referred (default) or stationary drain current (first method)")
    ap.add_argument("--white-noise", choices=DEVICE_NOISE, help="injection of the white device noise")
    a = ap.parse_args(argv)
    if a.form and a.level:
        ap.error("--form or --level, not both")
    from .check import form_for
    a.form = a.form or form_for("pn-short", a.level or "check")
    if a.npar:
        NPAR = a.npar
    if a.plot:
        print(plot(RESULTS / f"pn_{a.form}{a.tag}.json"))
        return 0
    if a.map_only:
        m = noise_map(C.names(a.corners), a.form)
        for c, r in m.items():
            for k, cl in r["classes"].items():
                print(c, k, cl["members"], np.round(cl["v"], 3).tolist(), [f"{x*1e6:.1f}uA" for x in cl["ids"]], f"{np.sqrt(cl['sw'])*1e12:.2f}pA",
                      f"fc={cl['fc']/1e6:.2f}MHz a={cl['a']:.2f} err={cl['fit_err_db']:.2f}",
                      [round(x["diff_db"], 2) for x in cl.get("check", [])])
            print(c, "vbp", {k: v for k, v in r["vbp"].items() if k not in ("f", "s")})
        return 0
    run(a.corners, a.form, Path(a.out), a.tag, dt=a.dt, t_rec=a.t_rec, device_noise=a.device_noise,
        white_noise=a.white_noise)
    return 0


if __name__ == "__main__":
    sys.exit(main())
