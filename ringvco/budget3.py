"""Noise budget of the revision-3 bias (issue items 2 and 3): hand model against a quasi-static
simulation, per bias candidate (sim/bias3/*.sp, study candidates, not signed-off blocks).

    python -m ringvco.budget3 sim [--corners tt|ci|tt,ss] [--cand A,B,C]   -> build/budget3.json
    python -m ringvco.budget3 model                                         (table of the last sim)

Quantity: the bias part of L(1 MHz), quasi-static white FM (as ringvco.pnbench.L_quasistatic):
a slow source x moves f by (df/dx) x, so S_f = sum (df/dx)^2 S_x(f_m) and L = S_f / (2 f_m^2).
Every bias source reaches the ring as a current into the four stage rails vr1..vr4: through
the common tail gate vbp (delta I = -gm_T v(vbp), gm_T of the four ring tails MT at their
operating point) or as a tune current of its own into the rails.  So S_f = (df/dI)^2 S_I, with
df/dI the ring's sensitivity to a DC current into the four rails.

Ring (quasi-static runs, `ring_sens`): the extracted ring3 (build/pex/ring3_rc.spice) in the
committed deck sim/ring/tb_ring3.sp (ringvco.ringbench.run_inc), at the centring vbp of
build/ring3_detail_pex.json, kick start, no mismatch, 12 ns at 10 ps, f over the last 6 ns;
central differences of +-DI_RAIL/4 DC into each rail (df/dI), +-DV_VBP on vbp (df/dvbp) and
+-DV_DD on VDD with vbp moved along (constant source-gate voltage of the tails: the DC pushing
of any bias that holds the tail gate to VDD).  Hand check: df/dvbp = -gm_T df/dI.

Candidate bench (`bench_deck`, ideal elements only here): VDD, Vtune (VTUNE_C, noiseless: the
loop filter's noise is the PLL's), the start switch held open (enb = VDD), the reference current
IREF (ideal) with its noise as a stated input figure EPS_REF (relative, white at 1 MHz: a
1-Ohm resistor's thermal noise through a VCCS beside IREF), the four ring tails MT (kit devices,
drains held at the ring's mean rail voltage) as the load of vbp, and the output
fm = df/dI (i_tune - gm_T v(vbp)) built with an E and an H source.  IREF is centred by a DC
sweep so that tails plus tune carry the ring current i_c of the detail file.  `.noise` gives
S_fm, S_vbp and S_itune at the DC point; the DC point gives the leakage offset v(vd) - v(vbp).

Model (`model`): hand analysis per device.  Each device of the candidate is run alone at its
terminal voltages in the bench's DC point (`.noise`: drain current density S_id, fitted
S_w + K_f/f^a; gm = sqrt(S_id/S_vg); gate leakage; gate capacitance at 1 MHz; resistors: R and
their current density; capacitors: C at 1 MHz).  The figures are printed per device (gm/Id,
W*L, gamma = S_w/(4kT gm), K_f gate-referred per area) and carried through the candidate's
transfer by hand: diode node 1/gm_D, the RC pole (R + 1/gm_D) C_vbp of a filter, the
degenerated V-to-I (gm R i_R + i_d)/(1 + gm R), the tune mirror 4 gm_t/gm_TD, the gate leakage
shot noise 2 q I_g into vbp, the reference figure.  Compared with the simulation (tolerance
AGREE_DB).  The ring floor (RING_PN, ideal vbp) is read from build/results/ring3_pn.json when
it exists, else the issue's schematic figures RING_FLOOR_DEFAULT, and the source is printed.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import corners as C
from .measure import MeasureError
from .ngspice import CONTROL_HEAD, SimError, run_many
from .paths import BUILD, RESULTS, ROOT
from .pnbench import Dev, fit_noise, read_noise
from .ringbench import DECK as RING_DECK, run_inc, steady, wave

K_BOLTZ = 1.380649e-23
Q_E = 1.602176634e-19
F_M = 1e6                       # offset [Hz]
F0 = 2.44e9
L_LIMIT = -85.0                 # CORE_PN [dBc/Hz]
L_BIAS_TARGET = -88.0           # the issue's bias allowance at tt [dBc/Hz]
AGREE_DB = 3.0                  # model vs simulation, chosen candidate, tt
BIAS_DIR = ROOT / "sim" / "bias3"
PEX = BUILD / "pex" / "ring3_rc.spice"
DETAIL = BUILD / "ring3_detail_pex.json"
RING_PN = RESULTS / "ring3_pn.json"
OUT = BUILD / "budget3.json"
# the issue's schematic-orientation ring floor (ideal vbp), used until RING_PN exists
RING_FLOOR_DEFAULT = {"tt": -89.6, "ss": -86.9, "ff": -89.6}
# reference current noise, relative, at 1 MHz: revision 2's reference group at vbp (34.6 nV/rtHz,
# docs/phase_noise.md "Bias-noise remedies", B2) times its ring-source gm/I (13.8 /V) = 4.8e-7
EPS_REF = 34.6e-9 * 13.8
VTUNE_C = 0.6                   # tune voltage of the noise point (middle of 0.3-0.9 V)
# ring quasi-static steps: DC current into the four rails (total), vbp, VDD
DI_RAIL = 20e-6
DV_VBP = 5e-3
DV_DD = 50e-3
SENS = dict(dt=10e-12, t_stop=12e-9, t_meas=6e-9)
TAIL = dict(w=96.0, l=0.5, ng=12, n=4)     # ring3 stage tail MT (build/netlist/ring3.spice)
NOISE_F = (1e3, 1e8)
CORNERS = ("tt", "ss", "ff")

# candidate: subckt file, pins (bench node of each), reference node, tune path, notes
CANDS = {
    "A": dict(name="mirror", file="b3_mirror.sp", subckt="b3_mirror", pins=("vdd", "0", "vbp", "vtune"),
              ref="vbp", tune=False, filt=False, iref_range=(40e-6, 300e-6)),
    "B": dict(name="filt_mos", file="b3_filt_mos.sp", subckt="b3_filt_mos",
              pins=("vdd", "0", "vd", "vbp", "enb"), ref="vd", tune=True, filt=True,
              iref_range=(5e-6, 60e-6)),
    "C": dict(name="filt_mim", file="b3_filt_mim.sp", subckt="b3_filt_mim",
              pins=("vdd", "0", "vd", "vbp", "enb"), ref="vd", tune=True, filt=True,
              iref_range=(5e-6, 60e-6)),
}
TUNE = dict(file="b3_tune.sp", subckt="b3_tune", pins=("vdd", "0", "vtune", "vrt", "vrt", "vrt", "vrt"))


class BudgetError(RuntimeError):
    pass


def kt4(c: C.Corner) -> float:
    return 4 * K_BOLTZ * (c.temp_c + 273.15)


def db(x: float) -> float:
    return float(10 * np.log10(x))


def L_of(s_f: float) -> float:
    """Single-sideband L [dBc/Hz] of an FM density S_f [Hz^2/Hz] at F_M."""
    return db(s_f / (2 * F_M ** 2))


def eps_needed(L_dbc: float, f0=F0, fm=F_M) -> float:
    """Relative tail-current noise [1/rtHz] that gives L_dbc with d ln f / d ln I = 1."""
    return math.sqrt(2 * fm ** 2 * 10 ** (L_dbc / 10)) / f0


# ------------------------------------------------------------------ netlists
def _num(s: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)(u|n|p|meg|k)?", s.strip(), re.I)
    if not m:
        raise BudgetError(f"cannot read the number {s!r}")
    return float(m.group(1)) * {None: 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "meg": 1e6, "k": 1e3}[
        (m.group(2) or "").lower() or None]


@dataclasses.dataclass
class Elem:
    """One kit element of a candidate subckt: MOS (nodes d g s b), resistor (n1 n2 bn), cap (n1 n2).
    Sizes in um.  Node names are local to the subckt."""
    name: str
    kind: str           # "mos", "res", "cap"
    nodes: tuple
    model: str
    w: float
    l: float
    ng: int = 1
    m: int = 1

    def dev(self) -> Dev:
        d, g, s, b = self.nodes
        return Dev(self.name, d, g, s, b, self.model, self.w, self.l, self.ng, self.m)


def subckt_elems(path: Path, name: str) -> tuple[list[str], list[Elem]]:
    """Pins and kit elements of `.subckt name` in path (raises on a missing file or subckt, or a
    subckt without elements)."""
    if not path.is_file():
        raise BudgetError(f"candidate netlist {path} missing")
    text = path.read_text()
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BudgetError(f"{path}: no .subckt {name}")
    pins = m.group(1).split()
    out = []
    for line in m.group(2).splitlines():
        f = line.split()
        if not f or not f[0].upper().startswith("X"):
            continue
        kv = {k.lower(): v for k, v in (x.split("=", 1) for x in f if "=" in x)}
        pos = [x for x in f[1:] if "=" not in x]
        model = pos[-1]
        if "mos" in model:
            out.append(Elem(f[0], "mos", tuple(pos[:4]), model, _num(kv["w"]) * 1e6, _num(kv["l"]) * 1e6,
                            int(kv.get("ng", 1)), int(kv.get("m", 1))))
        elif model in ("rhigh", "rppd", "rsil"):
            out.append(Elem(f[0], "res", tuple(pos[:3]), model, _num(kv["w"]) * 1e6, _num(kv["l"]) * 1e6))
        elif model == "cap_cmim":
            out.append(Elem(f[0], "cap", tuple(pos[:2]), model, _num(kv["w"]) * 1e6, _num(kv["l"]) * 1e6))
        else:
            raise BudgetError(f"{path}: element {f[0]} model {model} is not a kit device this study knows")
    if not out:
        raise BudgetError(f"{path}: .subckt {name} holds no element")
    return pins, out


def bench_deck(c: C.Corner, key: str, iref: float, vr: float, dfdi: float = 1.0, gmt: float = 0.0,
               what: str = "noise", eps_ref: float = EPS_REF) -> str:
    """The candidate bench.  what: "dc" (sweep IREF over the candidate's range: tail and tune
    currents), "noise" (op, written as op.raw, then .noise of fm, vbp and the tune current)."""
    k = CANDS[key]
    pins, _ = subckt_elems(BIAS_DIR / k["file"], k["subckt"])
    if len(pins) != len(k["pins"]):
        raise BudgetError(f"{k['file']}: pins {pins} do not match the bench's {k['pins']}")
    gn = eps_ref * iref / math.sqrt(kt4(c) * 1.0)
    L = [f"* ringvco.budget3 bench: candidate {key} ({k['name']}), corner {c.name}, IREF {iref * 1e6:.4f} uA,"
         f" rails at {vr:.4f} V, Vtune {VTUNE_C} V.  Ideal elements are bench elements only.",
         c.lib_lines().rstrip(), f".include {BIAS_DIR / k['file']}"]
    if k["tune"]:
        L.append(f".include {BIAS_DIR / TUNE['file']}")
    L += [f"VDD vdd 0 {c.vdd:g}", f"VTUNE vtune 0 dc {VTUNE_C} ac 1", f"VENB enb 0 {c.vdd:g}",
          f"IREF {k['ref']} 0 dc {iref:.6e}",
          "* reference noise figure: 1-Ohm thermal noise through a VCCS (relative EPS_REF, white)",
          "RNZ nzr 0 1", f"GNZ {k['ref']} 0 nzr 0 {gn:.6e}",
          f"XB {' '.join(k['pins'])} {k['subckt']}"]
    L += [f"XT{i} vrm vbp vdd vdd sg13_lv_pmos w={TAIL['w']:g}u l={TAIL['l']:g}u ng={TAIL['ng']} m=1"
          for i in range(1, TAIL["n"] + 1)]
    L += [f"VRM vrm 0 {vr:.4f}", f"VRT vrt 0 {vr:.4f}"]
    if k["tune"]:
        L.append(f"XTU {' '.join(TUNE['pins'])} {TUNE['subckt']}")
    L += [f"EFM e1 0 vbp 0 {-gmt * dfdi:.6e}", f"HFM fm e1 VRT {dfdi:.6e}", "HIT it 0 VRT 1"]
    ctl = [".control", CONTROL_HEAD.rstrip()]
    if what == "dc":
        a, b = k["iref_range"]
        ctl += [f"dc IREF {a:.4e} {b:.4e} {(b - a) / 70:.4e}",
                "let itail = i(vrm)", "let itune = i(vrt)",
                "wrdata dc.txt itail itune v(vbp)"]
    else:
        ctl += ["op", "set filetype=ascii", "write op.raw",
                f"noise v(fm) VTUNE dec 20 {NOISE_F[0]:g} {NOISE_F[1]:g}", "setplot noise1",
                "wrdata nz_fm.txt onoise_spectrum",
                f"noise v(vbp) VTUNE dec 20 {NOISE_F[0]:g} {NOISE_F[1]:g}", "setplot noise3",
                "wrdata nz_vbp.txt onoise_spectrum",
                f"noise v(it) VTUNE dec 20 {NOISE_F[0]:g} {NOISE_F[1]:g}", "setplot noise5",
                "wrdata nz_it.txt onoise_spectrum"]
    return "\n".join(L + ctl + [".endc", ".end"]) + "\n"


def read_raw(path: Path) -> dict:
    """Values of an ascii ngspice raw file of one operating point {name: value}."""
    if not path.is_file():
        raise BudgetError(f"{path} missing")
    t = path.read_text()
    m = re.search(r"^Variables:\s*$(.*?)^Values:\s*$(.*)", t, re.M | re.S)
    if not m:
        raise BudgetError(f"{path}: not an ascii raw file")
    names = [ln.split()[1] for ln in m.group(1).strip().splitlines()]
    vals = [float(x) for x in m.group(2).split()[1:]]
    if len(vals) != len(names):
        raise BudgetError(f"{path}: {len(names)} variables, {len(vals)} values")
    return dict(zip(names, vals))


def density_at(d: Path, name: str, f=F_M) -> float:
    """A `.noise` density [unit^2/Hz] at f, log-interpolated (raises on a file without data)."""
    p = d / name
    if not p.is_file():
        raise BudgetError(f"{p} missing")
    try:
        fr, s = read_noise(d, name)
    except ValueError as e:
        raise BudgetError(f"{p}: unreadable ({e})") from None
    if len(fr) < 3 or not (fr[0] <= f <= fr[-1]) or not np.all(np.isfinite(s)):
        raise BudgetError(f"{p}: no data around {f:g} Hz ({len(fr)} points)")
    return float(np.exp(np.interp(np.log(f), np.log(fr), np.log(np.maximum(s, 1e-300)))))


# ------------------------------------------------------------------ ring sensitivities
def ring_sens(corners=("tt",), tag="b3") -> dict:
    """df/dI (rails), df/dvbp, DC pushing at constant tail source-gate voltage, per corner."""
    if not PEX.is_file():
        raise BudgetError(f"extracted ring {PEX} missing (make ring-pex)")
    if not DETAIL.is_file():
        raise BudgetError(f"{DETAIL} missing (python -m ringvco.ringbench sim --dut pex)")
    det = json.loads(DETAIL.read_text())
    cs = C.load()
    deck = RING_DECK.read_text()
    S = SENS
    jobs, meta = [], {}
    for cn in corners:
        if not det.get(cn, {}).get("centred"):
            raise BudgetError(f"{DETAIL.name}: corner {cn} not centred")
        vbp = det[cn]["op"][-1]["vbp"]
        c = cs[cn]
        runs = {"0": (c, vbp, 0.0), "i+": (c, vbp, DI_RAIL), "i-": (c, vbp, -DI_RAIL),
                "v+": (c, vbp + DV_VBP, 0.0), "v-": (c, vbp - DV_VBP, 0.0),
                "d+": (dataclasses.replace(c, vdd=c.vdd + DV_DD), vbp + DV_DD, 0.0),
                "d-": (dataclasses.replace(c, vdd=c.vdd - DV_DD), vbp - DV_DD, 0.0)}
        meta[cn] = dict(vbp=vbp, i_c=det[cn]["i_c"])
        for r, (cc, v, di) in runs.items():
            inc = run_inc(cc, PEX, v, "kick", 0, S["dt"], S["t_stop"])
            if di:
                inc += "".join(f"IRAIL{k} 0 vr{k} dc {di / 4:.6e}\n" for k in range(1, 5))
            name = f"{tag}_ring_{cn}_{r.replace('+', 'p').replace('-', 'm')}"
            jobs.append((deck, name, ("ring.txt",), {"run.inc": inc}))
            meta[cn].setdefault("runs", {})[r] = (name, cc.vdd)
    dirs = run_many(jobs, label=f"{tag} ring sensitivities")
    out = {}
    for cn in corners:
        f, vr, irg = {}, {}, {}
        for r, (name, vdd) in meta[cn]["runs"].items():
            try:
                s = steady(wave(dirs[name]), vdd, S["t_meas"])
            except MeasureError as e:
                raise BudgetError(f"{name}: {e}") from None
            f[r], vr[r], irg[r] = s["f"], float(np.mean(s["vr"])), s["i"]
        o = dict(vbp=meta[cn]["vbp"], f=f["0"], vr=vr["0"], i_ring=irg["0"], i_c=meta[cn]["i_c"],
                 dfdi=(f["i+"] - f["i-"]) / (2 * DI_RAIL), dfdv=(f["v+"] - f["v-"]) / (2 * DV_VBP),
                 push_vsg=(f["d+"] - f["d-"]) / (2 * DV_DD),
                 runs={r: v[0] for r, v in meta[cn]["runs"].items()})
        o["dlnf_dlni"] = o["dfdi"] * o["i_ring"] / o["f"]
        out[cn] = o
    return out


# ------------------------------------------------------------------ single devices
def dev_deck(c: C.Corner, e: Elem, v: dict) -> str:
    """One element alone at its terminal voltages v {local node: V}: .noise of its current
    (H source, 1 V per A), op, gate current and gate capacitance at 1 MHz (MOS), R (resistor),
    C (capacitor)."""
    h = [f"* ringvco.budget3: element {e.name} ({e.model}) alone, corner {c.name}", c.lib_lines().rstrip()]
    ctl = [".control", CONTROL_HEAD.rstrip(), "op"]
    if e.kind == "mos":
        d, g, s, b = e.nodes
        h += [f"VG g 0 dc {v[g]:.5f} ac 1", f"VD d 0 dc {v[d]:.5f}", f"VS s 0 dc {v[s]:.5f}",
              f"VB b 0 dc {v[b]:.5f}", e.dev().line("d", "g", "s", "b"), "H1 out 0 VD 1"]
        ctl += ["let id = i(VD)", "let ig = i(VG)", "wrdata op.txt id ig",
                f"noise v(out) VG dec 20 {NOISE_F[0]:g} {NOISE_F[1]:g}", "setplot noise1",
                "wrdata nz.txt onoise_spectrum", "wrdata nzg.txt inoise_spectrum",
                "setplot const", "ac dec 1 1e6 1e6", "let cg = -imag(i(VG))/(2*pi*1e6)", "wrdata ac.txt cg"]
    elif e.kind == "res":
        a, bb, bn = e.nodes
        h += [f"VA a 0 dc {v[a]:.6f} ac 1", f"VBB b 0 dc {v[bb]:.6f}", f"VN n 0 dc {v[bn]:.5f}",
              f"XR a b n {e.model} w={e.w:g}e-6 l={e.l:g}e-6", "H1 out 0 VBB 1"]
        ctl += [f"dc VA {v[a]:.6f} {v[a] + 0.05:.6f} 0.05", "let ir = i(VBB)", "wrdata rdc.txt ir",
                f"noise v(out) VA dec 20 {NOISE_F[0]:g} {NOISE_F[1]:g}", "setplot noise1",
                "wrdata nz.txt onoise_spectrum"]
    else:
        a, bb = e.nodes
        h += [f"VA a 0 dc {v[a]:.5f} ac 1", f"VBB b 0 dc {v[bb]:.5f}",
              f"XC a b {e.model} w={e.w:g}e-6 l={e.l:g}e-6"]
        ctl += ["ac dec 1 1e6 1e6", "let cg = -imag(i(VA))/(2*pi*1e6)", "wrdata ac.txt cg",
                "let zero = 0*cg", "wrdata op.txt zero"]
    return "\n".join(h + ctl + [".endc", ".end"]) + "\n"


def _col(d: Path, name: str, col: int = 1) -> float:
    rows = [ln.split() for ln in (d / name).read_text().splitlines()[1:] if ln.strip()]
    if not rows:
        raise BudgetError(f"{d / name}: no data")
    return float(rows[0][col])


def dev_figures(c: C.Corner, e: Elem, d: Path) -> dict:
    """Noise figures of one element from its single run."""
    r = dict(name=e.name, kind=e.kind, model=e.model, w=e.w, l=e.l, ng=e.ng, m=e.m)
    if e.kind == "mos":
        f, s = read_noise(d, "nz.txt")
        fg, sg = read_noise(d, "nzg.txt")
        r["id"] = abs(_col(d, "op.txt", 1))
        r["ig"] = abs(_col(d, "op.txt", 2))
        r["cg"] = _col(d, "ac.txt", 1)
        i1k = int(np.argmin(np.abs(f - 1e4)))
        r["gm"] = float(math.sqrt(s[i1k] / sg[i1k])) if sg[i1k] > 0 else 0.0
        r["s1m"] = density_at(d, "nz.txt")
        if r["id"] > 1e-9:
            sw, kf, a, err = fit_noise(f, s, band=(1e3, 1e8))
            r.update(sw=sw, kf=kf, a=a, fit_err_db=err, gm_id=r["gm"] / r["id"],
                     gamma=sw / (kt4(c) * r["gm"]) if r["gm"] > 0 else float("nan"),
                     # gate-referred flicker per area [V^2 um^2] at 1 Hz
                     kvg=kf / r["gm"] ** 2 * e.w * e.l * e.m if r["gm"] > 0 else float("nan"))
    elif e.kind == "res":
        rows = [ln.split() for ln in (d / "rdc.txt").read_text().splitlines()[1:] if ln.strip()]
        if len(rows) != 2:
            raise BudgetError(f"{d / 'rdc.txt'}: {len(rows)} rows, not the two DC points")
        r["r"] = 0.05 / (float(rows[1][1]) - float(rows[0][1]))
        r["i"] = abs(float(rows[0][1]))
        r["s1m"] = density_at(d, "nz.txt")
        r["s_thermal"] = kt4(c) / r["r"]
    else:
        r["c"] = _col(d, "ac.txt", 1)
    return r


def local_voltages(op: dict, inst: str, pins: list[str], bench_pins: tuple, elems: list[Elem]) -> dict:
    """Local node -> DC voltage for the elements of instance `inst` (pins mapped to bench nodes,
    internal nodes read as v(inst.node))."""
    pmap = dict(zip(pins, bench_pins))
    out = {}
    for e in elems:
        for n in e.nodes:
            if n in out:
                continue
            bn = pmap.get(n)
            if bn == "0" or n in ("vss", "0"):
                out[n] = 0.0
                continue
            key = f"v({bn})" if bn else f"v({inst}.{n})"
            if key not in op:
                raise BudgetError(f"operating point has no {key} (candidate node {n} of {inst})")
            out[n] = op[key]
    return out


# ------------------------------------------------------------------ the bench runs
def centre_iref(cs, keys, corners, sens, tag="b3") -> dict:
    """IREF per (candidate, corner) for tails + tune = the ring's centring current i_c."""
    jobs = []
    for k in keys:
        for cn in corners:
            jobs.append((bench_deck(cs[cn], k, 1e-6, sens[cn]["vr"], what="dc"), f"{tag}_dc_{k}_{cn}", ("dc.txt",)))
    dirs = run_many(jobs, label=f"{tag} bias centring")
    out = {}
    from .ngspice import read_wrdata
    for k in keys:
        for cn in corners:
            w = read_wrdata(dirs[f"{tag}_dc_{k}_{cn}"] / "dc.txt")
            x = [c for c in w if c not in ("itail", "itune", "v(vbp)")][0]
            tot = w["itail"] + w["itune"]
            tgt = sens[cn]["i_c"]
            if not (tot.min() <= tgt <= tot.max()):
                raise BudgetError(f"candidate {k} at {cn}: IREF range gives {tot.min() * 1e3:.3f}-"
                                  f"{tot.max() * 1e3:.3f} mA, not the ring's {tgt * 1e3:.3f} mA")
            o = np.argsort(tot)
            out[(k, cn)] = float(np.interp(tgt, tot[o], w[x][o]))
    return out


def gm_tail(c: C.Corner, vbp: float, vr: float, tag="b3", name=None) -> tuple[float, Path]:
    """gm of the four ring tails at (vbp, vr), one single-device run (x4)."""
    e = Elem("XT", "mos", ("d", "g", "s", "b"), "sg13_lv_pmos", TAIL["w"], TAIL["l"], TAIL["ng"], 1)
    v = {"d": vr, "g": vbp, "s": c.vdd, "b": c.vdd}
    d = run_many([(dev_deck(c, e, v), name or f"{tag}_tail_{c.name}", ("nz.txt", "nzg.txt", "op.txt"))],
                 label=f"{tag} tail")[name or f"{tag}_tail_{c.name}"]
    fig = dev_figures(c, e, d)
    return TAIL["n"] * fig["gm"], d


def sim(keys=("A", "B", "C"), corners=("tt",), tag="b3", eps_ref=EPS_REF, write=True) -> dict:
    """Ring sensitivities, candidate centring, candidate .noise and single-element runs."""
    t0 = time.monotonic()
    cs = C.load()
    sens = ring_sens(corners, tag)
    # gm_T at the ring's centring point (hand check of df/dvbp = -gm_T df/dI)
    for cn in corners:
        g, _ = gm_tail(cs[cn], sens[cn]["vbp"], sens[cn]["vr"], tag, f"{tag}_tail_{cn}_centre")
        sens[cn]["gm_t_centre"] = g
    iref = centre_iref(cs, keys, corners, sens, tag)
    # first pass: op of each bench (gm_T at its own vbp is needed for the fm weights)
    jobs = [(bench_deck(cs[cn], k, iref[(k, cn)], sens[cn]["vr"], 1.0, 0.0, eps_ref=eps_ref),
             f"{tag}_op_{k}_{cn}", ("op.raw",)) for k in keys for cn in corners]
    dirs = run_many(jobs, label=f"{tag} bias op")
    res = {"sens": sens, "eps_ref": eps_ref, "cands": {}}
    djobs, dmeta, nj = [], {}, []
    for k in keys:
        cd = CANDS[k]
        pins, elems = subckt_elems(BIAS_DIR / cd["file"], cd["subckt"])
        parts = [("XB", pins, cd["pins"], elems)]
        if cd["tune"]:
            tp, te = subckt_elems(BIAS_DIR / TUNE["file"], TUNE["subckt"])
            parts.append(("XTU", tp, TUNE["pins"], te))
        for cn in corners:
            c = cs[cn]
            op = read_raw(dirs[f"{tag}_op_{k}_{cn}"] / "op.raw")
            r = dict(iref=iref[(k, cn)], vbp=op["v(vbp)"], itail=op["i(vrm)"], itune=op["i(vrt)"],
                     vd=op.get("v(vd)"), op_dir=str(dirs[f"{tag}_op_{k}_{cn}"]))
            r["leak_offset"] = (r["vd"] - r["vbp"]) if cd["filt"] else 0.0
            res["cands"].setdefault(k, {})[cn] = r
            for inst, p, bp, el in parts:
                v = local_voltages(op, inst.lower(), p, bp, el)
                for e in el:
                    nm = f"{tag}_dev_{k}_{cn}_{inst}_{e.name}".lower()
                    outs = {"mos": ("nz.txt", "nzg.txt", "op.txt", "ac.txt"), "res": ("nz.txt", "rdc.txt"),
                            "cap": ("ac.txt",)}[e.kind]
                    djobs.append((dev_deck(c, e, v), nm, outs))
                    dmeta.setdefault((k, cn), []).append((inst, e, nm))
            # the ring tails at this candidate's own vbp
            et = Elem("XT", "mos", ("d", "g", "s", "b"), "sg13_lv_pmos", TAIL["w"], TAIL["l"], TAIL["ng"], 1)
            nm = f"{tag}_dev_{k}_{cn}_tail"
            djobs.append((dev_deck(c, et, {"d": sens[cn]["vr"], "g": r["vbp"], "s": c.vdd, "b": c.vdd}), nm,
                          ("nz.txt", "nzg.txt", "op.txt", "ac.txt")))
            dmeta[(k, cn)].append(("ring", et, nm))
    ddirs = run_many(djobs, label=f"{tag} single elements")
    for (k, cn), lst in dmeta.items():
        c = cs[cn]
        figs = []
        for inst, e, nm in lst:
            fg = dev_figures(c, e, ddirs[nm])
            fg["inst"] = inst
            figs.append(fg)
        r = res["cands"][k][cn]
        r["elems"] = figs
        tail = [f for f in figs if f["inst"] == "ring"][0]
        r["gm_t"] = TAIL["n"] * tail["gm"]
        nj.append((bench_deck(c, k, r["iref"], sens[cn]["vr"], sens[cn]["dfdi"], r["gm_t"], eps_ref=eps_ref),
                   f"{tag}_nz_{k}_{cn}", ("op.raw", "nz_fm.txt", "nz_vbp.txt", "nz_it.txt")))
    ndirs = run_many(nj, label=f"{tag} bias noise")
    for k in keys:
        for cn in corners:
            r = res["cands"][k][cn]
            d = ndirs[f"{tag}_nz_{k}_{cn}"]
            r["nz_dir"] = str(d)
            r["s_fm"] = density_at(d, "nz_fm.txt")
            r["s_vbp"] = density_at(d, "nz_vbp.txt")
            r["s_it"] = density_at(d, "nz_it.txt") if CANDS[k]["tune"] else 0.0
            r["L_sim"] = L_of(r["s_fm"])
    res["wall_s"] = time.monotonic() - t0
    res["date"] = time.strftime("%Y-%m-%d")
    res["corners"] = list(corners)
    if write:
        OUT.write_text(json.dumps(res, indent=1, default=float))
    return res


# ------------------------------------------------------------------ the hand model
def model(k: str, r: dict, c: C.Corner, dfdi: float, eps_ref: float = EPS_REF) -> dict:
    """Hand analysis of candidate k from its element figures r["elems"] (single runs) and the
    ring's df/dI: {contribution: S_f [Hz^2/Hz] at F_M}.  No use of the candidate's own .noise."""
    w = 2 * math.pi * F_M
    el = {(f["inst"], f["name"]): f for f in r["elems"]}
    tail = el[("ring", "XT")]
    gm_t = TAIL["n"] * tail["gm"]
    parts = {}
    cd = CANDS[k]
    x = {n: f for (i, n), f in el.items() if i == "XB"}
    md = x["XMD"]
    gmd = md["gm"]
    c_tail = TAIL["n"] * tail["cg"]
    ig_vbp = TAIL["n"] * tail["ig"]
    s_ref = (eps_ref * r["iref"]) ** 2
    if not cd["filt"]:
        # diode node = vbp: admittance gm_D + jw C (tails and diode gates)
        y2 = gmd ** 2 + (w * (c_tail + md["cg"])) ** 2
        hv = 1.0 / y2                                   # |v/i|^2 at vbp
        parts["IREF (figure)"] = s_ref * hv
        parts["XMD"] = md["s1m"] * hv
        parts["gate leakage"] = 2 * Q_E * (ig_vbp + md["ig"]) * hv
        if "XMV" in x:
            mv, rv = x["XMV"], x["XRV"]
            gr = mv["gm"] * rv["r"]
            parts["XMV"] = mv["s1m"] / (1 + gr) ** 2 * hv
            parts["XRV"] = rv["s1m"] * (gr / (1 + gr)) ** 2 * hv
        sf = {n: gm_t ** 2 * s for n, s in parts.items()}
    else:
        rs = [f for n, f in x.items() if f["kind"] == "res"]
        rt = sum(f["r"] for f in rs)
        caps = [f for n, f in x.items() if f["kind"] == "cap"]
        mc = [f for n, f in x.items() if f["kind"] == "mos" and n not in ("XMD", "XSB")]
        c_vbp = c_tail + sum(f["c"] for f in caps) + sum(f["cg"] for f in mc)
        rz = rt + 1 / gmd
        h2 = 1.0 / (1 + (w * rz * c_vbp) ** 2)           # |H|^2 of the RC from vd to vbp
        z2 = rz ** 2 * h2                                 # |Z|^2 seen by a current into vbp
        parts["IREF (figure)"] = s_ref / gmd ** 2 * h2
        parts["XMD"] = md["s1m"] / gmd ** 2 * h2
        parts["rhigh R"] = sum(f["s1m"] * f["r"] ** 2 for f in rs) * h2
        parts["XSB (open)"] = x["XSB"]["s1m"] * rt ** 2 * h2
        parts["gate leakage"] = 2 * Q_E * (ig_vbp + sum(f["ig"] for f in mc)) * z2
        sf = {n: gm_t ** 2 * s for n, s in parts.items()}
        r["model_filter"] = dict(r_total=rt, c_vbp=c_vbp, f_pole=1 / (2 * math.pi * rz * c_vbp),
                                 leak=ig_vbp + sum(f["ig"] for f in mc),
                                 offset_hand=(ig_vbp + sum(f["ig"] for f in mc)) * rt)
    if cd["tune"]:
        t = {n: f for (i, n), f in el.items() if i == "XTU"}
        mv, rv, mtd = t["XMV"], t["XRV"], t["XMTD"]
        tails = [f for n, f in t.items() if re.fullmatch(r"XMT\d", n)]
        gain2 = (sum(f["gm"] for f in tails) / mtd["gm"]) ** 2
        gr = mv["gm"] * rv["r"]
        sf["tune XMV"] = mv["s1m"] / (1 + gr) ** 2 * gain2
        sf["tune XRV"] = rv["s1m"] * (gr / (1 + gr)) ** 2 * gain2
        sf["tune XMTD"] = mtd["s1m"] * gain2
        sf["tune tails XMT1-4"] = sum(f["s1m"] for f in tails)
    return {n: dfdi ** 2 * s for n, s in sf.items()}


def ring_floor() -> tuple[dict, str]:
    if RING_PN.is_file():
        try:
            d = json.loads(RING_PN.read_text())["corners"]
            return {c: float(v["L_ring"]) for c, v in d.items()}, f"{RING_PN.relative_to(ROOT)} (RING_PN run)"
        except (KeyError, ValueError, TypeError) as e:
            raise BudgetError(f"{RING_PN}: unreadable ({e})") from None
    return dict(RING_FLOOR_DEFAULT), "issue's schematic figures (build/results/ring3_pn.json not present)"


def table(res: dict, keys=None, out=sys.stdout) -> dict:
    """Print the contribution table per candidate and corner; return {(k, cn): (L_model, L_sim)}."""
    cs = C.load()
    floor, src = ring_floor()
    sens = res["sens"]
    p = lambda *a: print(*a, file=out)
    p(f"ring floor (ideal vbp): {', '.join(f'{c} {v:.1f}' for c, v in floor.items())} dBc/Hz, from {src}")
    p(f"reference noise figure EPS_REF = {res['eps_ref']:.3g} /rtHz relative at 1 MHz (input, white)")
    p(f"relative tail-current noise for {L_BIAS_TARGET:g} dBc/Hz at d ln f/d ln I = 1: "
      f"{eps_needed(L_BIAS_TARGET):.3g} /rtHz")
    for cn in res["corners"]:
        s = sens[cn]
        p(f"\nring3 extracted, {cn}: vbp {s['vbp']:.4f} V, f {s['f'] / 1e9:.4f} GHz, I_ring {s['i_ring'] * 1e3:.3f} mA,"
          f" vr {s['vr']:.3f} V; df/dI {s['dfdi'] * 1e-12:.4f} MHz/uA (d ln f/d ln I {s['dlnf_dlni']:.3f}),"
          f" df/dvbp {s['dfdv'] / 1e9:.2f} GHz/V (hand -gm_T df/dI {-s['gm_t_centre'] * s['dfdi'] / 1e9:.2f},"
          f" gm_T {s['gm_t_centre'] * 1e3:.2f} mS), pushing at constant V_SG {s['push_vsg'] / 1e9:.2f} GHz/V")
    agree = {}
    for k in keys or res["cands"]:
        for cn in res["corners"]:
            r = res["cands"][k][cn]
            c = cs[cn]
            parts = model(k, r, c, sens[cn]["dfdi"], res["eps_ref"])
            tot = sum(parts.values())
            lm, ls = L_of(tot), r["L_sim"]
            agree[(k, cn)] = (lm, ls)
            p(f"\ncandidate {k} ({CANDS[k]['name']}), {cn}: IREF {r['iref'] * 1e6:.2f} uA, vbp {r['vbp']:.4f} V, "
              f"tails {r['itail'] * 1e3:.3f} mA, tune {r['itune'] * 1e3:.3f} mA "
              f"(share {r['itune'] / (r['itail'] + r['itune']):.3f}), gm_T {r['gm_t'] * 1e3:.2f} mS")
            if "model_filter" in r:
                mf = r["model_filter"]
                p(f"  filter: R {mf['r_total'] / 1e6:.3f} MOhm, C_vbp {mf['c_vbp'] * 1e12:.2f} pF, pole "
                  f"{mf['f_pole'] / 1e3:.2f} kHz, leakage into vbp {mf['leak'] * 1e9:.3f} nA: offset hand "
                  f"{mf['offset_hand'] * 1e3:.2f} mV, simulated v(vd)-v(vbp) {r['leak_offset'] * 1e3:.2f} mV "
                  f"= {r['leak_offset'] * sens[cn]['dfdv'] / 1e6:+.1f} MHz")
            p(f"  {'element':<22} {'model':>5} {'I [uA]':>9} {'gm/Id':>6} {'W*L um2':>8} {'gamma':>6} "
              f"{'Kvg V2um2':>10} {'S(1MHz)':>10}")
            for f in r["elems"]:
                if f["kind"] == "mos" and "gm_id" in f:
                    p(f"  {f['inst'] + '.' + f['name']:<22} {f['model'][-4:]:>5} {f['id'] * 1e6:9.2f} "
                      f"{f['gm_id']:6.2f} {f['w'] * f['l'] * f['m']:8.1f} {f['gamma']:6.2f} {f['kvg']:10.3g} "
                      f"{f['s1m']:10.3g}")
                elif f["kind"] == "res":
                    p(f"  {f['inst'] + '.' + f['name']:<22} {f['model'][-4:]:>5} {f['i'] * 1e6:9.4f} "
                      f"{'R':>6} {f['r'] / 1e3:8.1f}k {'':>6} {'':>10} {f['s1m']:10.3g}")
            p(f"  {'contribution':<22} {'L [dBc/Hz]':>11} {'rel. tail noise':>16}")
            i_ring = r["itail"] + r["itune"]
            for n, sv in sorted(parts.items(), key=lambda kv: -kv[1]):
                rel = math.sqrt(sv) / abs(sens[cn]["dfdi"]) / i_ring
                p(f"  {n:<22} {L_of(sv):11.1f} {rel:16.3g}")
            fl = floor.get(cn)
            tot_all = 10 * np.log10(10 ** (lm / 10) + 10 ** (fl / 10)) if fl is not None else float("nan")
            p(f"  L_bias model {lm:.1f}, simulated {ls:.1f} dBc/Hz (model - sim {lm - ls:+.2f} dB); "
              f"with the ring floor {fl:.1f} -> {tot_all:.1f} dBc/Hz (limit {L_LIMIT:g})")
    return agree


RES_PITCH_EXTRA = 1.0           # um: resistor row pitch = w + 1.0 (the core's rhigh rows: 0.5 um at 1.5 um)
RES_SEG = (12.0, 1.1)           # um: longest segment, head length added per segment (alayout.rhigh_geom)
MIM_ENC = 0.6                   # um: margin around a MIM plate
CAP_ROUTING = 1.2               # a MOS capacitor's few wires: its own factor instead of model3.ROUTING


def res_rows(w: float, l: float) -> float:
    """A resistor as rows of segments [um2]: ceil(L / RES_SEG[0]) segments, a head of RES_SEG[1]
    each, at the row pitch W + RES_PITCH_EXTRA (ringvco.area3 uses it too)."""
    k = math.ceil(l / RES_SEG[0] - 1e-9)
    return (l + k * RES_SEG[1]) * (w + RES_PITCH_EXTRA)


def area(key: str) -> dict:
    """Area estimate [um2] of candidate `key` (and its tune path): MOS devices by
    model3.footprint x model3.ROUTING (the CORE_AREA estimate's method), a MOS capacitor x
    CAP_ROUTING, resistors as rows of segments, the MIM plate with its margin; stacked = the MIM
    over the resistor rows (it sits in the upper metals), counted once as the larger of the two."""
    from .model3 import ROUTING, footprint
    cd = CANDS[key]
    _, el = subckt_elems(BIAS_DIR / cd["file"], cd["subckt"])
    if cd["tune"]:
        el = el + subckt_elems(BIAS_DIR / TUNE["file"], TUNE["subckt"])[1]
    mos = capm = res = mim = 0.0
    for e in el:
        if e.kind == "mos":
            fp = footprint(e.w, e.l, e.ng) * e.m
            if e.nodes[0] == e.nodes[2]:            # drain = source: a capacitor
                capm += CAP_ROUTING * fp
            else:
                mos += ROUTING * fp
        elif e.kind == "res":
            res += res_rows(e.w, e.l)
        else:
            mim += (e.w + 2 * MIM_ENC) * (e.l + 2 * MIM_ENC)
    side = mos + capm + res + mim
    stacked = mos + capm + max(res, mim)
    return dict(mos=mos, mos_cap=capm, res=res, mim=mim, side_by_side=side, stacked=stacked)


CHOSEN = "B"                    # docs/phase_noise.md "Revision 3: noise budget"


def agreement(res: dict, key: str = CHOSEN, corner: str = "tt", tol: float = AGREE_DB) -> tuple[float, float, bool]:
    """(L_model, L_sim, within tol) of candidate `key` at `corner` from a sim result."""
    if key not in res.get("cands", {}) or corner not in res["cands"][key]:
        raise BudgetError(f"no simulation of candidate {key} at {corner} in the result")
    r = res["cands"][key][corner]
    lm = L_of(sum(model(key, r, C.load()[corner], res["sens"][corner]["dfdi"], res["eps_ref"]).values()))
    ls = r["L_sim"]
    if not (np.isfinite(lm) and np.isfinite(ls)):
        raise BudgetError(f"candidate {key} {corner}: non-finite L (model {lm}, sim {ls})")
    return lm, ls, bool(abs(lm - ls) <= tol)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("what", choices=("sim", "model"))
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--cand", default="A,B,C")
    a = ap.parse_args(argv)
    keys = tuple(x.strip() for x in a.cand.split(","))
    try:
        if a.what == "sim":
            res = sim(keys, tuple(C.names(a.corners)))
            print(f"sim: {res['wall_s']:.0f} s wall, {res['date']}, corners {','.join(res['corners'])}")
        else:
            if not OUT.is_file():
                raise BudgetError(f"{OUT} missing: run `python -m ringvco.budget3 sim` first")
            res = json.loads(OUT.read_text())
        table(res, keys)
    except (BudgetError, SimError) as e:
        print(f"ERROR budget3: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
