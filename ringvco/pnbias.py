"""Bias (vbp) noise study: validation of the quasi-static figure and remedies.

    python -m ringvco.pnbias vbponly [--t-rec 2e-6]          # only the vbp noise injected (B1)
    python -m ringvco.pnbias oscdc                           # vbp transfer oscillating vs DC (B1)
    python -m ringvco.pnbias study <variant> [--corner tt] [--code N]   # L_bias (B3)
    python -m ringvco.pnbias start <variant>... [--corners tt,ss] [--codes tt=4,ss=5]
    python -m ringvco.pnbias push <variant>...                # pushing at the centring point

Variants are run-time netlist post-processes of build/netlist/vco_core.spice (design.py and
cells.py are not changed); see VARIANTS and docs/phase_noise.md "Bias-noise remedies".
Needs build/bench_detail.json (`make sim`) and build/results/pn_short.json (`make pn-short`).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from . import corners as C
from .benches import KICK, _common
from .measure import PHASES, crossings
from .ngspice import CONTROL_HEAD, read_wrdata, run_many
from .paths import BUILD, RESULTS
from .pnbench import _dut, centring, fit_lowpass, read_noise, trnoise_str

OUT = BUILD / "pnb"
NPAR = 2  # plus one long run in the background: <= 3 ngspice


def _pn_summary():
    return json.loads((RESULTS / "pn_short.json").read_text())


def vbp_only_netlist(dut: Path, vb: dict, nt: float, out: Path, k=1.0):
    """Core netlist with ONLY the fitted vbp noise (trnoise -> RC at f_p -> series with the
    ring's vbp pin), exactly as pnbench.noisy_netlist(bias_noise=True) inserts it."""
    text = dut.read_text()
    cap = 1e-12
    r = 1 / (2 * np.pi * vb["fp"] * cap)
    src = trnoise_str(vb["sw"], vb["kf"], vb["a"], nt, k)
    bias = (f"VNZB nzb 0 dc 0 {src}\nRNZB nzb nzbf {r:.5g} noisy=0\nCNZB nzbf 0 {cap:g}\n"
            f"ENZB vbpz vbp nzbf 0 1")
    text, n = re.subn(r"^(xring\s+)vbp(\s.*)$", lambda m: m.group(1) + "vbpz" + m.group(2) + "\n" + bias,
                      text, count=1, flags=re.M | re.I)
    assert n == 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def deck_vbponly(c, nl, code, vt, t_set, t_rec, dt, seed):
    s = _common(c, nl, code, f"VDD vdd 0 {c.vdd}", f"VT vtune 0 {vt:.4f}") + KICK.format(v=0.7 * c.vdd)
    sv = " ".join(f"v({p})" for p in PHASES)
    return s + (f".control\n{CONTROL_HEAD}setseed {seed}\nreset\n"
                f"tran {dt:.4g} {t_set + t_rec:.4g} {t_set:.4g}\n"
                f"wrdata ring.txt {sv} v(xdut.nzbf)\n.endc\n.end\n")


def analyse_vbponly(d: Path, vb: dict, f_off=1e6):
    """Frequency noise of the ring from its edges vs the quasi-static prediction
    S_f = (df/dv)^2 S_v(f); L(1 MHz) three ways."""
    w = read_wrdata(d / "ring.txt")
    t = w["time"]
    edges = {}
    for p in PHASES:
        v = w[p if p in w else f"v({p})"]
        lvl = 0.5 * (np.percentile(v, 99) + np.percentile(v, 1))
        edges[p] = crossings(t, v, lvl)[1:]
    n = min(len(e) for e in edges.values())
    E = np.array([e[:n] for e in edges.values()])
    T = np.diff(E, axis=1)                      # periods per phase
    T0 = T.mean()
    f0 = 1 / T0
    # instantaneous frequency, averaged over the 8 phases (common-mode FM; phase-local
    # numerical noise averages down), sampled once per period
    y = (1 / T).mean(axis=0) - f0
    fs = f0
    nper = 2 ** int(np.log2(len(y) / 4))
    ff, Sf = signal.welch(y, fs=fs, window="hann", nperseg=nper, noverlap=nper // 2,
                          detrend="linear", scaling="density")
    # injected voltage, sampled at the mean of the period (same time base)
    tm = 0.5 * (E.mean(axis=0)[1:] + E.mean(axis=0)[:-1])
    vn = np.interp(tm, t, w["v(xdut.nzbf)"])
    _, Sv = signal.welch(vn, fs=fs, window="hann", nperseg=nper, noverlap=nper // 2,
                         detrend="linear", scaling="density")
    _, Sfv = signal.csd(y, vn, fs=fs, window="hann", nperseg=nper, noverlap=nper // 2,
                        detrend="linear", scaling="density")
    H = Sfv / Sv                                 # measured df/dv(f)
    coh = np.abs(Sfv) ** 2 / (Sf * Sv)
    dfdv = vb["dfdv"]

    def Sv_fit(f):
        return (vb["sw"] + vb["kf"] / f ** vb["a"]) / (1 + (f / vb["fp"]) ** 2)
    bands = [(1e6, 3e6), (3e6, 10e6), (10e6, 30e6), (30e6, 100e6)]
    rows = []
    for lo, hi in bands:
        m = (ff >= lo) & (ff < hi)
        if m.sum() == 0:
            continue
        pred = float(np.mean(dfdv ** 2 * Sv_fit(ff[m])))
        rows.append(dict(band=(lo, hi), bins=int(m.sum()), Sf=float(Sf[m].mean()), pred=float(pred),
                         diff_db=float(10 * np.log10(Sf[m].mean() / pred)),
                         Sv_meas_over_fit_db=float(10 * np.log10(Sv[m].mean() / np.mean(Sv_fit(ff[m])))),
                         H=float(np.real(H[m]).mean()), coh=float(coh[m].mean())))
    # L(1 MHz) from the measured S_f (lowest resolved band, scaled along the fitted S_v shape)
    m = (ff >= 1e6) & (ff < 10e6)
    scale = float(np.mean(Sf[m]) / np.mean(dfdv ** 2 * Sv_fit(ff[m])))
    L_meas = 10 * np.log10(scale * dfdv ** 2 * Sv_fit(f_off) / (2 * f_off ** 2))
    L_qs = 10 * np.log10(dfdv ** 2 * Sv_fit(f_off) / (2 * f_off ** 2))
    # accumulated N-period jitter: var(t_{k+N} - t_k - N T0) -> for N T0 >> 1/(2 pi f_p) it grows
    # as N T0 * S_f,low / f0^2 / 2 ... use the white-FM relation sigma^2(tau) = S_f tau / (2 f0^2)
    # (S_f single-sided, flat) and report the apparent S_f per lag
    jit = {}
    for N in (1, 10, 50, 100, 200):
        if n > 4 * N:
            dd = (E[:, N:] - E[:, :-N]).mean(axis=0)
            var = float(np.var(dd))
            tau = N * T0
            jit[N] = dict(tau=tau, sigma=float(np.sqrt(var)), Sf_app=float(2 * f0 ** 2 * var / tau))
    # the white-FM jitter conversion (period jitter, pnbench/phasenoise style)
    sT = float(np.std(T.mean(axis=0)))
    L_jit = 10 * np.log10(f0 ** 3 * sT ** 2 / f_off ** 2)
    return dict(f0=f0, n_edges=n, rbw=float(1.5 * fs / nper), bands=rows, L_qs=float(L_qs),
                L_meas_scaled=float(L_meas), scale_db=float(10 * np.log10(scale)), L_period_jitter=float(L_jit),
                rho1=float(np.corrcoef(T.mean(axis=0)[:-1], T.mean(axis=0)[1:])[0, 1]), jitter=jit,
                Sf_low_pred=float(dfdv ** 2 * Sv_fit(f_off)), f=ff.tolist(), Sf=Sf.tolist())


# --------------------------------------------------------------------------- variants
def _sub_in(text, sub, fn):
    """Apply fn to the body of .subckt `sub`."""
    m = re.search(rf"(^\.subckt\s+{sub}\s.*?$)(.*?)(^\.ends)", text, re.M | re.S | re.I)
    assert m, sub
    return text[:m.start(2)] + fn(m.group(2)) + text[m.end(2):]


def _set(body, dev, **kv):
    """Change parameters (w, l, ng, m) of device line `dev` in a subckt body."""
    def rep(m):
        line = m.group(0)
        for k, v in kv.items():
            line, n = re.subn(rf"\b{k}=\S+", f"{k}={v}", line)
            assert n == 1, (dev, k, line)
        return line
    body, n = re.subn(rf"^{dev}\s.*$", rep, body, count=1, flags=re.M | re.I)
    assert n == 1, dev
    return body


def v_vref4(text):
    """V1: reference-branch currents x4 at the same DAC output.  Widths are multiplied with
    m (same finger as today: the kit's Vth depends on W, a wider single finger shifted the
    DAC ratio by -20 %): MR1, MR2 m=4; RREF l 16->4 um; MP1-3 w 4->8 um; MND m=3 (its current
    rises only 3.2x: MR1's Vgs falls); RC l 35->8.75 um; MNC1 m 4->16, MNC2 m 1->4; vtoi
    tail MTL w 8->4 um (same tail current)."""
    def vref(b):
        b = _set(b, "XRREF", l="4e-6")
        b = _set(b, "XMR1", m="4")
        b = _set(b, "XMR2", m="4")
        for d in ("XMP1", "XMP2", "XMP3"):
            b = _set(b, d, w="8u")
        b = _set(b, "XMND", m="3")
        b = _set(b, "XRC", l="8.75e-6")
        b = _set(b, "XMNC1", m="16")
        b = _set(b, "XMNC2", m="4")
        return b
    text = _sub_in(text, "vref", vref)
    return _sub_in(text, "vtoi", lambda b: _set(b, "XMTL", w="4u"))


# PMOS capacitor: short fingers (L 0.5 um): its channel resistance is in series with the
# capacitance and its thermal noise appears on vbpf (a 20 x 20 um device gave 12 nV/rtHz)
def v_ota(text):
    """Replica-OTA loads MLA/MLB: wrld 2->4 um, lrld 0.5->2 um (gm/I lower, flicker area x8)."""
    def rep(b):
        for d in ("XMLA", "XMLB"):
            b = _set(b, d, w="4u", l="2u")
        return b
    return _sub_in(text, "repbias", rep)


def v_ratio8(text):
    """Ring/reference ratio 16 -> 8 at the same ring current: replica MREF and its cascode MC
    doubled (wref 26->52, ngref 3->6, wcas_r 26->52), DAC output doubled (every unit
    leg m x2, i.e. nbase 7->14 and legs 2,4,8,16; wcas 8->16), V-to-I doubled (rt_l 11.25->5.625, wmt 10->20)."""
    def rep(b):
        b = _set(b, "XMREF", w="52u", ng="6")
        return _set(b, "XMC", w="52u", ng="6")

    def dac(b):
        # doubled with m (same unit width: the kit's Vth depends on W)
        b = _set(b, "XMB", m="14")
        for k in range(4):
            b = _set(b, f"XML{k}", m=str(2 ** (k + 1)))
            b = _set(b, f"XMSW{k}", m=str(2 ** (k + 1)))
        return _set(b, "XMCAS", w="16u")

    def v2i(b):
        b = _set(b, "XRT", l="5.625e-6")
        return _set(b, "XMT", w="20u")
    text = _sub_in(text, "repbias", rep)
    text = _sub_in(text, "trimdac", dac)
    return _sub_in(text, "vtoi", v2i)


def v_lpr2(text):
    """Reference PMOS mirror MP1-3 (and the V-to-I tail MTL, same CORE keys wpr/lpr):
    W/L 8/1 -> 16/2 um (same W/L, area x4: flicker / 4)."""
    def vref(b):
        for d in ("XMP1", "XMP2", "XMP3"):
            b = _set(b, d, w="16u", l="2u")
        return b
    text = _sub_in(text, "vref", vref)
    return _sub_in(text, "vtoi", lambda b: _set(b, "XMTL", w="8u", l="2u"))


FILT = dict(wcf=600.0, lcf=0.5, ngcf=60, wby=2.0, wpr=0.3, lpr=120.0, wreft=4.0, lreft=1.0)
FILT_BIG = dict(FILT, wcf=1600.0, ngcf=160, lpr=200.0)
FILT_SK = dict(FILT, wsk=1.0, lsk=0.5, t_sink=12e-9)


def v_filter(text, split_tune=True, t_off=None, F=None):
    """V2: the ring-source gate vbpf is fed from the replica's vbp through a MOS resistor
    (long PMOS in triode, gate at VSS, several MOhm) in parallel with a start-up bypass switch (PMOS, gate
    `en`: 0 = on during start-up, VDD = off), and a PMOS capacitor to VDD.
    split_tune: the V-to-I output no longer sinks at vbp but at its own diode MREFT (gate vbpt,
    W/L = 4/1, strong inversion) driving a ring source MSRCT (16 x, same L) on the rail vr, so Vtune
    reaches the ring unfiltered.  `en`: VDD (static, switch off) or, with t_off, 0 until t_off."""
    F = F or FILT

    def core(b):
        b, n = re.subn(r"^(xring\s+)vbp(\s)", r"\1vbpf\2", b, count=1, flags=re.M | re.I)
        assert n == 1
        add = [f"XMBY vbpf en vbp vdd sg13_lv_pmos w={F['wby']}u l=0.13u ng=1 m=1",
               f"XMPR vbpf 0 vbp vdd sg13_lv_pmos w={F['wpr']}u l={F['lpr']}u ng=1 m=1",
               f"XMCF vdd vbpf vdd vdd sg13_lv_pmos w={F['wcf']:g}u l={F['lcf']}u ng={F['ngcf']} m=1"]
        if t_off is None:
            add.append("VEN en vdd dc 0")
        else:
            add.append(f"BEN en 0 v = v(vdd) * u(time - {t_off:g})")
        if F.get("wsk"):
            # start-up slew assist: NMOS sink on vbpf while enb is high (first t_sink); the
            # filter capacitor (to VDD) otherwise follows the supply ramp up and only the
            # reference current (~37 uA) pulls it back down
            add.append(f"XMSK vbpf enb 0 0 sg13_lv_nmos w={F['wsk']}u l={F['lsk']}u ng=1 m=1")
            add.append("VENB enb 0 dc 0" if t_off is None else
                       f"BENB enb 0 v = v(vdd) * (1 - u(time - {F['t_sink']:g}))")
        if split_tune:
            b, n = re.subn(r"^(xv2i\s+\S+\s+\S+\s+)vbp(\s)", r"\1vbpt\2", b, count=1, flags=re.M | re.I)
            assert n == 1
            add += [f"XMREFT vbpt vbpt vdd vdd sg13_lv_pmos w={F['wreft']}u l={F['lreft']}u ng=1 m=1",
                    f"XMSRCT vr vbpt vdd vdd sg13_lv_pmos w={16 * F['wreft']:g}u l={F['lreft']}u ng=8 m=1"]
        return b + "\n".join(add) + "\n"
    return _sub_in(text, "vco_core", core)


VARIANTS = {
    "base": lambda t, **k: t,
    "vref4": lambda t, **k: v_vref4(t),
    "filt": lambda t, **k: v_filter(t, True, k.get("t_off")),
    "filt_tunefilt": lambda t, **k: v_filter(t, False, k.get("t_off")),
    "filt_vref4": lambda t, **k: v_filter(v_vref4(t), True, k.get("t_off")),
    "vref4_ota": lambda t, **k: v_ota(v_vref4(t)),
    "vref4_ota_r8": lambda t, **k: v_ratio8(v_ota(v_vref4(t))),
    "vref4_ota_lp": lambda t, **k: v_lpr2(v_ota(v_vref4(t))),
    "filt_big": lambda t, **k: v_filter(t, True, k.get("t_off"), FILT_BIG),
    "filt_sk": lambda t, **k: v_filter(t, True, k.get("t_off"), FILT_SK),
}


def variant_netlist(name, tag="", **kw):
    out = OUT / f"vco_core_{name}{tag}.spice"
    out.write_text(VARIANTS[name](_dut().read_text(), **kw))
    return out


GATES = {"base": ["vbp"], "vref4": ["vbp"], "vref4_ota": ["vbp"], "vref4_ota_lp": ["vbp"], "vref4_ota_r8": ["vbp"], "filt": ["vbpf", "vbpt"], "filt_tunefilt": ["vbpf"],
         "filt_vref4": ["vbpf", "vbpt"], "filt_big": ["vbpf", "vbpt"]}


def deck_vnoise(c, nl, code, vt, node, dev=False):
    s = _common(c, nl, code, f"VDD vdd 0 {c.vdd} ac 1", f"VT vtune 0 {vt:.4f}")
    node = node if node in ("vbp", "vr", "x") else f"xdut.{node}"
    if dev:
        nz = f"noise v({node}) VDD dec 1 1e6 1e6 1\nsetplot noise1\nprint all > nzdev.txt\n"
    else:
        nz = f"noise v({node}) VDD dec 10 1e4 1e9\nsetplot noise1\nwrdata nz.txt onoise_spectrum\n"
    return s + f".control\n{CONTROL_HEAD}op\nshow all > show.txt\nprint all > op.txt\n{nz}.endc\n.end\n"


def sens_variant(text, node, dv):
    """Series DC source dv in the gate line of the ring sources on `node`."""
    def core(b):
        if node in ("vbp", "vbpf"):
            b, n = re.subn(rf"^(xring\s+){node}(\s.*)$", rf"\1{node}z\2" + f"\nVSENS {node}z {node} dc {dv:g}",
                           b, count=1, flags=re.M | re.I)
        else:
            b, n = re.subn(rf"^(XMSRCT\s+\S+\s+){node}(\s.*)$", rf"\1{node}z\2" + f"\nVSENS {node}z {node} dc {dv:g}",
                           b, count=1, flags=re.M | re.I)
        assert n == 1, node
        return b
    return _sub_in(text, "vco_core", core)


def deck_clean2(c, nl, code, vt, t_set=25e-9, t_meas=10e-9):
    s = _common(c, nl, code, f"VDD vdd 0 {c.vdd}", f"VT vtune 0 {vt:.4f}") + KICK.format(v=0.7 * c.vdd)
    return s + (f".control\n{CONTROL_HEAD}tran 5p {t_set + t_meas:.4g} {t_set:.4g}\n"
                f"let d1 = v(p1)-v(n1)\nlet idd = -i(vdd)\nlinearize\nwrdata f.txt d1 idd\n.endc\n.end\n")


def study(variant, corner="tt", f_off=1e6, dv=2e-3, code=None):
    """L(1 MHz) of the bias part of `variant` at `corner` by the quasi-static method:
    .noise of each ring-source gate node (DC point) x (df/dv_node)^2 from +-dv clean
    transients; plus f0 and core current of the clean run."""
    from .measure import frequency
    c = C.load()[corner]
    code0, vt = centring(corner)
    code = code0 if code is None else code
    base = VARIANTS[variant](_dut().read_text())
    nl = OUT / f"vco_core_{variant}.spice"
    nl.write_text(base)
    jobs = [(deck_clean2(c, nl, code, vt), f"pnb_{variant}_{corner}_clean", ("f.txt",))]
    for g in GATES[variant]:
        jobs.append((deck_vnoise(c, nl, code, vt, g), f"pnb_{variant}_{corner}_nz_{g}", ("nz.txt",)))
        jobs.append((deck_vnoise(c, nl, code, vt, g, True), f"pnb_{variant}_{corner}_nzd_{g}", ("nzdev.txt",)))
        for sg in (1, -1):
            p = OUT / f"vco_core_{variant}_sens_{g}_{sg}.spice"
            p.write_text(sens_variant(base, g, sg * dv))
            jobs.append((deck_clean2(c, p, code, vt), f"pnb_{variant}_{corner}_s_{g}_{sg}", ("f.txt",)))
    d = run_many(jobs, label=f"{variant} {corner}", n=NPAR)

    def fr(name):
        w = read_wrdata(d[name] / "f.txt")
        return frequency(w["time"], w["d1"], w["time"][0], w["time"][-1]), float(np.mean(w["idd"]))
    f0, idd = fr(f"pnb_{variant}_{corner}_clean")
    out = dict(variant=variant, corner=corner, temp=c.temp_c, vdd=c.vdd, code=code, vt=vt, f0=f0, idd=idd, gates={})
    tot = 0.0
    for g in GATES[variant]:
        fp_, _ = fr(f"pnb_{variant}_{corner}_s_{g}_1")
        fm_, _ = fr(f"pnb_{variant}_{corner}_s_{g}_-1")
        dfdv = (fp_ - fm_) / (2 * dv)
        f, S = read_noise(d[f"pnb_{variant}_{corner}_nz_{g}"])
        Sv = float(np.interp(np.log(f_off), np.log(f), S))
        L = dfdv ** 2 * Sv / (2 * f_off ** 2)
        tot += L
        contrib = _contrib(d[f"pnb_{variant}_{corner}_nzd_{g}"] / "nzdev.txt")
        opv = _opv(d[f"pnb_{variant}_{corner}_nz_{g}"] / "op.txt")
        out["gates"][g] = dict(dfdv=dfdv, Sv_1M=Sv, nV=float(np.sqrt(Sv) * 1e9), L=float(10 * np.log10(L)),
                               top=contrib[:8], groups=_groups(contrib, dfdv, f_off), op=opv,
                               f=f[::5].tolist(), S=S[::5].tolist())
    out["L_bias"] = float(10 * np.log10(tot))
    (OUT / f"study_{variant}_{corner}_c{code}.json").write_text(json.dumps(out, indent=1))
    return out


def _contrib(path):
    """Per-device noise at the node (V/rtHz) from a one-point .noise `print all`."""
    d = {}
    for l in Path(path).read_text().splitlines():
        m = re.match(r"onoise_(\S+)\s*=\s*(\S+)", l.strip())
        if not m or m.group(1) == "spectrum":
            continue
        key, v = m.group(1), float(m.group(2))
        mm = re.match(r"(.*?\.x\w+)\.(\w+?)(_(flicker|idid|igig|ibd|ibs|igd|igs|rgate|ididedge|rbulk|rdrain|"
                      r"rsource|rjund|rjuns|rwell))?$", key)
        if not mm:
            continue
        if mm.group(4) is None:
            d[mm.group(1)] = v
    return sorted(d.items(), key=lambda x: -x[1])


def _groups(contrib, dfdv, f_off):
    g = {}
    for k, v in contrib:
        p = k.split(".")
        key = p[2] if len(p) > 3 else p[-1]
        g[key] = g.get(key, 0) + v ** 2
    return {k: dict(nV=float(np.sqrt(v) * 1e9), L=float(10 * np.log10(dfdv ** 2 * v / (2 * f_off ** 2) + 1e-30)))
            for k, v in sorted(g.items(), key=lambda x: -x[1]) if v > 1e-22}


def _opv(path):
    out = {}
    for l in Path(path).read_text().splitlines():
        m = re.match(r"\s*((?:xdut\.)?(vbp|vbpf|vbpt|vr|x|vbn|vbpr|en))\s*=\s*(\S+)", l, re.I)
        if m:
            out[m.group(2)] = float(m.group(3))
    return out


T_OFF = 30e-9       # start-up bypass opens here (inside the 50 ns start-up window on purpose)


def start(variants, cns=("tt", "ss"), form="short", codes=None):
    """Start-up benches (ringvco.benches.deck_start: plain VDD ramp and forced even mode, kit
    mismatch seed 1, Vtune 0.6 V, centring code) on variant netlists; the filter variants
    open their bypass at T_OFF.  Also the frequency just before T_OFF and at the end."""
    from .benches import deck_start, FORMS as BF
    from .measure import frequency, startup_periods
    allc = C.load()
    jobs, keys = [], []
    for v in variants:
        nl = OUT / f"vco_core_{v}_start.spice"
        nl.write_text(VARIANTS[v](_dut().read_text(), t_off=T_OFF))
        for c in cns:
            code = (codes or {}).get(c, centring(c)[0])
            for mode in ("ramp", "even"):
                name = f"pnb_start_{v}_{c}_{mode}"
                jobs.append((deck_start(allc[c], nl, code, mode, form), name, ("start.txt",)))
                keys.append((v, c, mode, name))
    d, errs = run_many(jobs, label="start", n=NPAR, fail_fast=False)
    out = {}
    for v, c, mode, name in keys:
        if name not in d:
            out[f"{v}/{c}/{mode}"] = dict(error=errs.get(name, "failed")[:300])
            continue
        w = read_wrdata(d[name] / "start.txt")
        t, x = w["time"], w["d1"]
        r = {}
        try:
            r["periods"] = float(startup_periods(t, x, 1e-9 if mode == "ramp" else 0.0))
        except Exception as e:          # the measurement names its reason
            r["periods"] = f"FAILED: {e}"
        try:
            r["f_before_off"] = frequency(t, x, T_OFF - 8e-9, T_OFF)
            r["f_end"] = frequency(t, x, t[-1] - 8e-9, t[-1])
        except Exception as e:
            r["f_err"] = str(e)
        out[f"{v}/{c}/{mode}"] = r
        print(v, c, mode, r)
    (OUT / f"start_{'_'.join(variants)}.json").write_text(json.dumps(out, indent=1))
    return out


def osc_vs_dc(corner="tt", di=0.5e-6):
    """vbp noise while oscillating vs at the even-mode DC point, quasi-static: the chain's
    noise reaches vbp as a current into the replica node (DAC, V-to-I) or through MREF/OTA;
    the low-frequency transfer dvbp/dI of a DC current sunk at vbp is compared between an
    oscillating run (kick) and a run that stays at the symmetric DC point (no kick; the
    nominal netlist is exactly p/n symmetric).  Also the mean node voltages of both."""
    c = C.load()[corner]
    code, vt = centring(corner)
    dut = _dut()
    jobs = []
    for osc in (True, False):
        for sg in (1, -1, 0):
            s = _common(c, dut, code, f"VDD vdd 0 {c.vdd}", f"VT vtune 0 {vt:.4f}")
            s += f"ISNK vbp 0 dc {sg * di:g}\n" + (KICK.format(v=0.7 * c.vdd) if osc else "")
            # the DC case is the operating point itself (a transient without kick also
            # starts from numerical asymmetry)
            an = "tran 5p 35n 25n" if osc else "op"
            s += (f".control\n{CONTROL_HEAD}{an}\nlet d1 = v(p1)-v(n1)\nlet idd = -i(vdd)\n"
                  f"{'linearize' if osc else ''}\nwrdata f.txt d1 v(vbp) v(vr) v(x) v(xdut.vbn) idd\n.endc\n.end\n")
            jobs.append((s, f"pnb_odc_{corner}_{'osc' if osc else 'dc'}_{sg}", ("f.txt",)))
    d = run_many(jobs, label="osc vs dc", n=NPAR)
    out = {}
    for osc in ("osc", "dc"):
        w = {sg: read_wrdata(d[f"pnb_odc_{corner}_{osc}_{sg}"] / "f.txt") for sg in (1, -1, 0)}
        m = {k: float(np.mean(w[0][k])) for k in ("v(vbp)", "v(vr)", "v(x)", "v(xdut.vbn)", "idd")}
        m["amp_d1"] = float(np.ptp(w[0]["d1"]))
        m["dvbp_dI"] = float((np.mean(w[1]["v(vbp)"]) - np.mean(w[-1]["v(vbp)"])) / (2 * di))
        out[osc] = m
    out["ratio_db"] = float(20 * np.log10(abs(out["osc"]["dvbp_dI"] / out["dc"]["dvbp_dI"])))
    (OUT / f"osc_vs_dc_{corner}.json").write_text(json.dumps(out, indent=1))
    print(json.dumps(out, indent=1))
    return out


def push(variants, corner="tt"):
    from .benches import op_point
    code, vt = centring(corner)
    out = {}
    for v in variants:
        nl = OUT / f"vco_core_{v}.spice"
        nl.write_text(VARIANTS[v](_dut().read_text()))
        r = op_point(corner, nl, code, vt, tag=f"pnb_op_{v}")
        out[v] = dict(f=r["f"], i=r["i"], push=r["push"], phase_rms=r["phase_rms"])
        print(v, out[v])
    (OUT / f"push_{corner}.json").write_text(json.dumps(out, indent=1))
    return out


def cmd_vbponly(a):
    allc = C.load()
    c = a.corner
    vb = _pn_summary()["corners"][c]["vbp"]
    code, vt = centring(c)
    nl = vbp_only_netlist(_dut(), vb, a.dt, OUT / f"vbponly_{c}.spice")
    name = f"pnb_vbponly_{c}_{a.t_rec*1e6:g}u"
    if not a.analyse_only:
        run_many([(deck_vbponly(allc[c], nl, code, vt, 20e-9, a.t_rec, a.dt, 1), name, ("ring.txt",))],
                 label="vbponly")
    r = analyse_vbponly(BUILD / "sim" / name, vb)
    (OUT / f"{name}.json").write_text(json.dumps(r, indent=1))
    print(json.dumps({k: v for k, v in r.items() if k not in ("f", "Sf")}, indent=1))


def main(argv=None):
    ap = argparse.ArgumentParser()
    sp = ap.add_subparsers(dest="cmd", required=True)
    p = sp.add_parser("vbponly")
    p.add_argument("--corner", default="tt")
    p.add_argument("--t-rec", type=float, default=2e-6)
    p.add_argument("--dt", type=float, default=10e-12)
    p.add_argument("--analyse-only", action="store_true")
    p = sp.add_parser("study")
    p.add_argument("variant", choices=list(VARIANTS))
    p.add_argument("--corner", default="tt")
    p.add_argument("--code", type=int)
    p = sp.add_parser("start")
    p.add_argument("variants", nargs="+", choices=list(VARIANTS))
    p.add_argument("--codes", help="e.g. tt=4,ss=5 (default: centring codes of the base design)")
    p.add_argument("--corners", default="tt,ss")
    p = sp.add_parser("oscdc")
    p = sp.add_parser("push")
    p.add_argument("variants", nargs="+", choices=list(VARIANTS))
    a = ap.parse_args(argv)
    if a.cmd == "oscdc":
        osc_vs_dc()
        return 0
    if a.cmd == "push":
        push(a.variants)
        return 0
    if a.cmd == "start":
        start(a.variants, cns=tuple(a.corners.split(",")), codes={k: int(v) for k, v in (x.split("=") for x in a.codes.split(","))}
              if a.codes else None)
        return 0
    if a.cmd == "study":
        r = study(a.variant, a.corner, code=a.code)
        print(json.dumps({k: v for k, v in r.items() if k != "gates"}, indent=1))
        for g, x in r["gates"].items():
            print(g, f"dfdv {x['dfdv']/1e9:.2f} GHz/V  {x['nV']:.2f} nV/rtHz  L {x['L']:.1f}", x["op"])
            print("   groups", {k: (round(v['nV'], 2), round(v['L'], 1)) for k, v in x["groups"].items()})
            print("   top", [(k.split('.', 2)[-1], round(v * 1e9, 2)) for k, v in x["top"]])
        return 0
    {"vbponly": cmd_vbponly}[a.cmd](a)
    return 0


if __name__ == "__main__":
    sys.exit(main())
