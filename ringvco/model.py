"""Hand analysis of the 4-stage differential current-fed (starved) ring, as code.

Run `python -m ringvco.model` to print the assumptions and the per-corner predictions
and to write build/results/model.csv (id,corner,source=model,value) for the spec table.

Topology assumed (see docs/core_design.md once the core exists): each of the 8 ring
nodes is driven by a main inverter (wn/wp) from the previous stage, a feed-forward
inverter (ratio ff) from two stages back, and loaded by a cross-coupled latch inverter
(ratio latch).  All inverters sit between a common virtual rail VR and ground; VR is
fed by a current I from a PMOS current source, I = I_off + code*I_u + Vtune/R_vi.

Frequency (charge conservation): every node is charged from VR to VR once per
period, so I = 8 * C_node * V_R * f * (1 + s_c) -> f = I / (8 C_node V_R (1+s_c)),
with s_c the crowbar/latch-contention overhead (assumed 0.25).  V_R is where the ring
stage speed at supply V_R matches that current: f_speed(V_R) = 1/(8 t_d(V_R)) with
t_d = C_node (V_R/2) / I_eff and I_eff = (1 - latch) I_ramp + ff I_full: I_full is the
mean n/p saturation current at |Vgs| = V_R, I_ramp its mean while the gate ramps from
V_R/2 to V_R (the main input moves during the output transition), the feed-forward input
leads by a stage and is already switched, the latch opposes.  A first version used
I_full for all three and came out 71 % fast against ngspice (tests/test_model_vs_ngspice).

Start-up (linear model of the ring): a differential stage gives
s C = gm (0.707 + latch) - g_o + j gm (0.707 + ff) for 45 deg per stage, so the
oscillation grows at sigma = (gm (0.707+latch) - g_o)/C; periods to grow from the
node's kT/C noise to V_R/2 are ln(V_R/2 / sqrt(kT/C)) * f / sigma, plus ~3 time
constants to settle to 5 %.

Phase noise (the ring form of Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring
oscillators"; white noise only, 1/f^2 region):
L(df) = 8/(3 eta) * kT/P * V_DD/V_char * (f0/df)^2, eta ~ 0.75 (rise-time to delay ratio),
V_char = V_ov/gamma with the effective overdrive V_ov = 2 Id/gm of the inverter devices at
mid-swing (V_R/2), gamma = 2/3 (long-channel) doubled for short channel (gamma = 4/3), and
P the power drawn by the ring from VDD.  FoM = -L + 20 log(f0/df) - 10 log(P/1 mW).

Phase spacing: each spacing is one stage delay; sigma(t_d)/t_d from the area law of Pelgrom,
Duinmaijer and Welbers ("Matching properties of MOS transistors"),
sigma_Vt = A_VT/sqrt(WL) and sigma_beta = A_beta/sqrt(WL) (kit coefficients), weighted
by gm/Id at the operating point; the spacing rms error is 45 deg * sigma(t_d)/t_d.

Supply pushing: VDD only reaches the ring through the current source's output
conductance: dI/dVDD = I * lambda(L) with lambda scaled as L_REF/L from the extracted
value; df/dVDD = (df/dI) * dI/dVDD.
"""
from __future__ import annotations

import math
import sys

import numpy as np
from scipy.optimize import brentq

from . import corners as C
from . import results as R
from . import devices as D
from .design import DESIGN
from .paths import RESULTS

K_B = 1.380649e-23
N_NODES = 8
VT_LO, VT_HI = 0.3, 0.9
F_LO, F_HI, F_C = 2.400e9, 2.480e9, 2.440e9
CODES = range(16)
S_CROWBAR = 0.25
V_HEADROOM = 0.15     # saturation voltage of the PMOS current source feeding VR      # assumed contention/crowbar overhead (to be measured)
ETA = 0.75
GAMMA_SC = 4 / 3

ASSUMPTIONS = [
    f"4-stage differential ring, {N_NODES} nodes, all inverters on a current-fed virtual rail VR",
    f"charge conservation f = I/(8 C V_R (1+s_c)), crowbar overhead s_c = {S_CROWBAR}",
    "stage speed: t_d = C (V_R/2) / I_eff, I_eff = (1-latch) I_ramp + ff I_full (kit curves)",
    "node C = next main + ff + latch gate caps + own drain caps + c_load + c_wire (extracted per um)",
    "I = 16 (I_u (7+code) + Vtune/(2 R_t)); I_u = (Vgs/R_ref - (VDD-Vgs)/(4 R_c)) W_u/W_d",
    f"phase noise: ring expression of 'Jitter and phase noise in ring oscillators', eta = {ETA}, gamma = {GAMMA_SC:.2f}, white noise only",
    "mismatch: area law of 'Matching properties of MOS transistors' with the kit's A_VT, A_beta; spacing error = 45 deg * sigma(t_d)/t_d",
    "pushing: replica bias removes the source conductance term; residual lambda(L)/10 assumed",
    "start-up: linear growth from sqrt(kT/C) at rate sigma, +3 time constants to settle",
]


class ModelError(RuntimeError):
    pass


class Ring:
    def __init__(self, corner: C.Corner, dev: dict, d=DESIGN):
        self.c, self.n, self.p, self.d = corner, dev["n"], dev["p"], d
        self.rsh = D.sheet_resistance(corner.res, "rhigh")   # ohm/sq at this corner
        # reference: I_ref = Vgs(MR1, 4/1 um)/R_ref solved on the extracted long-device curve,
        # minus the supply compensation (VDD - Vgs_c)/R_c/ncm, mirrored by dac_ratio per DAC
        # unit, times the ring ratio
        lg = dev["n_long"]
        vg, idl = np.array(lg["vgs"]), np.array(lg["ids"])
        rr = d["sq_ref"] * self.rsh
        vgs = brentq(lambda v: np.interp(v, vg, idl) - v / rr, 0.05, corner.vdd - 0.05)
        i_ref = vgs / rr
        vgs_c = vgs   # the compensation diode (1/1 um, ~2 uA) sits near the same Vgs
        i_comp = (corner.vdd - vgs_c) / (d["sq_c"] * self.rsh) / d["ncm"]
        self.i_unit = (i_ref - i_comp) * d["dac_ratio"] * d["ring_ratio"]
        wn, wp, ff, la = d["wn"], d["wp"], d["ff"], d["latch"]
        cg = self.n.cgg * wn + self.p.cgg * wp
        cd = self.n.cdd * wn + self.p.cdd * wp
        # node sees: next stage main gate, ff gate of the stage two on, latch gate (other
        # side's latch), and drains of main + ff + latch on itself
        self.c_node = cg * (1 + ff + la) + cd * (1 + ff + la) + d["c_load"] + d["c_wire"]

    def i_full(self, vr):
        """mean n/p saturation current with the gate fully switched (|Vgs| = V_R)"""
        return 0.5 * (self.n.id_sat(vr, self.d["wn"]) + self.p.id_sat(vr, self.d["wp"]))

    def i_ramp(self, vr):
        """mean n/p current while the gate ramps from V_R/2 to V_R (the input of the main
        inverter moves during the output transition in a ring)"""
        g = np.linspace(vr / 2, vr, 21)
        return float(np.mean([self.i_full(x) for x in g]))

    def f_speed(self, vr):
        """Stage speed at rail V_R: the main inverter's input ramps (i_ramp), the feed-forward
        input leads by one stage and is already switched (ff * i_full), the latch opposes
        with its gate ramping (latch * i_ramp)."""
        d = self.d
        i_eff = self.i_ramp(vr) * (1 - d["latch"]) + d["ff"] * self.i_full(vr)
        td = self.c_node * (vr / 2) / i_eff
        return 1 / (2 * 4 * td)

    def i_ring(self, vr):
        return N_NODES * self.c_node * vr * self.f_speed(vr) * (1 + S_CROWBAR)

    def vr(self, i):
        lo, hi = max(self.n.vt, self.p.vt) + 0.05, self.c.vdd - V_HEADROOM
        if i <= self.i_ring(lo):
            raise ValueError(f"{self.c.name}: I={i*1e3:.4f} mA below the ring's minimum "
                             f"{self.i_ring(lo)*1e3:.4f} mA (would not oscillate)")
        if i >= self.i_ring(hi):
            return hi   # current source in triode: the ring is speed-limited (f saturates)
        return brentq(lambda v: self.i_ring(v) - i, lo, hi)

    def freq_i(self, i):
        return self.f_speed(self.vr(i))

    def current(self, code, vtune):
        d = self.d
        i_tune = vtune / (2 * d["sq_t"] * self.rsh)
        return d["ring_ratio"] * i_tune + (d["nbase"] + code) * self.i_unit

    def freq(self, code, vtune):
        """Frequency; 0.0 where the model's ring is below its minimum current (no oscillation
        predicted within the model's validity, V_R > V_t + 50 mV)."""
        i = self.current(code, vtune)
        lo = max(self.n.vt, self.p.vt) + 0.05
        return 0.0 if i <= self.i_ring(lo) else self.freq_i(i)


def tuning(ring):
    vt = np.linspace(VT_LO, VT_HI, 7)
    return vt, np.array([[ring.freq(k, v) for v in vt] for k in CODES])


def band_metrics(vt, f):
    lo, hi = f[:, 0], f[:, -1]
    covering = (lo <= F_LO) & (hi >= F_HI)
    cover = int(np.sum(covering))
    # overlap of adjacent bands; a band of zero width (saturated or not oscillating) counts 0 %
    overlap = min(((hi[k] - lo[k + 1]) / (hi[k] - lo[k]) if hi[k] > lo[k] and lo[k] > 0 else 0.0)
                  for k in range(len(lo) - 1)) * 100
    # fine range and KVCO ratio on the codes a PLL could lock on: bands touching 2400-2480 MHz
    used = (hi >= F_LO) & (lo <= F_HI)
    if not used.any():
        used = np.zeros_like(used)
        used[int(np.argmin(abs((lo + hi) / 2 - F_C)))] = True
    fine = float(np.min((hi - lo)[used])) / 1e6
    kv = np.diff(f, axis=1) / np.diff(vt)
    with np.errstate(divide="ignore"):
        r = np.where(kv.min(axis=1) > 0, kv.max(axis=1) / np.maximum(kv.min(axis=1), 1e-30), np.inf)
    ratio = float(np.max(r[used]))
    centre = int(np.argmin(abs((lo + hi) / 2 - F_C)))
    return cover, overlap, fine, ratio, centre


def predict(corner: C.Corner, dev, d=DESIGN, mm=None):
    ring = Ring(corner, dev, d)
    vt, f = tuning(ring)
    cover, overlap, fine, ratio, centre = band_metrics(vt, f)
    # operating point at 2.44 GHz
    i_lo, i_hi = ring.i_ring(max(ring.n.vt, ring.p.vt) + 0.06), ring.i_ring(corner.vdd - 0.06)
    if not ring.freq_i(i_lo) < F_C < ring.freq_i(i_hi):
        raise ModelError(f"{corner.name}: 2.44 GHz is outside the ring's range "
                         f"{ring.freq_i(i_lo)/1e9:.2f}-{ring.freq_i(i_hi)/1e9:.2f} GHz in the model "
                         f"(stage speed limit at V_R = VDD - {V_HEADROOM} V): resize the stage")
    i_c = brentq(lambda i: ring.freq_i(i) - F_C, i_lo, i_hi)
    vr = ring.vr(i_c)
    idd = i_c * (1 + d["bias_overhead"])
    # pushing via the current source output conductance
    lam = 0.1 * 0.5 * (dev["p"].lam) * D.L_REF / d["l_mirror"]   # replica-biased: ~1/10 left
    dfdi = (ring.freq_i(i_c * 1.01) - ring.freq_i(i_c * 0.99)) / (0.02 * i_c)
    push = abs(dfdi * i_c * lam) / 1e9
    # start-up from the linear model at mid-rail of V_R
    gm = ring.n.gm(vr / 2, d["wn"]) + ring.p.gm(vr / 2, d["wp"])
    go = (ring.n.lam * ring.n.id_sat(vr / 2, d["wn"]) + ring.p.lam * ring.p.id_sat(vr / 2, d["wp"]))
    sigma = (gm * (0.707 + d["latch"]) - go) / ring.c_node
    v0 = math.sqrt(K_B * (corner.temp_c + 273.15) / ring.c_node)
    periods = (math.log((vr / 2) / v0) + 3) * F_C / sigma if sigma > 0 else float("inf")
    # phase noise ("Jitter and phase noise in ring oscillators")
    p_ring = i_c * corner.vdd
    # characteristic voltage: effective overdrive 2 Id/gm at mid-swing (= Vgs-Vt in square law,
    # and stays finite in moderate inversion where the ring's devices sit)
    gm_id = 0.5 * (ring.n.gm(vr / 2) / ring.n.id_sat(vr / 2) + ring.p.gm(vr / 2) / ring.p.id_sat(vr / 2))
    vchar = (2 / gm_id) / GAMMA_SC
    kt = K_B * (corner.temp_c + 273.15)
    l1m = 10 * math.log10(8 / (3 * ETA) * kt / p_ring * corner.vdd / vchar * (F_C / 1e6) ** 2)
    fom = -l1m + 20 * math.log10(F_C / 1e6) - 10 * math.log10(idd * corner.vdd / 1e-3)
    # phase spacing from mismatch (inverter devices dominate: shared rail, shared current)
    mm = mm or D.mismatch_coefficients()
    L = d["L"]
    sn = math.hypot(dev["n"].gm_id_mid * mm["n"]["avt"], mm["n"]["abeta"]) / math.sqrt(d["wn"] * L)
    sp = math.hypot(dev["p"].gm_id_mid * mm["p"]["avt"], mm["p"]["abeta"]) / math.sqrt(d["wp"] * L)
    # a node's rise and fall share the spacing; main and ff devices both drive (1+ff) area
    s_td = 0.5 * math.hypot(sn, sp) / math.sqrt(1 + d["ff"])
    phase_rms = 45 * s_td * math.sqrt(7 / 8)
    return dict(ring=ring, vt=vt, f=f, CORE_BAND=cover, CORE_OVERLAP=overlap, CORE_FINE=fine,
                CORE_KVCO_RATIO=ratio, centre=centre, CORE_IDD=idd * 1e3, CORE_PUSH=push,
                CORE_START_RAMP=periods, CORE_START_EVEN=periods, CORE_PN=l1m,
                CORE_PHASE_RMS=phase_rms, fom=fom, vr=vr, i_c=i_c, c_node=ring.c_node)


def device_list():
    """(cell multiplicity, kind, w, l, m) of every device, from the schematic generators."""
    import re as _re
    from . import cells
    # instances in vco_core; the revision-3 ring (stage3, ring3) and its bias (trim3, filt3,
    # tune3, bias3; ringvco.area3 estimates the revision-3 core) are not in vco_core yet
    mult = {"stage": 4, "ring": 1, "vref": 1, "trimdac": 1, "vtoi": 1, "repbias": 1, "vco_core": 1,
            "stage3": 0, "ring3": 0, "trim3": 0, "filt3": 0, "tune3": 0, "bias3": 0}
    out = []
    for gen in cells.CELLS:
        sch = gen()
        for it in sch.items:
            m = _re.match(r"C \{(\S+)\} \S+ \S+ \S+ \S+ \{(.*)\}", it)
            if not m or "sg13g2_pr" not in m.group(1):
                continue
            props = dict(kv.split("=", 1) for kv in m.group(2).split() if "=" in kv)
            unit = 1e-6 if "e-6" in props["w"] else 1.0
            w = float(props["w"].rstrip("u").replace("e-6", "")) * (1 if unit == 1.0 else 1)
            l = float(props["l"].rstrip("u").replace("e-6", ""))
            out.append((mult[sch.name], m.group(1).split("/")[-1][:-4], w, l,
                        int(props.get("m", 1)), int(props.get("ng", 1))))
    return out


def area_um2():
    """Core area estimate: each transistor (W/ng + 0.6) x ng (L + 0.5) + 0.5 um of diffusion,
    contacts and spacing, each resistor (l + 1.2) x (w + 1.0), times a routing factor 2.0,
    plus a 1.5 um guard ring around a square."""
    a = 0.0
    for k, kind, w, l, m, ng in device_list():
        if kind.startswith("sg13_"):
            a += k * m * (w / ng + 0.6) * (ng * (l + 0.5) + 0.5)
        else:
            a += k * m * (l + 1.2) * (w + 1.0)
    side = math.sqrt(a * 2.0)
    return (side + 2 * 1.5) ** 2


def buffer_prediction(corner, i_out=5e-3, i_pre=0.5e-3):
    """50-ohm buffer hand figure: an open-drain NMOS stage switching I_out fully into the
    external 50 ohm load (no on-chip back termination): swing = I_out * 50 ohm; a pre-driver
    of I_pre.  Planned sizing, not yet a circuit (periphery issue)."""
    return dict(BUF_SWING=i_out * 50.0 * 1e3, BUF_IDD=(i_out + i_pre) * 1e3)


def div_prediction(corner):
    """Divide-by-4 as two TSPC flip-flops: ~4 switching nodes of ~10 fF at the input rate."""
    c_node, n_nodes = 10e-15, 4
    return dict(DIV_IDD=n_nodes * c_node * corner.vdd * F_C * 1e3)


def run(corner_names=None, verbose=True):
    allc = C.load()
    corner_names = corner_names or list(allc)
    devs = D.extract(corner_names)
    mm = D.mismatch_coefficients()
    rows, preds = [], {}
    for cn in corner_names:
        p = predict(allc[cn], devs[cn], mm=mm)
        p.update(buffer_prediction(allc[cn]))
        p.update(div_prediction(allc[cn]))
        preds[cn] = p
        for k in ("CORE_BAND", "CORE_OVERLAP", "CORE_FINE", "CORE_KVCO_RATIO", "CORE_IDD",
                  "CORE_PUSH", "CORE_START_RAMP", "CORE_START_EVEN", "CORE_PN", "CORE_PHASE_RMS",
                  "BUF_SWING", "BUF_IDD", "DIV_IDD"):
            rows.append((k, cn, "model", f"{p[k]:.6g}"))
    rows.append(("CORE_AREA", "-", "model", f"{area_um2():.6g}"))
    RESULTS.mkdir(parents=True, exist_ok=True)
    R.write(RESULTS / "model.csv", rows, "hand")
    if verbose:
        print("Hand-analysis model of the ring VCO core. Assumptions:")
        for a in ASSUMPTIONS:
            print(f"  - {a}")
        print("Design:", ", ".join(f"{k}={v:g}" for k, v in DESIGN.items()))
        for cn, p in preds.items():
            c = allc[cn]
            print(f"\n[{cn}] {c.mos}/{c.res}, {c.temp_c:g} C, VDD {c.vdd:g} V: C_node={p['c_node']*1e15:.2f} fF")
            print(f"  f(code 0, 0.3 V)={p['f'][0,0]/1e9:.3f} GHz  f(code 15, 0.9 V)={p['f'][-1,-1]/1e9:.3f} GHz"
                  f"  centring code {p['centre']}")
            print(f"  at 2.44 GHz: I_ring={p['i_c']*1e3:.3f} mA, V_R={p['vr']:.3f} V, "
                  f"I_core={p['CORE_IDD']:.3f} mA")
            print(f"  cover={p['CORE_BAND']} codes, overlap={p['CORE_OVERLAP']:.1f} %, fine={p['CORE_FINE']:.0f} MHz,"
                  f" KVCO ratio={p['CORE_KVCO_RATIO']:.2f}, pushing={p['CORE_PUSH']:.3f} GHz/V")
            print(f"  start-up={p['CORE_START_RAMP']:.1f} periods, L(1 MHz)={p['CORE_PN']:.1f} dBc/Hz, "
                  f"FoM={p['fom']:.1f} dB ({165-p['fom']:.1f} dB below the ~165 dB ring limit), "
                  f"phase rms={p['CORE_PHASE_RMS']:.2f} deg")
        print(f"\ncore area estimate {area_um2():.0f} um2")
    return preds


if __name__ == "__main__":
    try:
        run()
    except (ModelError, ValueError) as e:
        print(f"MODEL ERROR: {e}", file=sys.stderr)
        sys.exit(1)
