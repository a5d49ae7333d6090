"""Revision 3: leakage offset and drift of the bias (a study, not a gate).

    python -m ringvco.drift3 [--corners tt,ss,ff]   -> build/drift3.json, build/drift3_section.md
    python -m ringvco.drift3 --report               (no runs: the section again from the JSON)

The core: the extracted ring build/pex/ring3_rc.spice (subckt ring3) and its bias as netlisted
by xschem, build/netlist/bias3.spice (subckt bias3), read once per run (sha256 in the JSON).
The bias text goes into every deck with one change: the subckt is renamed bias3x and its
internal diode node vd is brought out as one more port (nothing else changes), so that a
bench element can reach vd.  Trim bits b0..b3 (b0 = LSB) at 0/VDD, en = VDD, st = bst = 0, stb = VDD (start switch
XSB open), Vtune from an ideal source, the divider-input load (design.PHASE_LOAD inverter) on
each of the 8 phases, kick `.ic v(p1)=0 v(n1)=0.7*VDD`, `tran 10p 12n`, f from
measure.frequency on p1-n1 over the last 5 ns.  One ngspice thread per run.

Sign convention: offset = v(vbp) - v(vd); positive = vbp ABOVE the diode node.  Gate leakage of
the four ring tails (PMOS, gate vbp, source VDD) and of the PMOS capacitor MC (gate vbp,
channel at VDD) flows INTO vbp and through the pseudo-resistor XMR2-XMR1 to vd, so the offset
is positive, the tails' V_SG is smaller and the ring is slower.  Currents are reported as
flowing INTO node vbp from each element (positive = pushes vbp up), the resistor's current as
flowing from vbp towards vd.  f effect = f(as is) - f(pseudo-resistor shorted); negative =
the leakage offset lowers f.

1. Per corner: the centring code (nearest 2440 MHz at Vtune 0.6; search from HINT, bracket
   confirmed by runs), then at that code
   - DC currents and offset from metered copies of the deck (zero-volt sources in series with
     the ring's vbp pin (the 48 tail-finger gates: the only devices on the ring's vbp net),
     MC's gate, MIM CM, XSB's vbp terminal, XMR2's vbp terminal and the XMR gates), in two DC
     states: "start" = the operating point the transient starts from (.ic kick; vbp keeps it
     through the 12 ns: the filter's RC is far longer) and "rails" = the ring's four rails
     held by ideal sources at their mean over the last 5 ns of the as-is transient (the tails'
     drain at the oscillating ring's mean: the estimate of the settled chip's offset);
   - the transient as is and with the pseudo-resistor shorted (`VSH vbp vd 0`, a bench
     element in a copy of the deck); f(as is) - f(shorted) = the offset's effect at the
     transient's offset ('offset tran': mean of v(vbp) - v(vd) over the last 5 ns; it holds the
     start point's offset plus the charge the ring's first nanosecond couples onto vbp, which
     the long RC keeps through the run);
   - df/dvbp from two more shorted runs with VSH = +-DV_VBP (vbp = vd +- 2 mV) and the hand
     products df/dvbp x offset tran (cross-check of the simulated effect) and df/dvbp x offset
     at 'rails' (the estimate for the settled chip);
   - the pseudo-resistor alone (its two NMOS lines from the netlist, gates at VDD, bulk at 0):
     small-signal R from a DC sweep of +-2 mV across it, at v(vd) of the start state.
2. tt process, typical supply, the tt centring code, .temp in TEMPS: R, offset, f at Vtune
   0.3/0.6/0.9; per temperature the trim codes whose band (Vtune 0.3..0.9) reaches 2440 MHz:
   f(code, 0.3) <= 2440 <= f(code, 0.9).  Only the two boundary codes on each side are run;
   the codes between them count by monotonicity of f in code (a non-monotonic pair found in
   the runs raises DriftError).

A missing or garbled run output raises DriftError naming the run; no value defaults to zero.
"""
from __future__ import annotations

import argparse
import dataclasses
import datetime
import hashlib
import json
import math
import re
import sys
import time

import numpy as np

from . import corners as C
from .design import PHASE_LOAD
from .measure import MeasureError, frequency
from .ngspice import CONTROL_HEAD, SimError, read_wrdata, run_many
from .paths import BUILD

TARGET = 2440e6                 # Hz
VT_MID, VT_LO, VT_HI = 0.6, 0.3, 0.9
TEMPS = (-40.0, 0.0, 27.0, 85.0, 125.0)
DV_VBP = 2e-3                   # V, +- step on vbp for df/dvbp
DV_R = 2e-3                     # V, +- sweep across the pseudo-resistor
HINT = {"tt": 5, "ss": 10, "ff": 4}     # start of the centring-code search
TSTOP, TSTEP, TMEAS = 12e-9, 10e-12, 5e-9
NCODES = 16
MAX_TRAN = 80                   # transient runs per invocation (planned before running)
PREFIX = "drift3_"
RING = BUILD / "pex" / "ring3_rc.spice"
BIAS = BUILD / "netlist" / "bias3.spice"
OUT_JSON = BUILD / "drift3.json"
OUT_MD = BUILD / "drift3_section.md"
TITLE = "Revision 3: leakage offset and drift (python -m ringvco.drift3)"
PHASES = "p1 p2 p3 p4 n1 n2 n3 n4".split()
RES_DEVS = ("XMR1", "XMR2")     # the pseudo-resistor in filt3, vd -> r1 -> vbp


class DriftError(RuntimeError):
    """A run output missing or garbled, a netlist not in the expected form, a search that
    cannot resolve: never replaced by a default value."""


# ----------------------------------------------------------------------------- analysis
def _finite(x, what):
    try:
        v = float(x)
    except (TypeError, ValueError) as e:
        raise DriftError(f"{what}: not a number ({x!r})") from e
    if not math.isfinite(v):
        raise DriftError(f"{what}: non-finite ({v})")
    return v


def offset(vbp, vd):
    """v(vbp) - v(vd) [V]: positive = vbp above the diode node (leakage into vbp)."""
    return _finite(vbp, "v(vbp)") - _finite(vd, "v(vd)")


def f_effect(f_asis, f_short):
    """f(as is) - f(pseudo-resistor shorted) [Hz]: negative = the offset lowers f."""
    return _finite(f_asis, "f(as is)") - _finite(f_short, "f(shorted)")


def dfdv(f_plus, f_minus, dv=DV_VBP):
    """Central difference df/dvbp [Hz/V] from vbp = vd + dv and vd - dv."""
    if not dv > 0:
        raise DriftError(f"step {dv} must be positive")
    return (_finite(f_plus, "f(+dv)") - _finite(f_minus, "f(-dv)")) / (2 * dv)


def hand_effect(dfdvbp, offset):
    """The hand estimate of the f effect: df/dvbp x offset [Hz]."""
    return _finite(dfdvbp, "df/dvbp") * _finite(offset, "offset")


def split_currents(m: dict) -> dict:
    """Meter readings (ngspice i(V) of the zero-volt meters: positive = current entering the
    meter's + node, here vbp (or VDD for the XMR gates), and leaving at the element) to the
    report's convention: i_* = current INTO vbp from the element; i_r = current from vbp into
    the pseudo-resistor (towards vd); i_rgate = current from VDD into the XMR gates.  The KCL
    residual (sum into vbp - i_r) is returned: the meters miss nothing when it is ~0."""
    need = ("ring", "mc", "cm", "sb", "r", "g")
    miss = [k for k in need if k not in m]
    if miss:
        raise DriftError(f"meter readings missing: {miss}")
    v = {k: _finite(m[k], f"meter {k}") for k in need}
    out = dict(i_tails=-v["ring"], i_mc=-v["mc"], i_cm=-v["cm"], i_sb=-v["sb"], i_r=v["r"],
               i_rgate=v["g"])
    out["i_in"] = out["i_tails"] + out["i_mc"] + out["i_cm"] + out["i_sb"]
    out["kcl_residual"] = out["i_in"] - out["i_r"]
    return out


def resistance(dv, i):
    """Small-signal resistance [Ohm] from a DC sweep: dv = v(vbp end) - v(vd end), i = current
    through the resistor from the vbp end to the vd end.  Least-squares slope; raises unless R
    is positive and finite."""
    dv = np.asarray(dv, float)
    i = np.asarray(i, float)
    if dv.shape != i.shape or dv.size < 2 or not (np.all(np.isfinite(dv)) and np.all(np.isfinite(i))):
        raise DriftError(f"resistance sweep garbled ({dv.size} voltages, {i.size} currents)")
    g = np.polyfit(dv, i, 1)[0]
    if not (math.isfinite(g) and g > 0):
        raise DriftError(f"resistance sweep gives conductance {g:.3e} S (not positive)")
    return float(1.0 / g)


def boundary(known: dict, target=TARGET):
    """For f increasing in code: the largest code with f <= target, -1 when even code 0 is
    above it, NCODES-1 when every code is at or below; None while the runs do not yet show it
    (the code and its upper neighbour both run).  Raises DriftError on a non-monotonic pair."""
    lo = [c for c, f in known.items() if f <= target]
    hi = [c for c, f in known.items() if f > target]
    cs = sorted(known)
    for a, b in zip(cs, cs[1:]):
        if known[b] <= known[a]:
            raise DriftError(f"f not increasing in code: f({a}) = {known[a]/1e6:.1f}, "
                             f"f({b}) = {known[b]/1e6:.1f} MHz")
    a = max(lo) if lo else None
    b = min(hi) if hi else None
    if a is not None and b is not None and b == a + 1:
        return a
    if a == NCODES - 1:
        return a
    if b == 0:
        return -1
    return None


def propose(known: dict, slope: float, target=TARGET) -> list[int]:
    """The next codes to run towards the boundary (at most two): interpolate between the
    bracketing codes, or extrapolate with `slope` [Hz per code] from the nearest side."""
    if boundary(known, target) is not None:
        return []
    if not known:
        raise DriftError("no run to start the code search from")
    lo = [c for c, f in known.items() if f <= target]
    hi = [c for c, f in known.items() if f > target]
    a = max(lo) if lo else None
    b = min(hi) if hi else None
    if a is not None and b is not None:
        p = a + int(math.floor((target - known[a]) / (known[b] - known[a]) * (b - a)))
        p = min(max(p, a), b - 1)
        lim = (a + 1, b - 1)
    elif a is not None:
        p = a + int(math.floor((target - known[a]) / slope))
        p = min(max(p, a), NCODES - 1)
        lim = (a + 1, NCODES - 1)
    else:
        p = b - int(math.ceil((known[b] - target) / slope))
        p = min(max(p, 0), b - 1)
        lim = (0, b - 1)
    out = [c for c in (p, p + 1) if lim[0] <= c <= lim[1] and c not in known]
    if not out:
        raise DriftError(f"code search stuck (known {sorted(known)})")
    return out


def centring_code(known: dict, target=TARGET) -> int:
    """The code whose f (at Vtune 0.6) is nearest the target, from a resolved bracket."""
    a = boundary(known, target)
    if a is None:
        raise DriftError(f"no bracket of {target/1e6:.0f} MHz in codes {sorted(known)}")
    cands = [c for c in (a, a + 1) if c in known]
    return min(cands, key=lambda c: abs(known[c] - target))


def reaching(f_lo: dict, f_hi: dict, target=TARGET) -> list[int]:
    """Codes whose band reaches the target: f(code, Vtune 0.3) <= target <= f(code, 0.9).
    f_lo, f_hi: {code: f} at the low and high Vtune; both boundaries must be resolved."""
    a_hi = boundary(f_lo, target)       # largest code whose band bottom is <= target
    a_lo = boundary(f_hi, target)       # largest code whose band top is <= target
    if a_hi is None or a_lo is None:
        raise DriftError("band boundaries not resolved by the runs")
    first = a_lo + 1                    # band top above the target from here up
    if a_lo >= 0 and f_hi[a_lo] == target:
        first = a_lo                    # exactly at the target still reaches it
    return list(range(first, a_hi + 1))


def read_tran(path, name="run") -> dict:
    """f and the bias voltages of a transient output (out.txt); DriftError if missing/garbled."""
    try:
        w = read_wrdata(path)
    except (OSError, SimError) as e:
        raise DriftError(f"{name}: {e}") from e
    need = ["time", "d1", "v(vbp)", "v(vd)"]
    miss = [k for k in need if k not in w]
    if miss:
        raise DriftError(f"{name}: output lacks {miss}")
    t = w["time"]
    if t[-1] < TSTOP * 0.99:
        raise DriftError(f"{name}: output ends at {t[-1]*1e9:.2f} ns, not {TSTOP*1e9:.0f} ns")
    try:
        f = frequency(t, w["d1"], t[-1] - TMEAS, t[-1])
        f_prev = frequency(t, w["d1"], t[-1] - 2 * TMEAS, t[-1] - TMEAS)
    except MeasureError as e:
        raise DriftError(f"{name}: {e}") from e
    m = t >= t[-1] - TMEAS
    out = dict(f=float(f), f_prev=float(f_prev), vbp=float(np.mean(w["v(vbp)"][m])),
               vd=float(np.mean(w["v(vd)"][m])))
    out["offset"] = offset(out["vbp"], out["vd"])
    for k in ("vr1", "vr2", "vr3", "vr4"):
        if f"v({k})" in w:
            out[k] = float(np.mean(w[f"v({k})"][m]))
    return out


METERS = dict(ring="i(vm_ring)", mc="i(v.xb.xfilt.vm_xmc)", cm="i(v.xb.xfilt.vm_xcm)",
              sb="i(v.xb.xfilt.vm_xsb)", r="i(v.xb.xfilt.vm_xmr2)", g="i(v.xb.xfilt.vm_gr)")


def read_op(path, name="run") -> dict:
    """Voltages and split currents of a metered DC run (first row: the operating point)."""
    try:
        w = read_wrdata(path)
    except (OSError, SimError) as e:
        raise DriftError(f"{name}: {e}") from e
    need = ["v(vbp)", "v(vd)"] + list(METERS.values())
    miss = [k for k in need if k not in w]
    if miss:
        raise DriftError(f"{name}: output lacks {miss}")
    row = {k: float(v[0]) for k, v in w.items()}
    out = dict(vbp=row["v(vbp)"], vd=row["v(vd)"])
    out["offset"] = offset(out["vbp"], out["vd"])
    out.update(split_currents({k: row[v] for k, v in METERS.items()}))
    out["r_eff"] = out["offset"] / out["i_r"] if out["i_r"] != 0 else math.inf
    return out


def read_res(path, name="run") -> float:
    try:
        w = read_wrdata(path)
    except (OSError, SimError) as e:
        raise DriftError(f"{name}: {e}") from e
    if "v-sweep" not in w or "i(vrx)" not in w:
        raise DriftError(f"{name}: output lacks v-sweep/i(vrx) ({list(w)})")
    # VRX b a: v-sweep = v(b) - v(a), b the vbp end; i(VRX) enters b's source terminal, so the
    # current from b through the resistor to a is -i(VRX)
    return resistance(w["v-sweep"], -w["i(vrx)"])


# ----------------------------------------------------------------------------- netlists
def _subckt(text, name):
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise DriftError(f"{BIAS}: no subckt {name}")
    return m


def bias_text(raw: str, metered: bool = False) -> str:
    """The bias netlist with bias3 renamed bias3x and vd brought out as its last port; with
    `metered`, filt3 replaced (as filt3m) by a copy with a zero-volt meter in series with every
    element terminal on vbp and one on the XMR gates (electrically the same circuit)."""
    m = _subckt(raw, "bias3")
    ports = m.group(1).split()
    body = m.group(2)
    if "vd" in ports or not re.search(r"^xfilt\s+(\S+\s+)+?vd\s", body, re.M | re.I):
        raise DriftError("bias3: expected the internal node vd on xfilt's pins")
    new_head = ".subckt bias3x " + " ".join(ports + ["vd"])
    text = raw[:m.start()] + new_head + "\n" + body + ".ends" + raw[m.end():]
    if not metered:
        return text
    f = _subckt(text, "filt3")
    fports = f.group(1).split()
    if "vbp" not in fports or "vdd" not in fports:
        raise DriftError(f"filt3 ports {fports} lack vbp/vdd")
    lines, meters, seen = [], [], set()
    for ln in f.group(2).splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith(("*", ".")):
            lines.append(ln)
            continue
        inst = tok[0].lower()
        k = next(i for i, t in enumerate(tok) if "=" in t) if any("=" in t for t in tok) else len(tok)
        nodes = tok[1:k - 1]
        if inst.upper() in RES_DEVS:
            seen.add(inst.upper())
            if nodes[1] != "vdd":
                raise DriftError(f"{inst}: gate {nodes[1]}, expected vdd")
            nodes[1] = "gr"
        if "vbp" in nodes:
            nodes = [f"vbp_{inst}" if n == "vbp" else n for n in nodes]
            meters.append(f"vm_{inst} vbp vbp_{inst} 0")
        lines.append(" ".join([tok[0]] + nodes + tok[k - 1:]))
    if seen != set(RES_DEVS):
        raise DriftError(f"filt3: pseudo-resistor devices {sorted(set(RES_DEVS) - seen)} missing")
    if "vm_xmr2 vbp vbp_xmr2 0" not in meters:
        raise DriftError("filt3: XMR2 has no terminal on vbp")
    meters.append("vm_gr vdd gr 0")
    sub = (".subckt filt3m " + " ".join(fports) + "\n" + "\n".join(lines + meters) + "\n.ends")
    text = text.replace(f.group(0), f.group(0) + "\n\n" + sub, 1)
    text, n = re.subn(r"^(xfilt\s+[^\n]*?)\bfilt3\s*$", r"\1filt3m", text, flags=re.M | re.I)
    if n != 1:
        raise DriftError("bias3: xfilt instance line not found")
    return text


def res_lines(raw: str) -> list[str]:
    """The pseudo-resistor's device lines from filt3, nodes renamed vd->a, vbp->b, vss->0."""
    f = _subckt(raw, "filt3")
    out = []
    for ln in f.group(2).splitlines():
        tok = ln.split()
        if tok and tok[0].upper() in RES_DEVS:
            k = next(i for i, t in enumerate(tok) if "=" in t)
            ren = {"vd": "a", "vbp": "b", "vss": "0"}
            out.append(" ".join([tok[0]] + [ren.get(n, n) for n in tok[1:k - 1]] + tok[k - 1:]))
    if len(out) != len(RES_DEVS):
        raise DriftError(f"filt3: found {len(out)} pseudo-resistor devices, expected {len(RES_DEVS)}")
    return out


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    code: int
    vt: float

    def name(self, what):
        return f"{PREFIX}{self.corner}_T{self.temp:g}_c{self.code}_v{self.vt:g}_{what}"


class Study:
    def __init__(self, corners: dict):
        if not BIAS.is_file() or not RING.is_file():
            raise DriftError(f"netlists missing: {BIAS} ({BIAS.is_file()}), {RING} ({RING.is_file()})")
        self.raw = BIAS.read_text()
        self.sha = hashlib.sha256(self.raw.encode()).hexdigest()
        self.ring_sha = hashlib.sha256(RING.read_bytes()).hexdigest()
        self.bias_plain = bias_text(self.raw)
        self.bias_meter = bias_text(self.raw, metered=True)
        self.res = res_lines(self.raw)
        self.corners = corners
        self.n_tran = 0
        self.n_dc = 0
        self.tran = {}       # name -> result
        self.failed = {}     # name -> error text

    def corner(self, p: Point):
        return dataclasses.replace(self.corners[p.corner], temp_c=p.temp)

    def _head(self, p: Point, metered: bool):
        c = self.corner(p)
        bits = "\n".join(f"VB{b} b{b} 0 {c.vdd if (p.code >> b) & 1 else 0}" for b in range(4))
        loads = "\n".join(
            f"XLN{k} lo{k} {n} 0 0 sg13_lv_nmos w={PHASE_LOAD['wn']}u l={PHASE_LOAD['l']}u ng=1 m=1\n"
            f"XLP{k} lo{k} {n} vddl vddl sg13_lv_pmos w={PHASE_LOAD['wp']}u l={PHASE_LOAD['l']}u ng=1 m=1"
            for k, n in enumerate(PHASES, 1))
        ring_vbp = "vbp_ring" if metered else "vbp"
        return (f"* drift3 {p}\n{c.lib_lines()}\n"
                f"{self.bias_meter if metered else self.bias_plain}\n"
                f".include {RING}\n"
                f"XB vt b0 b1 b2 b3 0 vdd 0 vdd vbp vr1 vr2 vr3 vr4 vdd 0 vd bias3x\n"
                f"XR {ring_vbp} {' '.join(PHASES)} vr1 vr2 vr3 vr4 vdd 0 ring3\n"
                + ("vm_ring vbp vbp_ring 0\n" if metered else "")
                + f"VT vt 0 {p.vt}\nVDD vdd 0 {c.vdd}\nVDDL vddl 0 {c.vdd}\n{bits}\n{loads}\n")

    def tran_deck(self, p: Point, short=None):
        """As is (short None) or with VSH vbp vd = short [V] (0: pseudo-resistor shorted)."""
        c = self.corner(p)
        sh = "" if short is None else f"VSH vbp vd {short:g}\n"
        return (self._head(p, False) + sh + f".ic v(p1)=0 v(n1)={0.7 * c.vdd:g}\n"
                f".control\n{CONTROL_HEAD}tran {TSTEP:g} {TSTOP:g}\nlet d1 = v(p1)-v(n1)\n"
                "linearize\nwrdata out.txt d1 v(vbp) v(vd) v(vr1) v(vr2) v(vr3) v(vr4)\n.endc\n.end\n")

    def op_deck(self, p: Point, rails=None):
        """Metered DC point: rails None = the transient's start (.ic kick, t = 0 of a 10 ps
        tran); rails (4 voltages) = the ring's rails held by ideal sources, plain op."""
        c = self.corner(p)
        out = "wrdata out.txt v(vbp) v(vd) " + " ".join(METERS.values()) + "\n"
        if rails is None:
            return (self._head(p, True) + f".ic v(p1)=0 v(n1)={0.7 * c.vdd:g}\n"
                    f".control\n{CONTROL_HEAD}tran {TSTEP:g} {TSTEP:g}\n{out}.endc\n.end\n")
        src = "\n".join(f"VRAIL{k} vr{k} 0 {v:.6f}" for k, v in enumerate(rails, 1))
        return self._head(p, True) + src + f"\n.control\n{CONTROL_HEAD}op\n{out}.endc\n.end\n"

    def res_deck(self, p: Point, v_a):
        c = self.corner(p)
        return (f"* drift3 pseudo-resistor {p}\n{c.lib_lines()}\n" + "\n".join(self.res) +
                f"\nVDD vdd 0 {c.vdd}\nVA a 0 {v_a:.6f}\nVRX b a 0\n"
                f".control\n{CONTROL_HEAD}dc VRX {-DV_R:g} {DV_R:g} {DV_R / 2:g}\n"
                "wrdata out.txt i(vrx)\n.endc\n.end\n")

    # ---- running
    def run_tran(self, items, label):
        """items: [(Point, short)]; returns {(Point, short): result}; failures recorded."""
        todo, keys = [], {}
        for p, sh in items:
            nm = p.name("asis" if sh is None else f"vsh{sh * 1e3:+g}m")
            keys[(p, sh)] = nm
            if nm not in self.tran and nm not in self.failed and nm not in [j[1] for j in todo]:
                todo.append((self.tran_deck(p, sh), nm, ("out.txt",)))
        if self.n_tran + len(todo) > MAX_TRAN:
            raise DriftError(f"transient budget: {self.n_tran} run + {len(todo)} planned > {MAX_TRAN}")
        if todo:
            dirs, errs = run_many(todo, label=label, fail_fast=False)
            self.n_tran += len(todo)
            for _, nm, _ in todo:
                if nm in errs:
                    self.failed[nm] = errs[nm][:600]
                    continue
                try:
                    self.tran[nm] = read_tran(dirs[nm] / "out.txt", nm)
                except DriftError as e:
                    self.failed[nm] = str(e)
        return {k: self.tran.get(nm) for k, nm in keys.items()}

    def run_dc(self, jobs, label, reader):
        """jobs: [(key, deck, name)]; returns {key: reader result or None}; failures recorded."""
        if not jobs:
            return {}
        uniq = {}                       # one run per name (two keys may name one point)
        for _, d, n in jobs:
            if n in uniq and uniq[n] != d:
                raise DriftError(f"two different decks named {n}")
            uniq[n] = d
        dirs, errs = run_many([(d, n, ("out.txt",)) for n, d in uniq.items()], label=label,
                              fail_fast=False)
        self.n_dc += len(uniq)
        out = {}
        for key, _, nm in jobs:
            out[key] = None
            if nm in errs:
                self.failed[nm] = errs[nm][:600]
                continue
            try:
                out[key] = reader(dirs[nm] / "out.txt", nm)
            except DriftError as e:
                self.failed[nm] = str(e)
        return out

    def f_of(self, p: Point):
        r = self.tran.get(p.name("asis"))
        return None if r is None else r["f"]

    # ---- searches
    def search(self, tasks, label, slope):
        """tasks: {key: (make_point(code) -> Point, start codes)}; per key the boundary search of
        f against TARGET.  Returns {key: {code: f}} (the runs); a failed run stops its key."""
        known = {k: {} for k in tasks}
        pending = {k: list(st) for k, (_, st) in tasks.items()}
        stopped = {}
        for _ in range(NCODES):
            items = [(tasks[k][0](c), None) for k, cs in pending.items() for c in cs]
            if not items:
                break
            self.run_tran(items, label)
            for k, cs in pending.items():
                for c in cs:
                    f = self.f_of(tasks[k][0](c))
                    if f is None:
                        stopped[k] = f"run {tasks[k][0](c).name('asis')} failed"
                    else:
                        known[k][c] = f
            nxt = {}
            for k in pending:
                if k in stopped:
                    continue
                try:
                    nx = propose(known[k], self._slope(known[k], slope))
                except DriftError as e:
                    stopped[k] = str(e)
                    continue
                if nx:
                    nxt[k] = nx
            pending = nxt
        return known, stopped

    @staticmethod
    def _slope(known, default):
        cs = sorted(known)
        if len(cs) >= 2:
            s = (known[cs[-1]] - known[cs[0]]) / (cs[-1] - cs[0])
            if s > 0:
                return s
        return default


# ----------------------------------------------------------------------------- the study
def study(corner_names, temps=TEMPS):
    t0 = time.monotonic()
    allc = C.load()
    st = Study(allc)
    res = dict(date=datetime.datetime.now().isoformat(timespec="seconds"),
               corners=list(corner_names), temps=list(temps), bias_netlist=str(BIAS),
               bias_sha256=st.sha, ring_netlist=str(RING), ring_sha256=st.ring_sha,
               target_mhz=TARGET / 1e6, vtune=VT_MID, dv_vbp=DV_VBP, per_corner={}, temp={})
    # 1a. centring codes
    slope0 = 110e6
    tasks = {}
    for cn in corner_names:
        h = HINT.get(cn, 7)
        T = allc[cn].temp_c
        tasks[cn] = ((lambda c, cn=cn, T=T: Point(cn, T, c, VT_MID)),
                     [c for c in (h - 1, h, h + 1) if 0 <= c < NCODES])
    known, stopped = st.search(tasks, "drift3 centring", slope0)
    cc = {}
    for cn in corner_names:
        pc = res["per_corner"][cn] = dict(codes_run={str(c): f / 1e6 for c, f in sorted(known[cn].items())})
        if cn in stopped:
            pc["error"] = stopped[cn]
            continue
        try:
            cc[cn] = centring_code(known[cn])
        except DriftError as e:
            pc["error"] = str(e)
            continue
        pc["code"] = cc[cn]
        pc["f_asis"] = known[cn][cc[cn]] / 1e6
        pc["asis"] = st.tran[Point(cn, allc[cn].temp_c, cc[cn], VT_MID).name("asis")]
    # 1b. shorted, +-DV, DC points
    items = []
    for cn, c in cc.items():
        p = Point(cn, allc[cn].temp_c, c, VT_MID)
        items += [(p, 0.0), (p, DV_VBP), (p, -DV_VBP)]
    st.run_tran(items, "drift3 shorted")
    tt_code = cc.get("tt")
    # 2a. temperature: the centring code of tt at three Vtune points
    tpts = []
    if tt_code is not None:
        for T in temps:
            for vt in (VT_LO, VT_MID, VT_HI):
                tpts.append((Point("tt", T, tt_code, vt), None))
        st.run_tran(tpts, "drift3 temperature")
    # DC runs for every (corner point) and (temperature point)
    dcp = {("corner", cn): Point(cn, allc[cn].temp_c, c, VT_MID) for cn, c in cc.items()}
    if tt_code is not None:
        for T in temps:
            dcp[("temp", T)] = Point("tt", T, tt_code, VT_MID)
    start = st.run_dc([(k, st.op_deck(p), p.name("opstart")) for k, p in dcp.items()],
                      "drift3 op start", read_op)
    jobs = []
    for k, p in dcp.items():
        r = st.tran.get(p.name("asis"))
        if r is not None and all(f"vr{i}" in r for i in range(1, 5)):
            jobs.append((k, st.op_deck(p, [r[f"vr{i}"] for i in range(1, 5)]), p.name("oprails")))
    rails = st.run_dc(jobs, "drift3 op rails", read_op)
    rjobs = [(k, st.res_deck(p, start[k]["vd"]), p.name("res")) for k, p in dcp.items()
             if start.get(k) is not None]
    rr = st.run_dc(rjobs, "drift3 resistor", read_res)
    # 1c. assemble per corner
    for cn, c in cc.items():
        pc = res["per_corner"][cn]
        p = Point(cn, allc[cn].temp_c, c, VT_MID)
        pc["op_start"] = start.get(("corner", cn))
        pc["op_rails"] = rails.get(("corner", cn))
        pc["r_small"] = rr.get(("corner", cn))
        sh = {s: st.tran.get(p.name(f"vsh{s * 1e3:+g}m")) for s in (0.0, DV_VBP, -DV_VBP)}
        pc["shorted"] = sh[0.0]
        try:
            if sh[0.0] is None:
                raise DriftError(f"shorted run {p.name('vsh+0m')} failed")
            pc["f_short"] = sh[0.0]["f"] / 1e6
            pc["f_effect_mhz"] = f_effect(pc["asis"]["f"], sh[0.0]["f"]) / 1e6
            if sh[DV_VBP] is None or sh[-DV_VBP] is None:
                raise DriftError("a +-dv run failed")
            pc["f_plus"], pc["f_minus"] = sh[DV_VBP]["f"] / 1e6, sh[-DV_VBP]["f"] / 1e6
            pc["dfdvbp_mhz_per_mv"] = dfdv(sh[DV_VBP]["f"], sh[-DV_VBP]["f"]) / 1e6 / 1e3
            pc["hand_mhz"] = hand_effect(pc["dfdvbp_mhz_per_mv"], pc["asis"]["offset"] * 1e3)
            if pc.get("op_rails") is not None:
                pc["hand_settled_mhz"] = hand_effect(pc["dfdvbp_mhz_per_mv"], pc["op_rails"]["offset"] * 1e3)
        except DriftError as e:
            pc["error"] = str(e)
    # 2b. temperature table and the codes reaching 2440 MHz
    if tt_code is not None:
        slope_t = st._slope({c: f for c, f in known["tt"].items()}, slope0)
        tasks = {}
        for T in temps:
            for side, vt in (("lo", VT_LO), ("hi", VT_HI)):
                tasks[(T, side)] = ((lambda c, T=T, vt=vt: Point("tt", T, c, vt)), [tt_code])
        kn, stp = st.search(tasks, "drift3 band", slope_t)
        for T in temps:
            r = res["temp"][f"{T:g}"] = dict(code=tt_code)
            for vt in (VT_LO, VT_MID, VT_HI):
                rt = st.tran.get(Point("tt", T, tt_code, vt).name("asis"))
                r[f"f_{vt:g}"] = None if rt is None else rt["f"] / 1e6
                if vt == VT_MID:
                    r["tran"] = rt
            r["op_start"] = start.get(("temp", T))
            r["op_rails"] = rails.get(("temp", T))
            r["r_small"] = rr.get(("temp", T))
            r["band_runs"] = {side: {str(c): f / 1e6 for c, f in sorted(kn[(T, side)].items())}
                              for side in ("lo", "hi")}
            errs = [stp[(T, s)] for s in ("lo", "hi") if (T, s) in stp]
            if errs:
                r["error"] = "; ".join(errs)
                continue
            try:
                r["codes_2440"] = reaching(kn[(T, "lo")], kn[(T, "hi")])
            except DriftError as e:
                r["error"] = str(e)
    res["runs"] = st.tran
    res["n_tran"] = st.n_tran
    res["n_dc"] = st.n_dc
    res["failed"] = st.failed
    res["wall_s"] = time.monotonic() - t0
    return res


# ----------------------------------------------------------------------------- output
def _f(x, fmt):
    return "n/a" if x is None else format(x, fmt)


def _s(d, key, scale, fmt):
    """d[key] * scale formatted, 'n/a' when d or the key is missing."""
    v = (d or {}).get(key)
    return "n/a" if v is None else format(v * scale, fmt)


def tables(res) -> str:
    L = [f"Offset = v(vbp) - v(vd) (positive: vbp ABOVE the diode node); currents INTO vbp [nA]; "
         f"Vtune {res['vtune']} V, target {res['target_mhz']:.0f} MHz.", ""]
    L.append("| corner | code | offset tran mV | offset op start mV | offset op rails mV | I tails nA "
             "| I MC nA | I SB nA | I CM nA | I R (vbp->vd) nA | I XMR gates nA | KCL residual nA "
             "| R small MOhm | offset/I_R MOhm |")
    L.append("|" + "---|" * 14)
    for cn, pc in res["per_corner"].items():
        if "code" not in pc:
            L.append(f"| {cn} | failed: {pc.get('error')} |" + " |" * 12)
            continue
        o = pc.get("op_rails")
        L.append(f"| {cn} | {pc['code']} | {_s(pc['asis'], 'offset', 1e3, '+.2f')} | "
                 f"{_s(pc.get('op_start'), 'offset', 1e3, '+.2f')} | {_s(o, 'offset', 1e3, '+.2f')} | "
                 + " | ".join(_s(o, k, 1e9, "+.3f") for k in
                              ("i_tails", "i_mc", "i_sb", "i_cm", "i_r", "i_rgate", "kcl_residual"))
                 + f" | {_f(pc.get('r_small') and pc['r_small'] / 1e6, '.2f')}"
                 f" | {_s(o, 'r_eff', 1e-6, '.2f')} |")
    L += ["", "The currents above are at the 'op rails' DC point (the ring's rails held at their "
          "transient mean); at the 'op start' point (the transient's starting DC point) they are:", ""]
    L.append("| corner | I tails nA | I MC nA | I SB nA | I R nA | I XMR gates nA |")
    L.append("|" + "---|" * 6)
    for cn, pc in res["per_corner"].items():
        s = pc.get("op_start")
        if "code" in pc:
            L.append(f"| {cn} | " + " | ".join(_s(s, k, 1e9, "+.3f") for k in
                                              ("i_tails", "i_mc", "i_sb", "i_r", "i_rgate")) + " |")
    L += ["", "| corner | code | f as is MHz | f shorted MHz | f effect MHz | df/dvbp MHz/mV | "
          "hand: df/dvbp x offset tran MHz | hand: df/dvbp x offset op rails MHz (settled estimate) "
          "| codes run (code: f MHz at 0.6 V) |", "|" + "---|" * 9]
    for cn, pc in res["per_corner"].items():
        runs = ", ".join(f"{c}: {f:.1f}" for c, f in pc.get("codes_run", {}).items())
        if "code" not in pc:
            L.append(f"| {cn} | - | - | - | - | - | - | - | {runs} |")
            continue
        L.append(f"| {cn} | {pc['code']} | {pc['f_asis']:.1f} | {_f(pc.get('f_short'), '.1f')} | "
                 f"{_f(pc.get('f_effect_mhz'), '+.1f')} | {_f(pc.get('dfdvbp_mhz_per_mv'), '+.2f')} | "
                 f"{_f(pc.get('hand_mhz'), '+.1f')} | {_f(pc.get('hand_settled_mhz'), '+.1f')} | {runs} |")
    if res["temp"]:
        code = next(iter(res["temp"].values()))["code"]
        L += ["", f"Temperature (tt process, typical supply, code {code}):", ""]
        L.append("| T C | R small MOhm | offset/I_R MOhm | offset tran mV | offset op rails mV | I tails nA "
                 "| I MC nA | I R nA | f 0.3 V MHz | f 0.6 V MHz | f 0.9 V MHz | codes reaching 2440 "
                 "| band runs (code: f MHz) |")
        L.append("|" + "---|" * 13)
        for T, r in res["temp"].items():
            o = r.get("op_rails")
            codes = r.get("codes_2440")
            cs = ("failed: " + r["error"]) if "error" in r else (
                ", ".join(map(str, codes)) if codes else "none")
            br = "; ".join(f"{vt} V " + ", ".join(f"{c}: {f:.0f}" for c, f in r["band_runs"][sd].items())
                           for sd, vt in (("lo", VT_LO), ("hi", VT_HI)))
            L.append(f"| {T} | {_f(r.get('r_small') and r['r_small'] / 1e6, '.2f')} | "
                     f"{_s(o, 'r_eff', 1e-6, '.2f')} | "
                     f"{_s(r.get('tran'), 'offset', 1e3, '+.2f')} | {_s(o, 'offset', 1e3, '+.2f')} | "
                     f"{_s(o, 'i_tails', 1e9, '+.3f')} | {_s(o, 'i_mc', 1e9, '+.3f')} | "
                     f"{_s(o, 'i_r', 1e9, '+.3f')} | "
                     f"{_f(r.get('f_0.3'), '.1f')} | {_f(r.get('f_0.6'), '.1f')} | "
                     f"{_f(r.get('f_0.9'), '.1f')} | {cs} | {br} |")
    return "\n".join(L) + "\n"


def sign_sentence(res) -> str:
    offs = [pc["asis"]["offset"] for pc in res["per_corner"].values() if "asis" in pc]
    effs = [pc["f_effect_mhz"] for pc in res["per_corner"].values() if "f_effect_mhz" in pc]
    if not offs:
        return "No corner gave an offset (see the failures)."
    so = ("positive (vbp above vd) at every corner run" if all(o > 0 for o in offs) else
          "negative (vbp below vd) at every corner run" if all(o < 0 for o in offs) else
          "of mixed sign across the corners run")
    se = ("" if not effs else
          " The frequency effect is " + ("negative (the offset lowers f)" if all(e < 0 for e in effs) else
                                          "positive (the offset raises f)" if all(e > 0 for e in effs) else
                                          "of mixed sign") + " at every corner with a result.")
    return f"The leakage offset v(vbp) - v(vd) is {so}.{se}"


def centring_sentence(res) -> str:
    parts = []
    for cn, pc in res["per_corner"].items():
        if "code" in pc:
            h = HINT.get(cn)
            parts.append(f"{cn} {pc['code']} ({pc['f_asis']:.1f} MHz" +
                         ("" if h is None or h == pc["code"] else f"; the search started at {h}") + ")")
        else:
            parts.append(f"{cn} not found ({pc.get('error')})")
    return ("Centring codes (f nearest 2440 MHz at Vtune 0.6 V, the bracketing codes run): "
            + ", ".join(parts) + ".")


def settle_sentence(res) -> str:
    """The largest change of f between the last two 5-ns windows of the stored runs."""
    runs = res.get("runs")
    what = "all transient runs"
    if not runs:        # a JSON written before the runs were stored: the kept subset
        what = "the as-is/shorted runs at the centring codes and the temperature runs at 0.6 V"
        runs = {}
        for cn, pc in res["per_corner"].items():
            for k in ("asis", "shorted"):
                if pc.get(k):
                    runs[f"{cn} {k}"] = pc[k]
        for T, r in res["temp"].items():
            if r.get("tran"):
                runs[f"T {T}"] = r["tran"]
    ch = {k: abs(r["f"] - r["f_prev"]) / r["f"] for k, r in runs.items() if "f_prev" in r}
    if not ch:
        return "f settling: no run to judge it from."
    k = max(ch, key=ch.get)
    return (f"f settling ({what}): the largest change between the last two 5-ns windows is "
            f"{ch[k]*100:.2f} % ({k}, {ch[k]*runs[k]['f']/1e6:.1f} MHz).")


def netlist_note(res, current_sha) -> str:
    """A warning when build/netlist/bias3.spice is no longer the netlist the runs used."""
    if current_sha is None:
        return f"Note: {res['bias_netlist']} is missing now; the tables describe the netlist of the run."
    if current_sha != res["bias_sha256"]:
        return (f"NOTE: {res['bias_netlist']} has changed since these runs read it (sha256 "
                f"{res['bias_sha256'][:12]} then, {current_sha[:12]} now): the tables describe the "
                "earlier netlist; run the study again for the current one.")
    return ""


def current_bias_sha():
    return hashlib.sha256(BIAS.read_bytes()).hexdigest() if BIAS.is_file() else None


def section(res, command, current_sha="unchecked") -> str:
    """The markdown section; current_sha: the bias netlist's sha256 now (None: file missing;
    "unchecked": no comparison)."""
    if current_sha == "unchecked":
        current_sha = res["bias_sha256"]
    fails = res.get("failed") or {}
    not_run = [n for n in C.load() if n not in res["corners"]]
    lines = [f"## {TITLE}", "",
             f"Run {res['date']}: `{command}`; corners {', '.join(res['corners'])}; temperatures "
             f"{', '.join(f'{t:g}' for t in res['temps'])} C at tt; {res['n_tran']} transient and "
             f"{res['n_dc']} DC runs, {res['wall_s']:.0f} s wall.  Netlists: {res['ring_netlist']} "
             f"(sha256 {res['ring_sha256'][:12]}), {res['bias_netlist']} (sha256 {res['bias_sha256'][:12]}).",
             "", sign_sentence(res), "", centring_sentence(res), "",
             *([netlist_note(res, current_sha), ""] if netlist_note(res, current_sha) else []),
             "Method: the core deck (extracted ring3 + xschem bias3, vd brought out as a port, divider-input "
             "loads, kick start, tran 10p 12n, f on p1-n1 over the last 5 ns).  'offset tran' = mean over the "
             "last 5 ns of the as-is transient: the starting DC point plus the charge the ring's first "
             "nanosecond couples onto vbp, which the filter's RC (far longer than the run) keeps.  "
             "'op start' = the transient's starting DC point; 'op rails' = DC point with the "
             "ring's four rails held at their transient mean (the settled chip's estimate).  Currents from "
             "zero-volt meters in series with each element's vbp terminal in a copy of the deck (the ring's "
             "vbp pin carries only the 48 tail-finger gates).  f effect = f(as is) - f(VSH vbp vd 0); "
             f"df/dvbp from VSH = +-{res['dv_vbp']*1e3:g} mV; R small = pseudo-resistor alone (XMR1, XMR2 "
             "lines of the netlist), DC sweep +-2 mV at v(vd) of the start point.  Codes reaching 2440 MHz: "
             "f(code, 0.3 V) <= 2440 <= f(code, 0.9 V); the boundary codes are run, the codes between them "
             "follow from f rising with code.", "",
             tables(res), settle_sentence(res), "",
             "Not run: " + ", ".join(
                 ([f"the corners {', '.join(not_run)}"] if not_run else []) +
                 ["Monte Carlo of the gate leakage and of the pseudo-resistor (mismatch and process spread "
                  "beyond the three corners)",
                  "temperature at the ss/ff process or at other supplies",
                  "the bias's own layout parasitics (the bias is the schematic netlist)",
                  "the settling of vbp to the oscillating ring's leakage (microseconds and longer; the "
                  "'op rails' point stands in for it)",
                  "every code between the band boundaries (inferred)"]) + ".", ""]
    if fails:
        lines.append("Failed runs: " + "; ".join(f"{k}: {v.splitlines()[0][:200]}" for k, v in fails.items()))
        lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--report", action="store_true",
                    help=f"no runs: write the section and tables again from {OUT_JSON.name}")
    a = ap.parse_args(argv)
    if a.report:
        if not OUT_JSON.is_file():
            print(f"ERROR drift3: {OUT_JSON} missing: run `python -m ringvco.drift3` first", file=sys.stderr)
            return 1
        res = json.loads(OUT_JSON.read_text())
        md = section(res, res["command"], current_bias_sha())
        OUT_MD.write_text(md)
        print(md)
        print(f"wrote {OUT_MD} from {OUT_JSON} (run {res['date']})")
        return 1 if res["failed"] or any("error" in pc for pc in res["per_corner"].values()) else 0
    command = "python -m ringvco.drift3" + ("" if argv is None and len(sys.argv) <= 1 else
                                            " " + " ".join(sys.argv[1:] if argv is None else argv))
    try:
        names = C.names(a.corners)
        res = study(names)
    except (DriftError, SimError, ValueError) as e:
        print(f"ERROR drift3: {e}", file=sys.stderr)
        return 1
    res["command"] = command
    OUT_JSON.write_text(json.dumps(res, indent=1, default=float))
    md = section(res, command, current_bias_sha())
    OUT_MD.write_text(md)
    print(md)
    print(f"wrote {OUT_JSON} and {OUT_MD}")
    return 1 if res["failed"] or any("error" in pc for pc in res["per_corner"].values()) else 0


if __name__ == "__main__":
    sys.exit(main())
