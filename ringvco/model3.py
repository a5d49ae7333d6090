"""Hand analysis of the revision-3 ring (design.CORE3; cells.stage3/ring3), as code.

    python -m ringvco.model3          # prints every assumption and the budgets; writes build/model3.json
    python -m ringvco.model3 --mc 24 tt [all,tail,...]   # Monte Carlo check of the mismatch budget

The circuit: a 4-stage differential ring, 8 phase nodes p1..p4, n1..n4.  Each stage has the main
inverters (inp->outn, inn->outp), negative-skew feed-forward inverters from two stages back
(skp->outn, skn->outp), a cross-coupled latch, and its OWN PMOS tail MT (gate vbp) from vdd to
its own rail vr_i; the inverter PMOS sources sit on vr_i, their bulks at vdd.  Every phase node
also drives one divider-input inverter (design.PHASE_LOAD, on its own supply at VDD).

What is computed, per corner (spec/corners.csv: tt, ss, ff):

1. Node capacitance and speed (the revision-2 model, ringvco.model.Ring, extended):
   * charge conservation: every node is charged from its rail once per period, so the ring
     current is I = 8 C V_R f (1 + s_c), s_c = model.S_CROWBAR;
   * stage speed at the rail: t_d = C (V_R/2) / I_eff, f = 1/(8 t_d), I_eff the mean of the
     fall and the rise: main device with its gate ramping V_R/2..V_R, feed-forward device fully
     on (|Vgs| = V_R, its input switched a stage earlier), both at |Vds| = 3/4 V_R (mean of the
     output's first half swing), minus the opposing latch device (gate ramping V_R..V_R/2,
     |Vds| = V_R/4: the output has only left its rail);
   * device currents from the kit curves per um (ringvco.devices' deck, run at each L of the
     ring's inverters: |Vds| = 50 mV, VDD/2, VDD, linear in Vds between them), the PMOS threshold
     raised by its source-bulk bias VDD - V_R (bulk at vdd; shift extracted here);
   * node capacitance = charge per swing / swing (gate and drain charge of the actual devices,
     fingers included, from a slow ramp transient), over the swing 0..V_R; a C_gd between two
     phase nodes dphi apart counts (1 - cos dphi) (the layout study's rule for wiring);
   * the tail: each stage's MT (W 96, 12 fingers, L 0.5) from its extracted output curves;
     the ring sits where 4 I_T(vbp, VDD - V_R) = I_ring(V_R).
2. The wiring budget: the largest effective wire capacitance per node (coupling to the
   complementary node counted twice) with (a) ss at vbp = VBP_MIN >= 2.604 GHz, (b) ff down
   to 2.40 GHz (the current it needs and the rail; V_R must stay above the model's validity
   limit), (c) tt at 2.44 GHz with a ring current <= 1.3 mA.
3. Mismatch: the area law of "Matching properties of MOS transistors" (A_VT, A_beta) plus the kit's per-instance dL (2 nm) and dW (4 nm) that
   do not shrink with area, per device group, weighted by each device's share of I_eff; the
   schematic view (one draw per instance) and the extracted view (one draw per finger).
   gm/Id at mid-swing (the budget) and, as a lower estimate, current-weighted over the gate
   range the speed model uses.  `--mc` runs the schematic ring's Monte Carlo, one device group's
   mismatch at a time, at the same point (build/model3_mc.json; the report prints it).
4. Area: gate area, device footprint from the kit rules, a routing factor; against the drawn
   layout build/layout/ring3.gds when it exists.
"""
from __future__ import annotations

import hashlib
import json
import math
import re
import sys

import numpy as np
from scipy.optimize import brentq

from . import corners as C
from . import devices as D
from . import model as M
from .design import BENCH_WIRE, CORE3, PHASE_LOAD, VBP_MIN
from .ngspice import CONTROL_HEAD, SIM_DIR, read_wrdata, run_many
from .paths import BUILD

OUT_JSON = BUILD / "model3.json"
CACHE = SIM_DIR / "model3_cache"
CORNERS = ["tt", "ss", "ff"]
N_NODES = M.N_NODES                  # 8 phase nodes
S_CROWBAR = M.S_CROWBAR              # crowbar / latch-contention charge overhead (revision 2's)
F_SS_TOP = 2.48e9 * 1.05             # (a) ss, tail full on (vbp = VBP_MIN)
F_FF_LOW = 2.40e9                    # (b) ff, tail turned down
F_TT = 2.44e9                        # (c) tt
I_RING_MAX = 1.3e-3                  # (c) ring current at tt, 2.44 GHz (of the 1.5 mA core)
PHASE_TARGET = 1.3                   # deg rms, total spacing error
V_VALID = 0.05                       # model valid for V_R > max(Vt) + 50 mV (model.py's rule)
DL_STEP, DW_STEP = 2e-9, 4e-9        # finite-difference steps of the dL/dW sensitivity runs
VSBS = [0.0, 0.15, 0.3, 0.45, 0.6]   # V: PMOS source-bulk biases of the body-effect runs
T_RAMP = 20e-9                       # capacitance ramps: 0 -> VDD in 20 ns (quasi-static)
# kit rules for the footprint (sg13g2 DRC deck): Cnt.a 0.16, Cnt.f 0.11 (contact to gate),
# Cnt.c 0.07 (Activ around a contact), Gat.c 0.18 (poly end cap), Act.b 0.21 (Activ space)
CNT, CNT_GATE, CNT_ENC, ENDCAP, ACT_SPACE = 0.16, 0.11, 0.07, 0.18, 0.21
MILLER_DPHI = {"main": 135.0, "ff": 90.0, "latch": 180.0, "load": 180.0}   # deg between gate and drain
ROUTING = 2.0                        # assumed layout / device-footprint ratio (wells, taps, wires)


def devtypes(d=CORE3, pl=PHASE_LOAD):
    """The ring's device types: name -> (kind, W total um, L um, fingers, count per stage)."""
    nf = d["nf"]
    return {
        "main_n": ("n", d["wn_f"] * nf, d["L"], nf, 2), "main_p": ("p", d["wp_f"] * nf, d["L"], nf, 2),
        "ff_n": ("n", d["wfn_f"] * nf, d["lff"], nf, 2), "ff_p": ("p", d["wfp_f"] * nf, d["lff"], nf, 2),
        "latch_n": ("n", d["wln"], d["ll"], 1, 2), "latch_p": ("p", d["wlp"], d["ll"], 1, 2),
        "load_n": ("n", pl["wn"], pl["l"], 1, 2), "load_p": ("p", pl["wp"], pl["l"], 1, 2),
        "tail": ("p", d["wt_f"] * d["ngt"], d["lt"], d["ngt"], 1),
    }


ASSUMPTIONS = [
    "4-stage differential ring, 8 nodes; each stage's own PMOS tail MT feeds its own rail vr_i; "
    "inverter PMOS bulks at vdd (source-bulk bias VDD - V_R raises |Vt|: extracted)",
    f"charge: I_ring = 8 C V_R f (1+s_c), s_c = {S_CROWBAR} (revision 2's crowbar/latch overhead, "
    "model.S_CROWBAR)",
    "speed: t_d = C (V_R/2) / I_eff, f = 1/(8 t_d); I_eff = mean(fall, rise) of main (gate ramp "
    "V_R/2..V_R) + feed-forward (|Vgs| = V_R) at |Vds| = 3/4 V_R, minus the opposing latch device "
    "(gate ramp V_R..V_R/2, |Vds| = V_R/4)",
    "device currents: kit curves per um (ringvco.devices' deck at each inverter L) x W, linear in "
    "Vds between 0, 50 mV, VDD/2, VDD",
    "node C = charge per swing 0..V_R of: drains of main, ff, latch; gates of the next main, the ff "
    "two stages on, the other half's latch, the divider-input inverter; + effective wire C",
    "gate charge with the drain held at VDD/2, drain charge with the gate still (each C_gd in both "
    "once); a C_gd between phase nodes dphi apart loads by C_gd (1 - cos dphi): main 135 deg, ff 90, "
    "latch and divider input 180; PMOS gate charge with source = bulk (no body effect on C); "
    "divider-input PMOS source at VDD (own supply)",
    "rail: 4 I_T(vbp, Vsd = VDD - V_R) = I_ring(V_R), tail output curves extracted (W 96, 12 fingers, "
    f"L 0.5); full on = vbp {VBP_MIN} V",
    "wire C is effective per node: ground part + 2 x the p_i-n_i coupling part",
    "mismatch: delay error of an edge = 1/2 (rise devices' + fall devices' current errors, each "
    "weighted by its share of I_eff); each of the 8 edges has its own 12 devices (6 per edge), the "
    "tail is shared by the 2 edges of its stage; spacing rms over 8 = 45 deg x sigma(t_d)/t_d x "
    "sqrt(7/8) (sqrt(3/4) for the tail)",
    "current error per device: (gm/Id) sigma_Vt (+) sigma_beta (+) S_L sigma_dL (+) S_W sigma_dW; "
    "gm/Id at mid-swing (|Vgs| = |Vds| = V_R/2, body effect on the PMOS); S_L, S_W = d ln Id / dL, "
    "dW of the actual device from kit runs at that bias; kit sigma_dL 2 nm, sigma_dW 4 nm per "
    "instance (not area-scaled); lower estimate: gm/Id, S_L, S_W current-weighted over the gate "
    "range of the speed model (main, latch V_R/2..V_R; ff at V_R)",
    "tail: the stage current follows its tail; at a common f the stage rail scales with it "
    "(charge balance); the edge of stage i moves with its own rail (P drive, swing), the rail of "
    "stage i-1 (main N gate drive) and of i-2 (ff N gate drive): d ln t / d ln V of each from the "
    "speed model (printed); the spacing rms follows from these 4 correlated stage errors",
    "extracted view: every finger its own instance: sigma_dL/sqrt(nf) on L, sqrt(nf) x 4 nm on W; "
    "Pelgrom terms unchanged (area the same)",
    f"area: per finger (L + 2 x {CNT_GATE} + {CNT}) x (w_f + 2 x {ENDCAP}) plus one contact column "
    f"and Activ enclosure per device, {ACT_SPACE} um Activ space; routing factor {ROUTING}",
]


# ------------------------------------------------------------------ extraction (ngspice)

def _dev_deck(c: C.Corner, L: float) -> str:
    """ringvco.devices' extraction deck, at channel length L instead of devices.L_REF."""
    deck = D._deck(c)
    old = f"l={D.L_REF}u"
    if deck.count(old) != 4:
        raise RuntimeError(f"devices deck changed: expected 4 devices at {old}")
    return deck.replace(old, f"l={L:g}u")


def _aux_deck(c: C.Corner, d=CORE3, pl=PHASE_LOAD) -> str:
    """Tail output curves, PMOS body effect, dL/dW sensitivity, and the capacitance ramps."""
    v = c.vdd
    ty = devtypes(d, pl)
    L_ring = sorted({ty[k][2] for k in ty if k != "tail"})
    lines = [f"* model3 auxiliary extraction, corner {c.name}", c.lib_lines().rstrip()]
    ctl = []
    # -- tail: source = bulk = vdd, gate at vdd - vsg, drain swept
    _, wt, lt, ngt, _ = ty["tail"]
    lines += [f"VTS ts 0 {v}", "VTG tg 0 0", "VTD td 0 0",
              f"XMT td tg ts ts sg13_lv_pmos w={wt:g}u l={lt:g}u ng={ngt} m=1"]
    vbps = np.round(np.arange(0.0, v + 1e-9, 0.025), 4)
    for i, vb in enumerate(vbps):
        ctl += [f"alter vtg dc = {vb:g}", f"dc vtd 0 {v:g} 0.01", f"wrdata tail{i:02d}.txt i(vtd)"]
    # -- PMOS body effect at each ring L (W 1 um): source 0, bulk +vsb, drain -VDD/2
    vsbs = VSBS
    lines.append("VBG bg 0 0")
    for j, L in enumerate(L_ring):
        for k, vsb in enumerate(vsbs):
            lines += [f"VBD{j}{k} bd{j}{k} 0 {-v/2:g}", f"VBB{j}{k} bb{j}{k} 0 {vsb:g}",
                      f"XB{j}{k} bd{j}{k} bg 0 bb{j}{k} sg13_lv_pmos w=1u l={L:g}u ng=1 m=1"]
    ctl += [f"dc vbg 0 {-v:g} -0.005",
            "wrdata body.txt " + " ".join(f"i(vbd{j}{k})" for j in range(len(L_ring)) for k in range(len(vsbs)))]
    # -- dL/dW sensitivity of every device type (actual W, fingers): nominal, +dL, +dW,
    #    |Vds| = VDD/2, gate swept (n: gate sn, p: gate sp = -|Vgs|, source 0, bulk 0)
    lines += ["VSN sn 0 0", "VSP sp 0 0"]
    names_n, names_p = [], []
    for name, (kind, w, L, ng, _) in ty.items():
        for tag, ww, ll in (("0", w, L), ("l", w, L + DL_STEP * 1e6), ("w", w + DW_STEP * 1e6, L)):
            nd = f"s_{name}_{tag}"
            vd = v / 2 if kind == "n" else -v / 2
            g = "sn" if kind == "n" else "sp"
            lines += [f"VD{nd} d{nd} 0 {vd:g}",
                      f"X{nd} d{nd} {g} 0 0 sg13_lv_{kind}mos w={ww:.6g}u l={ll:.6g}u ng={ng} m=1"]
            (names_n if kind == "n" else names_p).append(f"i(vd{nd})".lower())
    ctl += [f"dc vsn 0 {v:g} 0.005", "wrdata sensn.txt " + " ".join(names_n),
            f"dc vsp 0 {-v:g} -0.005", "wrdata sensp.txt " + " ".join(names_p)]
    # -- capacitance ramps (0 -> VDD in T_RAMP): gate charge (drain at VDD/2; n source 0,
    #    p source = bulk = VDD) and drain charge of the off device (n gate 0; p gate = VDD),
    #    with the charge that drain ramp couples into the gate (C_gd)
    ramp = f"PWL(0 0 {T_RAMP:g} {v:g} {2*T_RAMP:g} {v:g})"
    lines += [f"VCV cv 0 {v:g}", f"VCH ch 0 {v/2:g}", f"VRAMP rmp 0 {ramp}"]
    cap_vecs = []
    for name, (kind, w, L, ng, _) in ty.items():
        if name == "tail":
            continue
        src = "0" if kind == "n" else "cv"
        off = "0" if kind == "n" else "cv"
        lines += [f"ECG{name} cg{name} 0 rmp 0 1", f"VIG{name} cg{name} g{name} 0",
                  f"XCG{name} ch g{name} {src} {src} sg13_lv_{kind}mos w={w:g}u l={L:g}u ng={ng} m=1",
                  f"ECD{name} cd{name} 0 rmp 0 1", f"VID{name} cd{name} d{name} 0",
                  f"VIO{name} {off} o{name} 0",
                  f"XCD{name} d{name} o{name} {src} {src} sg13_lv_{kind}mos w={w:g}u l={L:g}u ng={ng} m=1"]
        cap_vecs += [f"i(vig{name})", f"i(vid{name})", f"i(vio{name})"]
    ctl += [f"tran {T_RAMP/400:g} {T_RAMP:g}", "linearize", "wrdata caps.txt v(rmp) " + " ".join(cap_vecs)]
    return ("\n".join(lines) + "\n.control\n" + CONTROL_HEAD + "op\n" + "\n".join(ctl)
            + "\n.endc\n.end\n")


def _aux_meta(d=CORE3, pl=PHASE_LOAD):
    ty = devtypes(d, pl)
    return {"L_ring": sorted({ty[k][2] for k in ty if k != "tail"}), "vsbs": VSBS}


def _curves(rdir, kind):
    """Per-um Id(|Vgs|) at |Vds| = 0.05, VDD/2, VDD from a devices-deck run directory."""
    out = {}
    for tag, f in (("lin", "lin"), ("half", "half"), ("sat", "sat")):
        w = read_wrdata(rdir / f"{kind}{f}.txt")
        vals = list(w.values())
        out["vgs"] = np.abs(vals[0]).tolist()
        out[tag] = np.abs(vals[1]).tolist()
    return out


def extract(corner_names=CORNERS, d=CORE3, pl=PHASE_LOAD, n=3) -> dict:
    """Per corner: devices' parameters (vt, cgg, ...) and curves at each ring L, the tail's output
    curves, the PMOS threshold shift with source-bulk bias, dL/dW sensitivities, charge curves.
    Cached in build/sim/model3_cache/<corner>_<key>.json, the key a hash of the decks' text."""
    allc = C.load()
    meta = _aux_meta(d, pl)
    CACHE.mkdir(parents=True, exist_ok=True)
    jobs, todo, keys = [], [], {}
    for cn in corner_names:
        c = allc[cn]
        decks = {f"model3_dev_{cn}_L{L:g}": _dev_deck(c, L) for L in meta["L_ring"]}
        decks[f"model3_aux_{cn}"] = _aux_deck(c, d, pl)
        key = hashlib.sha1("".join(decks[k] for k in sorted(decks)).encode()).hexdigest()[:16]
        keys[cn] = (key, decks)
        if (CACHE / f"{cn}_{key}.json").is_file():
            continue
        todo.append(cn)
        for name, deck in decks.items():
            outs = (("cgg.txt", "cdd.txt", "nsat.txt", "nlin.txt", "psat.txt", "plin.txt", "nhalf.txt",
                     "phalf.txt") if "_dev_" in name else ("body.txt", "sensn.txt", "sensp.txt", "caps.txt"))
            jobs.append((deck, name, outs))
    if jobs:
        dirs = run_many(jobs, label="model3 extraction", n=n)
        for cn in todo:
            c = allc[cn]
            key, decks = keys[cn]
            res = {"key": key, "corner": cn, "dev": {}, "curves": {}}
            for L in meta["L_ring"]:
                rd = dirs[f"model3_dev_{cn}_L{L:g}"]
                res["dev"][f"{L:g}"] = {k: D._extract(k, rd, c.vdd).__dict__ for k in ("n", "p")}
                res["curves"][f"{L:g}"] = {k: _curves(rd, k) for k in ("n", "p")}
            ad = dirs[f"model3_aux_{cn}"]
            vbps = np.round(np.arange(0.0, c.vdd + 1e-9, 0.025), 4)
            tail = [list(read_wrdata(ad / f"tail{i:02d}.txt").values()) for i in range(len(vbps))]
            res["tail"] = {"vbp": vbps.tolist(), "vd": tail[0][0].tolist(),
                           "id": [np.abs(t[1]).tolist() for t in tail]}
            b = list(read_wrdata(ad / "body.txt").values())
            res["body"] = {"vsg": np.abs(b[0]).tolist(), "vsb": meta["vsbs"], "L": meta["L_ring"],
                           "id": [[np.abs(b[1 + j * len(meta["vsbs"]) + k]).tolist()
                                   for k in range(len(meta["vsbs"]))] for j in range(len(meta["L_ring"]))]}
            ty = devtypes(d, pl)
            sn, sp = list(read_wrdata(ad / "sensn.txt").values()), list(read_wrdata(ad / "sensp.txt").values())
            res["sens"] = {"vgs_n": np.abs(sn[0]).tolist(), "vgs_p": np.abs(sp[0]).tolist()}
            kn = kp = 1
            for name, (kind, *_r) in ty.items():
                if kind == "n":
                    cols, kn = sn[kn:kn + 3], kn + 3
                else:
                    cols, kp = sp[kp:kp + 3], kp + 3
                res["sens"][name] = [np.abs(x).tolist() for x in cols]
            cp = read_wrdata(ad / "caps.txt")
            t = cp["time"]
            vr = cp["v(rmp)"]
            res["caps"] = {"v": vr.tolist()}
            for name in ty:
                if name == "tail":
                    continue
                for tag, vec in (("g", f"i(vig{name})"), ("d", f"i(vid{name})"), ("gd", f"i(vio{name})")):
                    i = cp[vec.lower()] if vec.lower() in cp else cp[vec]
                    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
                    res["caps"][f"{name}_{tag}"] = np.abs(q).tolist()   # charge delivered, C
            (CACHE / f"{cn}_{key}.json").write_text(json.dumps(res))
    return {cn: json.loads((CACHE / f"{cn}_{keys[cn][0]}.json").read_text()) for cn in corner_names}


# ------------------------------------------------------------------ device model

class Curves:
    """One device kind at one L, per um of width: Id(|Vgs|, |Vds|) from the devices deck's
    curves at |Vds| = 0, 50 mV, VDD/2, VDD (linear in Vds between them), and for the PMOS the
    threshold shift with source-bulk reverse bias (dvt)."""

    def __init__(self, cur: dict, dev: dict, vdd: float, body=None):
        self.vdd, self.vt = vdd, dev["vt"]
        self.vg = np.array(cur["vgs"])
        self.tab = np.vstack([np.zeros_like(self.vg), cur["lin"], cur["half"], cur["sat"]])
        self.vds = np.array([0.0, 0.05, vdd / 2, vdd])
        self._body = None
        if body is not None:   # (vsg grid, vsb list, id per vsb) -> shift at a fixed current
            vsg, vsb, ids = body
            i_ref = float(np.interp(self.vt + 0.2, vsg, ids[0]))
            sh = [float(np.interp(i_ref, idv, vsg)) - self.vt - 0.2 for idv in ids]
            self._body = (np.array(vsb), np.array(sh) - sh[0])

    def dvt(self, vsb: float) -> float:
        if self._body is None or vsb <= 0:
            return 0.0
        return float(np.interp(vsb, *self._body))

    def id(self, vgs, vds, w=1.0, vsb=0.0):
        """Drain current [A] of width w um; vgs, vds magnitudes (scalars)."""
        vg = vgs - self.dvt(vsb)
        col = np.array([np.interp(vg, self.vg, row) for row in self.tab])
        if vds <= self.vdd:
            return float(np.interp(vds, self.vds, col)) * w
        return float(col[-1] + (col[-1] - col[-2]) / (self.vdd / 2) * (vds - self.vdd)) * w

    def gm_id(self, vgs, vds, vsb=0.0, dv=0.005):
        i0 = self.id(vgs, vds, 1.0, vsb)
        return (self.id(vgs + dv, vds, 1.0, vsb) - self.id(vgs - dv, vds, 1.0, vsb)) / (2 * dv) / i0


class Ring3(M.Ring):
    """The revision-3 ring: the revision-2 Ring's charge and speed equations (model.Ring) with
    per-device curves (own L per device group), voltage-dependent node charge, PMOS body effect
    and a tail per stage.  freq_i(i) is model.Ring's (stage speed at the rail the current sets)."""

    def __init__(self, corner: C.Corner, par: dict, c_wire: float = 0.0, d=CORE3, pl=PHASE_LOAD):
        self.c, self.d, self.pl, self.par, self.c_wire = corner, d, pl, par, c_wire
        self.ty = devtypes(d, pl)
        self.cur = {}
        b = par["body"]
        for L, dv in par["dev"].items():
            j = [f"{x:g}" for x in b["L"]].index(L)
            self.cur[("n", L)] = Curves(par["curves"][L]["n"], dv["n"], corner.vdd)
            self.cur[("p", L)] = Curves(par["curves"][L]["p"], dv["p"], corner.vdd,
                                        (np.array(b["vsg"]), b["vsb"], [np.array(x) for x in b["id"][j]]))
        self.n, self.p = self.cur[("n", f"{d['L']:g}")], self.cur[("p", f"{d['L']:g}")]
        t = par["tail"]
        self._tv, self._td, self._ti = np.array(t["vbp"]), np.array(t["vd"]), np.array(t["id"])
        self._qv = np.array(par["caps"]["v"])

    # ---- devices
    def dev(self, name):
        kind, w, L, ng, _ = self.ty[name]
        return self.cur[(kind, f"{L:g}")], w

    def idev(self, name, vgs, vds, vr):
        cv, w = self.dev(name)
        vsb = self.c.vdd - vr if self.ty[name][0] == "p" and not name.startswith("load") else 0.0
        return cv.id(vgs, vds, w, vsb)

    def ramp(self, name, vgs_a, vgs_b, vds, vr, n=21):
        """Mean current while |Vgs| ramps from vgs_a to vgs_b (rail vr for the PMOS body bias)."""
        return float(np.mean([self.idev(name, g, vds, vr) for g in np.linspace(vgs_a, vgs_b, n)]))

    def i_eff_parts(self, vr, v_gm=None, v_gf=None):
        """Currents [A] that set the delay of a node on rail vr: the fall (n drivers, the p latch
        opposing) and the rise (mirror).  v_gm, v_gf: the rails of the stages that drive the main
        and the feed-forward gates (default vr: the symmetric ring)."""
        v_gm = vr if v_gm is None else v_gm
        v_gf = vr if v_gf is None else v_gf
        return {"fall": {"main_n": self.ramp("main_n", v_gm / 2, v_gm, 0.75 * vr, vr),
                         "ff_n": self.idev("ff_n", v_gf, 0.75 * vr, vr),
                         "latch_p": -self.ramp("latch_p", vr / 2, vr, 0.25 * vr, vr)},
                "rise": {"main_p": self.ramp("main_p", vr - v_gm / 2, vr, 0.75 * vr, vr),
                         "ff_p": self.idev("ff_p", vr, 0.75 * vr, vr),
                         "latch_n": -self.ramp("latch_n", vr / 2, vr, 0.25 * vr, vr)}}

    def i_eff(self, vr):
        p = self.i_eff_parts(vr)
        return 0.5 * (sum(p["fall"].values()) + sum(p["rise"].values()))

    def t_edge(self, vr, v_gm, v_gf):
        """Delay of one edge pair (a node's rise and its complement's fall, averaged) of a stage on
        rail vr whose main / feed-forward inputs come from stages on rails v_gm / v_gf."""
        p = self.i_eff_parts(vr, v_gm, v_gf)
        q = self.c_node_at(vr) * vr / 2
        return 0.5 * (q / sum(p["fall"].values()) + q / sum(p["rise"].values()))

    def rail_sens(self, vr, dv=0.005):
        """d ln t_edge / d ln (own rail, main-input rail, feed-forward-input rail)."""
        out = []
        for j in range(3):
            up, dn = [vr] * 3, [vr] * 3
            up[j], dn[j] = vr + dv, vr - dv
            out.append((math.log(self.t_edge(*up)) - math.log(self.t_edge(*dn)))
                       / (math.log(vr + dv) - math.log(vr - dv)))
        return out

    # ---- node capacitance
    def _q(self, key, a, b):
        q = np.array(self.par["caps"][key])
        return abs(float(np.interp(b, self._qv, q) - np.interp(a, self._qv, q)))

    def c_parts(self, vr):
        """Node capacitance parts [F] for a swing 0..vr (charge / swing).  Gate charge is taken
        with the drain still, drain charge with the gate still, so each C_gd is in both once; a
        C_gd between two phase nodes dphi apart loads the node by C_gd (1 - cos dphi) (the
        in-phase part, the same rule as the layout's effective wiring), so -cos(dphi) C_gd is
        added: main inverter in/out 135 deg apart (+0.707 C_gd), latch 180 deg (+1), feed-forward
        90 deg (0), the divider-input inverter's own output 180 deg (+1)."""
        v = self.c.vdd
        g, gd = {}, {}
        for k in ("main", "ff", "latch", "load"):
            gd[k] = (self._q(f"{k}_n_gd", 0, vr) + self._q(f"{k}_p_gd", 0, vr)) / vr
        for k in ("main", "ff", "latch"):
            g[k] = (self._q(f"{k}_n_g", 0, vr) + self._q(f"{k}_p_g", v - vr, v)) / vr
        g["load"] = (self._q("load_n_g", 0, vr) + self._q("load_p_g", 0, vr)) / vr
        dr = {k: (self._q(f"{k}_n_d", 0, vr) + self._q(f"{k}_p_d", 0, vr)) / vr for k in ("main", "ff", "latch")}
        mil = {k: -math.cos(math.radians(a)) * gd[k] for k, a in MILLER_DPHI.items()}
        return {"drain main": dr["main"] + mil["main"], "drain ff": dr["ff"] + mil["ff"],
                "drain latch": dr["latch"] + mil["latch"],
                "gate next main": g["main"] + mil["main"], "gate ff two on": g["ff"] + mil["ff"],
                "gate other latch": g["latch"] + mil["latch"],
                "gate divider input": g["load"] + mil["load"], "wire (effective)": self.c_wire}

    def c_node_at(self, vr):
        return sum(self.c_parts(vr).values())

    # ---- speed and charge (model.Ring's equations)
    def f_speed(self, vr):
        td = self.c_node_at(vr) * (vr / 2) / self.i_eff(vr)
        return 1 / (2 * 4 * td)

    def i_ring(self, vr):
        return N_NODES * self.c_node_at(vr) * vr * self.f_speed(vr) * (1 + S_CROWBAR)

    def vr_min(self):
        """Lowest rail the model is used at: the main devices' |Vt| (PMOS with its body bias) + 50 mV."""
        lo = max(self.n.vt, self.p.vt) + V_VALID
        for _ in range(5):
            lo = max(self.n.vt, self.p.vt + self.p.dvt(self.c.vdd - lo)) + V_VALID
        return lo

    # ---- the tail
    def i_tail(self, vbp, vr):
        """One stage's tail current at gate vbp, drain vr."""
        col = np.array([np.interp(vbp, self._tv, self._ti[:, j]) for j in range(len(self._td))])
        return float(np.interp(vr, self._td, col))

    def gm_id_tail(self, vbp, vr, dv=0.0125):
        i0 = self.i_tail(vbp, vr)
        return (self.i_tail(vbp - dv, vr) - self.i_tail(vbp + dv, vr)) / (2 * dv) / i0

    def vr(self, i, vbp=None):
        """Rail for ring current i (all four stages), or with the tails at gate vbp (i ignored)."""
        lo, hi = self.vr_min(), self.c.vdd - 1e-3
        if vbp is not None:
            g = lambda v: 4 * self.i_tail(vbp, v) - self.i_ring(v)
            if g(lo) <= 0:
                raise ValueError(f"{self.c.name}: vbp {vbp} V gives less than the ring's minimum current")
            return brentq(g, lo, hi, xtol=1e-6)
        if i <= self.i_ring(lo):
            raise ValueError(f"{self.c.name}: I = {i*1e3:.4f} mA is below the model's minimum "
                             f"{self.i_ring(lo)*1e3:.4f} mA (V_R < max Vt + {V_VALID} V)")
        if i >= self.i_ring(hi):
            raise ValueError(f"{self.c.name}: I = {i*1e3:.3f} mA needs V_R above VDD")
        return brentq(lambda v: self.i_ring(v) - i, lo, hi, xtol=1e-6)

    def op_vbp(self, vbp):
        vr = self.vr(None, vbp)
        return dict(vbp=vbp, vr=vr, i=self.i_ring(vr), f=self.f_speed(vr))

    def op_f(self, f):
        """Operating point at frequency f: rail, ring current, and the tail gate that gives it."""
        lo, hi = self.vr_min(), self.c.vdd - 1e-3
        if not self.f_speed(lo) < f < self.f_speed(hi):
            raise M.ModelError(f"{self.c.name}: {f/1e9:.3f} GHz is outside the model's range "
                               f"{self.f_speed(lo)/1e9:.3f}-{self.f_speed(hi)/1e9:.3f} GHz "
                               f"(c_wire {self.c_wire*1e15:.1f} fF)")
        vr = brentq(lambda v: self.f_speed(v) - f, lo, hi, xtol=1e-6)
        i = self.i_ring(vr)
        top = self.op_vbp(VBP_MIN)
        if i > 4 * self.i_tail(VBP_MIN, vr):
            vbp = float("nan")    # the tails cannot give it
        else:
            vbp = brentq(lambda g: 4 * self.i_tail(g, vr) - i, VBP_MIN, self.c.vdd)
        return dict(f=f, vr=vr, i=i, vbp=vbp, top=top)

    def k_speed(self, vr, dv=0.005):
        """d ln f_speed / d ln V_R."""
        return (math.log(self.f_speed(vr + dv)) - math.log(self.f_speed(vr - dv))) / \
            (math.log(vr + dv) - math.log(vr - dv))


# ------------------------------------------------------------------ 2. wiring budget

def _solve_wire(fun, lo=0.0, hi=200e-15):
    """Largest wire C in [lo, hi] with fun(c) >= 0 (fun decreasing in c); None if none; hi if all."""
    if fun(lo) < 0:
        return None
    if fun(hi) >= 0:
        return hi
    return brentq(fun, lo, hi, xtol=1e-18)


def wire_limits(par, allc, d=CORE3, pl=PHASE_LOAD):
    """The largest effective wire C per node for (a), (b), (c), each on its own."""
    ss, tt, ff = allc["ss"], allc["tt"], allc["ff"]

    def fa(cw):
        return Ring3(ss, par["ss"], cw, d, pl).op_vbp(VBP_MIN)["f"] / F_SS_TOP - 1

    def fb(cw):   # ff must still reach 2.40 GHz with the tail full on (and above V_R min)
        r = Ring3(ff, par["ff"], cw, d, pl)
        return r.op_vbp(VBP_MIN)["f"] / F_FF_LOW - 1

    def fc(cw):
        r = Ring3(tt, par["tt"], cw, d, pl)
        if r.op_vbp(VBP_MIN)["f"] <= F_TT:
            return -1.0
        return 1 - r.op_f(F_TT)["i"] / I_RING_MAX

    out = {"a": _solve_wire(fa), "b": _solve_wire(fb), "c": _solve_wire(fc)}
    # (b) low end: with little wire the ring must still be slow enough at the lowest valid rail
    r0 = Ring3(ff, par["ff"], 0.0, d, pl)
    out["b_low_ok_at_0"] = bool(r0.f_speed(r0.vr_min()) < F_FF_LOW)
    return out


def budget(corner, par, c_wire, d=CORE3, pl=PHASE_LOAD):
    """Operating points at c_wire: the constraint point of this corner, 2.44 GHz, and the top."""
    r = Ring3(corner, par, c_wire, d, pl)
    top = r.op_vbp(VBP_MIN)
    out = {"c_wire": c_wire, "vr_min": r.vr_min(), "top": top}
    pts = {"tt": F_TT, "ss": None, "ff": F_FF_LOW}
    f_pt = pts.get(corner.name, F_TT)
    pt = top if f_pt is None else {k: v for k, v in r.op_f(f_pt).items() if k != "top"}
    out["point"] = pt
    out["c_parts"] = r.c_parts(pt["vr"])
    out["c_node"] = sum(out["c_parts"].values())
    try:
        out["at_2g44"] = {k: v for k, v in r.op_f(F_TT).items() if k != "top"}
    except M.ModelError as e:
        out["at_2g44"] = {"error": str(e)}
    return out


# ------------------------------------------------------------------ 3. mismatch

GROUPS = ["tail", "main_n", "main_p", "ff_n", "ff_p", "latch_n", "latch_p"]
# gate range of each inverter device in the speed model (main and latch ramp, ff fully on)
RAMP = {"main_n": lambda v: (v / 2, v), "main_p": lambda v: (v / 2, v), "ff_n": lambda v: (v, v),
        "ff_p": lambda v: (v, v), "latch_n": lambda v: (v / 2, v), "latch_p": lambda v: (v / 2, v)}
EDGE = {"main_n": "fall", "ff_n": "fall", "latch_p": "fall", "main_p": "rise", "ff_p": "rise", "latch_n": "rise"}


def _sens(par, name, vgs):
    """d ln Id / dL and d ln Id / dW [1/m] of device type `name` at |Vgs| (|Vds| = VDD/2)."""
    s = par["sens"]
    vg = np.array(s["vgs_n" if name.endswith("_n") else "vgs_p"])
    i0, il, iw = (float(np.interp(vgs, vg, x)) for x in s[name])
    return (il / i0 - 1) / DL_STEP, (iw / i0 - 1) / DW_STEP


def mismatch(corner, par, c_wire, f=F_TT, mm=None, d=CORE3, pl=PHASE_LOAD):
    """Phase-spacing error [deg rms over the 8 spacings] per device group at frequency f."""
    mm = mm or D.mismatch_coefficients()
    r = Ring3(corner, par, c_wire, d, pl)
    op = r.op_f(f)
    vr, vbp = op["vr"], op["vbp"]
    parts = r.i_eff_parts(vr)
    tot = {e: sum(parts[e].values()) for e in parts}
    rows = {}
    for g in GROUPS:
        kind, w, L, nf, _ = r.ty[g]
        k = mm[kind]
        area = w * L
        s_vt, s_b = k["avt"] / math.sqrt(area), k["abeta"] / math.sqrt(area)
        if g == "tail":
            gmid = r.gm_id_tail(vbp, vr)
            sl, sw = _sens(par, "tail", corner.vdd - vbp)
            # a stage's current error eps_i moves its rail by eps_i (charge balance at the common
            # f); the edge of stage i moves by a eps_i + b eps_(i-1) + c eps_(i-2) (own rail,
            # main-input rail, feed-forward-input rail); rms over the edges with the mean removed
            a_, b_, c_ = r.rail_sens(vr)
            E = np.zeros((4, 4))
            for i in range(4):
                E[i, i] += a_
                E[i, (i - 1) % 4] += b_
                E[i, (i - 2) % 4] += c_
            Mx = (np.eye(4) - np.ones((4, 4)) / 4) @ E
            weight, geo = 1.0, float(np.sqrt(np.sum(Mx ** 2) / 4))
            share = a_ + b_ + c_               # = -k (the symmetric ring's d ln t_d / d ln V_R)
            rail = dict(own=a_, main_in=b_, ff_in=c_)
            gm_r, sl_r, sw_r = gmid, sl, sw
        else:
            cv, _ = r.dev(g)
            vsb = corner.vdd - vr if kind == "p" else 0.0
            gmid = cv.gm_id(vr / 2, vr / 2, vsb)
            sl, sw = _sens(par, g, vr / 2 - cv.dvt(vsb))
            share = abs(parts[EDGE[g]][g]) / tot[EDGE[g]]
            # the alternative: current-weighted over the gate range the speed model uses
            (ga, gb), vds = RAMP[g](vr), (0.25 if g.startswith("latch") else 0.75) * vr
            gs = np.linspace(ga, gb, 21)
            i_m = np.mean([cv.id(x, vds, 1.0, vsb) for x in gs])
            gm_r = np.mean([cv.id(x + 0.005, vds, 1.0, vsb) - cv.id(x - 0.005, vds, 1.0, vsb) for x in gs]) / 0.01 / i_m
            sens = [_sens(par, g, x - cv.dvt(vsb)) for x in gs]
            sl_r, sw_r = float(np.mean([x[0] for x in sens])), float(np.mean([x[1] for x in sens]))
            weight = 0.5 * share                # an edge = 1/2 (rise + fall of the pair)
            geo = math.sqrt(7 / 8)              # 8 independent edges, mean removed
        ramp = math.sqrt((gm_r * s_vt) ** 2 + s_b ** 2 + (sl_r * k["dl"]) ** 2 + (sw_r * k["dw"]) ** 2)
        ramp_e = math.sqrt((gm_r * s_vt) ** 2 + s_b ** 2 + (sl_r * k["dl"] / math.sqrt(nf)) ** 2
                           + (sw_r * k["dw"] * math.sqrt(nf)) ** 2)
        pel = math.hypot(gmid * s_vt, s_b)
        sch = math.sqrt(pel ** 2 + (sl * k["dl"]) ** 2 + (sw * k["dw"]) ** 2)
        ext = math.sqrt(pel ** 2 + (sl * k["dl"] / math.sqrt(nf)) ** 2 + (sw * k["dw"] * math.sqrt(nf)) ** 2)
        rows[g] = dict(W=w, L=L, nf=nf, share=share, **({"rail_sens": rail} if g == "tail" else {}), weight=weight, gm_id=gmid, sig_vt_mV=s_vt * 1e3,
                       sig_beta_pct=s_b * 100, S_L_per_nm=sl * 1e-9, S_W_per_nm=sw * 1e-9,
                       sig_i_pelgrom_pct=pel * 100, sig_i_sch_pct=sch * 100, sig_i_ext_pct=ext * 100,
                       deg_pelgrom=45 * weight * pel * geo, deg_sch=45 * weight * sch * geo,
                       deg_ext=45 * weight * ext * geo, gm_id_ramp=gm_r, deg_sch_ramp=45 * weight * ramp * geo,
                       deg_ext_ramp=45 * weight * ramp_e * geo)
    tot_s = math.sqrt(sum(x["deg_sch"] ** 2 for x in rows.values()))
    tot_e = math.sqrt(sum(x["deg_ext"] ** 2 for x in rows.values()))
    tot_p = math.sqrt(sum(x["deg_pelgrom"] ** 2 for x in rows.values()))
    tot_r = math.sqrt(sum(x["deg_sch_ramp"] ** 2 for x in rows.values()))
    tot_re = math.sqrt(sum(x["deg_ext_ramp"] ** 2 for x in rows.values()))
    return dict(f=f, vr=vr, vbp=vbp, i=op["i"], k_speed=r.k_speed(vr), groups=rows,
                total_sch=tot_s, total_ext=tot_e, total_pelgrom=tot_p, total_sch_ramp=tot_r, total_ext_ramp=tot_re)


# ------------------------------------------------------------------ 4. area

def footprint(w, L, nf):
    """Device footprint [um2] from the kit rules: nf gates, nf+1 contact columns, Activ
    enclosure at both ends, poly end caps, half the Activ space on every side."""
    x = nf * L + (nf + 1) * CNT + 2 * nf * CNT_GATE + 2 * CNT_ENC
    y = w / nf + 2 * ENDCAP
    return (x + ACT_SPACE) * (y + ACT_SPACE)


def area(d=CORE3, pl=PHASE_LOAD, gds=BUILD / "layout" / "ring3.gds"):
    ty = devtypes(d, pl)
    rows = {}
    for name, (kind, w, L, nf, per) in ty.items():
        if name.startswith("load"):
            continue
        rows[name] = dict(count=4 * per, gate_um2=4 * per * w * L, footprint_um2=4 * per * footprint(w, L, nf))
    gate = sum(x["gate_um2"] for x in rows.values())
    foot = sum(x["footprint_um2"] for x in rows.values())
    out = dict(devices=rows, gate_um2=gate, footprint_um2=foot, routing=ROUTING, estimate_um2=ROUTING * foot)
    if gds.is_file():
        import klayout.db as kdb
        lay = kdb.Layout()
        lay.read(str(gds))
        top = lay.top_cell()
        b = top.dbbox()
        out["layout"] = dict(file=str(gds.relative_to(BUILD.parent)), cell=top.name, w_um=b.width(),
                             h_um=b.height(), area_um2=b.width() * b.height(),
                             mtime=__import__("datetime").datetime.fromtimestamp(gds.stat().st_mtime).isoformat(timespec="seconds"),
                             routing_factor=b.width() * b.height() / foot)
    return out


# ------------------------------------------------------------------ report

def run(verbose=True, corner_names=CORNERS, d=CORE3, out=OUT_JSON):
    """The whole analysis for sizes d (default design.CORE3): prints it and writes `out`."""
    allc = C.load()
    par = extract(corner_names, d)
    mm = D.mismatch_coefficients()
    lim = wire_limits(par, allc, d)
    cw = min(v for k, v in lim.items() if k in ("a", "b", "c") and v is not None)
    res = {"design": dict(d), "phase_load": dict(PHASE_LOAD), "vbp_min": VBP_MIN,
           "assumptions": ASSUMPTIONS, "targets": {"f_ss_top": F_SS_TOP, "f_ff_low": F_FF_LOW,
                                                  "f_tt": F_TT, "i_ring_max": I_RING_MAX,
                                                  "phase_rms_max": PHASE_TARGET},
           "wire_limits_F": lim, "c_wire_max_F": cw,
           "c_wire_bench_total_F": cw / (1 + BENCH_WIRE["k_couple"]), "corners": {}}
    for cn in corner_names:
        c = allc[cn]
        b = budget(c, par[cn], cw, d)
        m = mismatch(c, par[cn], cw, mm=mm, d=d)
        m0 = mismatch(c, par[cn], 0.0, mm=mm, d=d)
        res["corners"][cn] = {"corner": dict(mos=c.mos, temp_c=c.temp_c, vdd=c.vdd), "budget": b,
                              "mismatch": m, "mismatch_no_wire": m0}
    res["area"] = area(d)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1, default=float))
    res["out"] = str(out)
    if verbose:
        report(res)
    return res


def _ff(x):
    return f"{x*1e15:.2f}"


def report(res):
    P = print
    P("Hand analysis of the revision-3 ring (ringvco.model3). Assumptions:")
    for a in res["assumptions"]:
        P(f"  - {a}")
    P("Sizes: " + ", ".join(f"{k}={v:g}" for k, v in res["design"].items())
      + f"; divider-input load n {res['phase_load']['wn']:g}/p {res['phase_load']['wp']:g} um at L {res['phase_load']['l']:g}")
    lim = res["wire_limits_F"]
    fmt = lambda v: "none meets it" if v is None else (">= 200 fF" if v >= 199.9e-15 else f"{v*1e15:.1f} fF")
    P("\n1. Wiring budget: largest effective wire C per node (coupling to the complementary node x2)")
    P(f"  (a) ss top >= {F_SS_TOP/1e9:.3f} GHz at vbp {VBP_MIN} V : {fmt(lim['a'])}")
    P(f"  (b) ff reaches down to {F_FF_LOW/1e9:.2f} GHz          : {fmt(lim['b'])} (upper end: ff top with the tail "
      f"full on); with no wire the lowest valid rail is {'below' if lim['b_low_ok_at_0'] else 'ABOVE'} 2.40 GHz")
    P(f"  (c) tt ring current <= {I_RING_MAX*1e3:.1f} mA at {F_TT/1e9:.2f} GHz  : {fmt(lim['c'])}")
    P(f"  => largest wire per node meeting all three: {res['c_wire_max_F']*1e15:.1f} fF effective "
      f"(the benches' c_wire with k_couple {BENCH_WIRE['k_couple']}: {res['c_wire_bench_total_F']*1e15:.1f} fF total)")
    P("\n  Node capacitance budget at that wire [fF] (charge per swing 0..V_R at each corner's point):")
    cns = list(res["corners"])
    head = "  part                     " + "".join(f"{cn:>22}" for cn in cns)
    P(head)
    sub = "                           " + "".join(
        f"{res['corners'][cn]['corner']['temp_c']:>8g} C {res['corners'][cn]['corner']['vdd']:.2f} V " for cn in cns)
    P(sub)
    keys = list(res["corners"][cns[0]]["budget"]["c_parts"])
    for k in keys:
        P(f"  {k:<25}" + "".join(f"{_ff(res['corners'][cn]['budget']['c_parts'][k]):>22}" for cn in cns))
    P(f"  {'total':<25}" + "".join(f"{_ff(res['corners'][cn]['budget']['c_node']):>22}" for cn in cns))
    P("\n  Operating points:")
    for cn in cns:
        b = res["corners"][cn]["budget"]
        pt, top, a = b["point"], b["top"], b["at_2g44"]
        what = {"tt": "at 2.44 GHz", "ss": f"tail full on (vbp {VBP_MIN} V)", "ff": "at 2.40 GHz"}[cn]
        P(f"  [{cn}] {what}: f {pt['f']/1e9:.3f} GHz, V_R {pt['vr']:.3f} V, ring current {pt['i']*1e3:.3f} mA, "
          f"vbp {pt['vbp']:.3f} V; rail floor of the model {b['vr_min']:.3f} V")
        P(f"        top (vbp {VBP_MIN} V): {top['f']/1e9:.3f} GHz, V_R {top['vr']:.3f} V, {top['i']*1e3:.3f} mA"
          + ("" if "error" in a else f"; at 2.44 GHz: V_R {a['vr']:.3f} V, {a['i']*1e3:.3f} mA, vbp {a['vbp']:.3f} V"))
    P("\n2. Mismatch at 2.44 GHz (deg rms over the 8 spacings; schematic view = one dL/dW draw per "
      "instance, extracted = one per finger)")
    for cn in cns:
        m = res["corners"][cn]["mismatch"]
        rs = m["groups"]["tail"]["rail_sens"]
        P(f"  [{cn}] V_R {m['vr']:.3f} V, vbp {m['vbp']:.3f} V, k = dln f/dln V_R = {m['k_speed']:.2f}; "
          f"d ln t_edge / d ln V_R of the own / main-input / ff-input rail {rs['own']:.2f} / "
          f"{rs['main_in']:.2f} / {rs['ff_in']:.2f} (the tail row's 'share' is their sum)")
        P("    group     W/L (nf)          share  gm/Id  sVt mV  sB %  S_L %/nm S_W %/nm  sI sch %  sI ext %"
          "  deg Pelgrom  deg sch  deg ext | gm/Id ramp  deg sch  deg ext")
        for g, x in m["groups"].items():
            P(f"    {g:<9} {x['W']:6.2f}/{x['L']:.2f} ({x['nf']:2d})  {x['share']:6.2f} {x['gm_id']:6.1f} {x['sig_vt_mV']:6.2f}"
              f" {x['sig_beta_pct']:5.2f} {x['S_L_per_nm']*100:8.2f} {x['S_W_per_nm']*100:8.3f} {x['sig_i_sch_pct']:9.2f}"
              f" {x['sig_i_ext_pct']:9.2f} {x['deg_pelgrom']:12.3f} {x['deg_sch']:8.3f} {x['deg_ext']:8.3f} |"
              f" {x['gm_id_ramp']:10.1f} {x['deg_sch_ramp']:8.3f} {x['deg_ext_ramp']:8.3f}")
        P(f"    total: Pelgrom only {m['total_pelgrom']:.2f}, schematic view {m['total_sch']:.2f}, extracted view "
          f"{m['total_ext']:.2f} deg rms (target <= {PHASE_TARGET}); without wire "
          f"{res['corners'][cn]['mismatch_no_wire']['total_sch']:.2f} / {res['corners'][cn]['mismatch_no_wire']['total_ext']:.2f};"
          f" with the ramp-weighted gm/Id (lower estimate) {m['total_sch_ramp']:.2f} / {m['total_ext_ramp']:.2f}")
        mcf = BUILD / "model3_mc.json"
        if mcf.is_file():
            for mc in json.loads(mcf.read_text()).get("sets", []):
                if mc["corner"] != cn or mc.get("design", res["design"]) != res["design"]:
                    continue
                P(f"    Monte Carlo of the schematic ring3 (build/model3_mc.json; {mc['runs']} seeds, kick start, "
                  f"vbp {mc['vbp']:.3f} V, wire {mc['c_wire']*1e15:.1f} fF/node, mismatch of one group at a time):")
                P("      " + ", ".join(f"{g} {x['rms']:.3f} ({x['lo']:.2f}-{x['hi']:.2f})" for g, x in mc["groups"].items())
                  + " deg rms")
    a = res["area"]
    P("\n3. Area (4 stages, divider inputs not counted)")
    for g, x in a["devices"].items():
        P(f"  {g:<8} {x['count']:3d} devices  gate {x['gate_um2']:7.2f} um2  footprint {x['footprint_um2']:7.1f} um2")
    P(f"  gate area {a['gate_um2']:.1f} um2, device footprint {a['footprint_um2']:.0f} um2, x routing {a['routing']} "
      f"= {a['estimate_um2']:.0f} um2")
    if "layout" in a:
        l = a["layout"]
        P(f"  drawn layout {l['file']} ({l['mtime']}): {l['w_um']:.2f} x {l['h_um']:.2f} um = {l['area_um2']:.0f} um2, "
          f"routing factor {l['routing_factor']:.2f}")
    else:
        P("  no drawn layout (build/layout/ring3.gds) to compare")
    P(f"\nwrote {res.get('out', OUT_JSON)}")



# ------------------------------------------------------------------ simulation of the schematic ring

RING3_PORTS = "vbp p1 p2 p3 p4 n1 n2 n3 n4 vr1 vr2 vr3 vr4 vdd 0"


def ring3_netlist():
    """Write the revision-3 schematics (from design.CORE3) and netlist ring3."""
    from .cells import ring3, stage3
    from .xschem import netlist
    stage3().write()
    ring3().write()
    return netlist("ring3")


def ring3_deck(corner: C.Corner, dut, vbp: float, t_stop: float, dt: float, c_wire: float = 0.0,
               mismatch: bool = False, seed: int = 0, group: str = "all") -> str:
    """Bench-only deck: ring3 with an ideal vbp, the divider-input inverter on every phase (own
    supply vddl = VDD), c_wire from every phase node to ground (effective wire), a kick start.
    mismatch: the kit's _mismatch sections with `setseed`; devices outside `group` (and the
    divider inputs) get mm_ok=0."""
    from .benches import LOAD
    from .measure import PHASES
    text = dut.read_text() if not mismatch else _restrict(dut.read_text(), group)
    loads = "".join(LOAD.format(i=i, n=n) for i, n in enumerate(PHASES))
    if mismatch:
        loads = "".join(l + " mm_ok=0\n" for l in loads.splitlines())
    wire = "".join(f"CW{n} {n} 0 {c_wire:.4g}\n" for n in PHASES) if c_wire > 0 else ""
    sv = " ".join(f"v({p})" for p in PHASES)
    seedl = f"setseed {seed}\nreset\n" if mismatch else ""
    return (f"* ring3 bench, corner {corner.name}, vbp {vbp:.4f} V, wire {c_wire*1e15:.2f} fF\n"
            f"{corner.lib_lines(mismatch)}{text}\nVDD vdd 0 {corner.vdd}\nVDDL vddl 0 {corner.vdd}\n"
            f"VBP vbp 0 {vbp:.4f}\nXR {RING3_PORTS} ring3\n{loads}{wire}"
            f".ic v(p1)=0 v(n1)={0.7 * corner.vdd:.3f}\n"
            f".control\n{CONTROL_HEAD}{seedl}tran {dt:g} {t_stop:g} uic\nlet d1 = v(p1)-v(n1)\n"
            f"let idd = -i(vdd)\nlinearize\nwrdata ring.txt d1 idd v(vr1) {sv}\n.endc\n.end\n")


MC_GROUPS = {"main_n": {"XMN1", "XMN2"}, "main_p": {"XMP1", "XMP2"}, "ff_n": {"XMN3", "XMN4"},
             "ff_p": {"XMP3", "XMP4"}, "latch": {"XMN5", "XMN6", "XMP5", "XMP6"}, "tail": {"XMT"}}


def _restrict(text: str, group: str) -> str:
    """mm_ok=0 on every kit MOS instance of stage3 outside `group` ('all' keeps them all)."""
    out, sub, hit = [], None, 0
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            sub = line.split()[1]
        elif low.startswith(".ends"):
            sub = None
        if sub == "stage3" and re.match(r"^X\S+\s.*sg13_lv_[np]mos", line, re.I):
            name = line.split()[0].upper()
            if group == "all" or name in MC_GROUPS[group]:
                hit += 1
            else:
                line += " mm_ok=0"
        out.append(line)
    if hit == 0:
        raise ValueError(f"group {group!r} matches no instance")
    return "\n".join(out) + "\n"


def mc_check(runs=16, corner="tt", groups=("all", "tail", "main_n", "main_p", "ff_n", "ff_p", "latch"),
             c_wire=None, t_settle=8e-9, t_meas=8e-9, dt=2e-12, n=3):
    """Monte Carlo of the schematic ring3 at the model's 2.44 GHz point (ideal vbp), one device
    group's mismatch at a time: the spacing rms against the hand budget.  -> build/model3_mc.json"""
    from .measure import PHASES, SPACING, MeasureError, frequency, mean_current, phase_spacing
    allc = C.load()
    c = allc[corner]
    par = extract([corner])[corner]
    if c_wire is None:
        c_wire = json.loads(OUT_JSON.read_text())["c_wire_max_F"] if OUT_JSON.is_file() else 0.0
    op = Ring3(c, par, c_wire).op_f(F_TT)
    dut = ring3_netlist()
    jobs = [(ring3_deck(c, dut, op["vbp"], t_settle + t_meas, dt, c_wire, True, s, g),
             f"model3_mc_{corner}_{g}_{s}", ("ring.txt",)) for g in groups for s in range(1, runs + 1)]
    dirs, errs = run_many(jobs, label="model3 mc", n=n, fail_fast=False)
    res = {"corner": corner, "vbp": op["vbp"], "c_wire": c_wire, "runs": runs, "design": dict(CORE3),
           "t_settle": t_settle, "t_meas": t_meas, "dt": dt, "groups": {}}
    for g in groups:
        sp, fs, bad = [], [], []
        for s in range(1, runs + 1):
            name = f"model3_mc_{corner}_{g}_{s}"
            try:
                if name not in dirs:
                    raise MeasureError(errs.get(name, "failed"))
                w = read_wrdata(dirs[name] / "ring.txt")
                t = w["time"]
                x, ok = phase_spacing(t, {p: w[f"v({p})"] for p in PHASES}, t_settle, t_settle + t_meas)
                if not ok:
                    raise MeasureError(f"phase order {np.round(x, 1).tolist()}")
                sp.append(x.tolist())
                fs.append(frequency(t, w["d1"], t_settle, t_settle + t_meas))
            except MeasureError as e:
                bad.append(f"seed {s}: {e}")
        err = np.array(sp) - SPACING
        rms = float(np.sqrt(np.mean(err ** 2))) if len(sp) else float("nan")
        # bootstrap over seeds (16-84 %)
        rng = np.random.default_rng(1)
        bs = [float(np.sqrt(np.mean(err[rng.integers(0, len(err), len(err))] ** 2))) for _ in range(400)] if len(sp) else [rms]
        res["groups"][g] = dict(rms=rms, lo=float(np.percentile(bs, 16)), hi=float(np.percentile(bs, 84)),
                                n=len(sp), failures=bad, f_mean=float(np.mean(fs)) if fs else None)
        print(f"mc {corner} {g:8s}: {rms:.3f} deg rms ({res['groups'][g]['lo']:.3f}-{res['groups'][g]['hi']:.3f}), "
              f"{len(sp)} runs, f {np.mean(fs)/1e9 if fs else 0:.3f} GHz, failures {len(bad)}", file=sys.stderr)
    f = BUILD / "model3_mc.json"
    sets = json.loads(f.read_text()).get("sets", []) if f.is_file() else []
    sets = [x for x in sets if not (x["corner"] == corner and x["runs"] == runs
                                    and set(x["groups"]) == set(res["groups"]))] + [res]
    f.write_text(json.dumps({"sets": sets}, indent=1))
    return res

if __name__ == "__main__":
    try:
        if "--mc" in sys.argv[1:]:
            a = sys.argv[sys.argv.index("--mc") + 1:]
            kw = {"groups": tuple(a[2].split(","))} if len(a) > 2 else {}
            mc_check(runs=int(a[0]) if a else 16, corner=a[1] if len(a) > 1 else "tt", **kw)
        else:
            run()
    except (M.ModelError, ValueError) as e:
        print(f"MODEL ERROR: {e}", file=sys.stderr)
        sys.exit(1)
