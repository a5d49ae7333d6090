"""Mixed bench: the trim register (gate level, kit cells at transistor level) drives the core.

    python -m ringvco.mixbench [--corners tt|ci|tt,ss] [--form full|short] [--netlist syn|routed]
                               [--ref run|json] [--control] [--plot] [--reuse] [--out FILE]
    python -m ringvco.mixbench --check-load [--corners tt]   # the register alone, kit cells in ngspice

--control adds the same timeline with the register replaced by ideal sources on its outputs;
--reuse measures the last runs again without simulating.  In Python, run() = prepare() (the
decks) + ngspice + measure() (the measurements and verdicts of given run directories).

Device under test, all transistor level, one ngspice transient per corner:
  * the trim register: its gate-level netlist (build/treg/trimreg_syn.v from `make synth`, or the
    routed 6_final.v when built and newer than the RTL) converted by ringvco.glspice into a
    subcircuit of the kit's sg13g2_stdcell SPICE cells, which the deck `.include`s from
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice (by reference, not copied);
  * vco_core (the xschem netlist, build/netlist/vco_core.spice) with the register's trim[3:0] on
    its b3..b0, no inversion (docs/trim_register.md);
  * the analog test mux (ringvco.amux) with the register's mux_sel[1:0] on its select s1 s0, inputs
    Vtune / vbp / vr as in docs/amux.md, its output into a 10 Gohm meter (no pad model here: the
    pad is in `make mux-sim`);
  * the phases carry the core benches' representative inverter load.
Bench only (ideal sources): the core supply VDD, the register's own supply VDDD (same voltage, a
separate source so the digital current stays apart), the mux supply, Vtune, and the register's
rst_n / sen / sclk / sdi as PWL waveforms (100 ps edges).

Sequence (FORMS): rst_n low through the DC operating point (reset frame 0xC7: trim code 7), the
ring kicked as in the core benches, rst_n released (t_rst); then each frame: sen rises, 8 sclk
pulses with sdi MSB first (sdi changes on the falling sclk), sen falls with sclk low (the load
strobe), the bias settles for t_settle.
  full  (make mix-sim): reset code measured at 25 ns, then code 3 with mux 01 (Vtune) and code 12
        with mux 10 (vbp), sclk 250 MHz, 40 ns settling each, 5 ps step (the core benches' step);
  short (CI, tests/test_mixbench.py): code 8 with the mux off (7 -> 8 flips all four trim bits),
        shifted at sclk 1 GHz while the ring starts, 18 ns settling, 10 ps step; reference: the
        tuning bench at 10 ps (ref=run) or build/bench_detail.json (5 ps; the test's choice).
sclk is 25x (full) and 100x (short) the 10 MHz of the constraint, to keep the runs short: the
register's paths are flop -> one gate -> flop, sdi has half a period of set-up and sen t_lead
either side of the clock burst.  The bench shows the timing holds: the code read back from the
register's trim outputs after every strobe must be the code shifted in (a named FAIL otherwise).
Timing at 10 MHz is OpenROAD's STA (docs/trim_register.md), not this bench.

Measured per corner (ringvco.measure on v(p1)-v(n1), the core benches' measure):
  * f after the reset and after each strobe, in the last T_MEAS of the segment; settled when the
    two halves of that window agree within SETTLE (as the tuning bench's check);
  * the register outputs' code (v(trim_k) > VDD/2) and mux select in that window: must be the
    frame's; the mux output must be the selected node within 1 % (0 V when off);
  * while sen = 1: the frequency in consecutive GLITCH_WIN windows must stay within GLITCH_TOL of
    the frequency before the frame, and every trim line within TRIM_TOL*VDD of its rail;
  * the reference: the core's own tuning-curve bench (benches.deck_tune: ideal b0..b3 sources)
    for the same code at the same Vtune (a point of the short form: 0.3/0.6/0.9 V) and corner,
    run here (`ref="run"`) or read from build/bench_detail.json (`ref="json"`, written by
    `make sim` from the same netlist and bench).
Every failure (no oscillation, unsettled frequency, wrong code, glitch, difference beyond F_TOL)
is a named FAIL; nothing is returned silently.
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
from . import glspice
from .benches import FORMS as TUNE_FORMS
from .benches import KICK, _common, deck_tune, measure_tune
from .measure import MeasureError, crossings, frequency
from .ngspice import CONTROL_HEAD, SimError, read_wrdata, run_many
from .paths import BUILD, DOCS, RESULTS, ROOT

OUT = BUILD / "mix"
T_EDGE = 0.1e-9
T_MEAS = 5e-9           # frequency window at the end of a segment (as the tuning bench)
VT = 0.6                # Vtune, a point of the short-form tuning curves
RESET_FRAME = 0xC7
SETTLE = 0.003          # halves of the measuring window agree (tuning bench's SETTLE_TUNE)
F_TOL = 0.01            # |f_mix / f_tuning-curve - 1| (docs/trim_register.md, "Mixed bench")
GLITCH_WIN = 2e-9       # frequency windows while sen = 1
GLITCH_TOL = 0.002      # their deviation from the frequency before the frame
TRIM_TOL = 0.05         # a trim line may move this share of VDD from its rail while sen = 1
R_METER = 10e9

# frame = buf_en div4_en mux_sel[1:0] trim[3:0]
#   sclk     serial clock in the bench (the constraint is 10 MHz; see the module docstring)
#   t_reset  reset code held until this time (full: ring start and bias settling, as the tuning
#            bench's 25 ns; short: the frame is shifted while the ring starts, reset not measured)
#   t_lead   sen rise -> first sclk rise, and last sclk fall -> sen fall (the load strobe)
#   t_settle strobe -> end of the measuring window (measured settling: docs/trim_register.md)
#   dt       time step; the reference tuning bench runs at the same step
FORMS = {
    # code 3 with mux 01 (Vtune), then code 12 with mux 10 (vbp); the core benches' 5 ps step
    "full": dict(frames=[0xD3, 0xEC], sclk=250e6, t_rst=1e-9, t_reset=25e-9, t_lead=2e-9,
                 t_settle=40e-9, dt=5e-12, glitch=True, measure_reset=True),
    # CI: one frame, code 8 (all four trim bits flip from the reset code 7, the smallest
    # frequency step that does: the bias settles soonest), mux off, shifted while the ring
    # starts; 10 ps step
    "short": dict(frames=[0xC8], sclk=1e9, t_rst=0.5e-9, t_reset=1e-9, t_lead=0.5e-9,
                  t_settle=18e-9, dt=10e-12, glitch=False, measure_reset=False),
}


class MixBenchError(RuntimeError):
    pass


def code_of(frame: int) -> int:
    return frame & 0xF


# ------------------------------------------------------------------ netlists
def reg_netlist(which: str = "syn") -> Path:
    """The register's gate-level netlist, named explicitly (never chosen by file times): syn
    (build/treg/trimreg_syn.v, synthesised afresh from the RTL, 0.3 s) or routed (ORFS
    6_final.v: `make reg-pnr` first; missing is an error)."""
    from . import trimreg as T
    if which == "routed":
        routed = T.ORFS_RES / "6_final.v"
        if not routed.is_file():
            raise MixBenchError(f"{routed} missing: run `make reg-pnr`")
        return routed
    if which != "syn":
        raise MixBenchError(f"register netlist {which!r}: syn or routed")
    return T.synthesize()


def reg_spice(vnet: Path, out: Path = OUT / "trimreg_gl.spice") -> tuple[Path, list[str], dict]:
    return glspice.to_spice(vnet, out, top="trimreg", name="trimreg_gl")


REG_PORTS = {"rst_n", "sclk", "sen", "sdi", "sdo", "trim_3", "trim_2", "trim_1", "trim_0",
             "mux_sel_1", "mux_sel_0", "div4_en", "buf_en"}


def xreg(reg: Path, supply: str = "vddd") -> str:
    """The register's instance line, connected by port NAME (the synthesised and the routed
    netlists list their ports in different orders): bench nets carry the port names."""
    m = re.search(r"^\.subckt\s+trimreg_gl\s+(.*)$", Path(reg).read_text(), re.M)
    if not m:
        raise MixBenchError(f"{reg}: no .subckt trimreg_gl")
    ports = m.group(1).split()
    if set(ports[:-2]) != REG_PORTS or ports[-2:] != ["vdd", "vss"]:
        raise MixBenchError(f"{reg}: unexpected ports {ports}")
    return "XREG " + " ".join(ports[:-2]) + f" {supply} 0 trimreg_gl"


# ------------------------------------------------------------------ stimulus
def schedule(form: str) -> dict:
    """Times of every segment: reset window, frames (sen rise, sclk rises, strobe), windows."""
    F = FORMS[form]
    ts = 1 / F["sclk"]
    seg = [dict(code=code_of(RESET_FRAME), frame=RESET_FRAME, t_end=F["t_reset"], sen=None,
                measure=F["measure_reset"])]
    t = F["t_reset"]
    for fr in F["frames"]:
        rises = [t + F["t_lead"] + k * ts for k in range(8)]
        t_fall = rises[-1] + ts / 2 + F["t_lead"]
        seg.append(dict(code=code_of(fr), frame=fr, sen=(t, t_fall), rises=rises,
                        t_end=t_fall + F["t_settle"], measure=True))
        t = t_fall + F["t_settle"]
    return dict(segments=seg, t_stop=t, ts=ts)


def _pwl(events: list[tuple[float, float]], v0: float) -> str:
    """PWL from (time, new level) events with T_EDGE ramps, starting at v0."""
    pts, v = [(0.0, v0)], v0
    for t, lvl in events:
        if lvl == v:
            continue
        pts += [(t, v), (t + T_EDGE, lvl)]
        v = lvl
    return "pwl(" + " ".join(f"{a:.5g} {b:g}" for a, b in pts) + ")"


def stimulus(form: str, vdd: float) -> str:
    sch = schedule(form)
    ts = sch["ts"]
    sen, sclk, sdi = [], [], []
    for s in sch["segments"][1:]:
        sen += [(s["sen"][0], vdd), (s["sen"][1], 0.0)]
        for k, r in enumerate(s["rises"]):
            bit = (s["frame"] >> (7 - k)) & 1
            sdi.append((r - ts / 2, vdd * bit))        # set up on the falling sclk before
            sclk += [(r, vdd), (r + ts / 2, 0.0)]
    return (f"VRST rst_n 0 {_pwl([(FORMS[form]['t_rst'], vdd)], 0.0)}\nVSEN sen 0 {_pwl(sen, 0.0)}\n"
            f"VSCLK sclk 0 {_pwl(sclk, 0.0)}\nVSDI sdi 0 {_pwl(sdi, 0.0)}\n")


# ------------------------------------------------------------------ decks
def ideal_drive(form: str, vdd: float, delay: float = 0.15e-9) -> str:
    """The register replaced by ideal sources on its outputs, switching `delay` after each
    strobe (about the flip-flop's clock-to-output delay): the control run that separates what
    the register's drive does from what the bench's timeline does."""
    sch = schedule(form)
    out = []
    for name, bits in [(f"trim_{k}", (k,)) for k in range(4)] + [(f"mux_sel_{k}", (4 + k,)) for k in range(2)]:
        ev, b = [], bits[0]
        for s in sch["segments"][1:]:
            ev.append((s["sen"][1] + delay, vdd * ((s["frame"] >> b) & 1)))
        out.append(f"VI{name} {name} 0 {_pwl(ev, vdd * ((RESET_FRAME >> b) & 1))}")
    return "\n".join(out)


def deck_mix(c: C.Corner, core: Path, reg: Path, mux: Path, form: str,
             drive: str = "register") -> str:
    """The mixed bench: the register's trim[k] on the core's b<k> through 0 V sources VW<k>.
    drive="ideal": the control run, the register replaced by ideal sources on its output nets
    (ideal_drive)."""
    # the core's b0..b3 come from the register, not from the core benches' ideal sources
    core, reg, mux = (Path(p).resolve() for p in (core, reg, mux))
    s = _common(c, core, 0, f"VDD vdd 0 {c.vdd}", f"VT vtune 0 {VT}")
    lines = [l for l in s.splitlines() if not l.startswith("VB")]
    lines[0] = (f"* mixed bench, corner {c.name}: trim register (kit stdcells) -> vco_core trim, "
                f"amux select; frames {' '.join(f'0x{f:02X}' for f in FORMS[form]['frames'])}")
    if sum(l.startswith("VB") for l in s.splitlines()) != 4:
        raise MixBenchError("core bench template changed: expected four VB<b> bit sources")
    lines += [f"* the register's trim outputs on the core's trim switch gates",
              "".join(f"VW{k} b{k} trim_{k} 0\n" for k in range(4)).rstrip()]
    lines += [f".include {glspice.kit_spice()}", f".include {reg}", f".include {mux}",
              f"VDDD vddd 0 {c.vdd}", f"VDDM vddm 0 {c.vdd}",
              stimulus(form, c.vdd).rstrip(),
              (xreg(reg) if drive == "register" else
               "* CONTROL RUN: register replaced by ideal sources on its outputs\n"
               + ideal_drive(form, c.vdd)),
              "XMUX mux_sel_0 mux_sel_1 vtune vbp vr aout vddm 0 amux",
              f"RMETER aout 0 {R_METER:g}",
              KICK.format(v=0.7 * c.vdd).rstrip()]
    t_stop = schedule(form)["t_stop"]
    probes = "v(sen) v(sclk) v(sdi) v(rst_n) " + " ".join(f"v(trim_{k})" for k in range(4)) + \
             " v(mux_sel_0) v(mux_sel_1) v(aout) v(vbp) i(vdd)" + (" i(vddd)" if drive == "register" else "")
    return "\n".join(lines) + (f"\n.control\n{CONTROL_HEAD}tran {FORMS[form]['dt']:g} {t_stop:.5g}\n"
                               f"let d1 = v(p1)-v(n1)\nlinearize\nwrdata mix.txt d1 {probes}\n"
                               f".endc\n.end\n")


def deck_load_check(c: C.Corner, reg: Path) -> str:
    """The register alone at transistor level (kit cells, PSP models): reset, one frame, read the
    outputs. Shows the kit's cell netlist loads and works in ngspice before the long run."""
    reg = Path(reg).resolve()
    s = (f"* kit stdcell netlist load check, corner {c.name}\n{c.lib_lines()}"
         f".include {glspice.kit_spice()}\n.include {reg}\nVDDD vddd 0 {c.vdd}\n"
         + stimulus("short", c.vdd)
         + xreg(reg) + "\n")
    t_stop = schedule("short")["t_stop"]
    return s + (f".control\n{CONTROL_HEAD}tran 10p {t_stop:.5g}\nlinearize\n"
                f"wrdata reg.txt v(sen) " + " ".join(f"v(trim_{k})" for k in range(4))
                + " v(mux_sel_0) v(mux_sel_1) v(div4_en) v(buf_en) v(sdo) i(vddd)\n.endc\n.end\n")


# ------------------------------------------------------------------ measurements
def _mean(t, v, a, b):
    m = (t >= a) & (t <= b)
    if not m.any():
        raise MixBenchError(f"no samples in {a*1e9:.2f}-{b*1e9:.2f} ns (run ends at {t[-1]*1e9:.2f} ns)")
    x = float(np.mean(v[m]))
    if not np.isfinite(x):
        raise MixBenchError(f"non-finite mean ({x}) in {a*1e9:.2f}-{b*1e9:.2f} ns")
    return x


def read_code(w: dict, t0: float, t1: float, vdd: float) -> int:
    code = 0
    for k in range(4):
        v = _mean(w["time"], w[f"v(trim_{k})"], t0, t1)
        if 0.2 * vdd < v < 0.8 * vdd:
            raise MixBenchError(f"trim[{k}] at {v:.3f} V in {t0*1e9:.1f}-{t1*1e9:.1f} ns: "
                                f"not a logic level (VDD {vdd} V)")
        code |= (v > vdd / 2) << k
    return code


def measure_mix(w: dict, form: str, vdd: float) -> list[dict]:
    """Per measured segment: f, settling, code and mux select read back, mux output; per frame
    (full form): the sen = 1 glitch check against the segment before."""
    t, x = w["time"], w["d1"]
    F = FORMS[form]
    t_stop = schedule(form)["t_stop"]
    if t[-1] < t_stop * (1 - 1e-6):
        raise MixBenchError(f"the run ends at {t[-1]*1e9:.2f} ns, before the timeline's "
                            f"{t_stop*1e9:.2f} ns: a truncated run is not measured")
    out = []
    for s in schedule(form)["segments"]:
        if not s["measure"]:
            continue
        a, b = s["t_end"] - T_MEAS, s["t_end"]
        r = dict(code=s["code"], frame=s["frame"], window=(a, b), sen=s["sen"])
        try:
            r["f"] = frequency(t, x, a, b)
            mid = (a + b) / 2
            r["settle"] = abs(frequency(t, x, mid, b, 1) / frequency(t, x, a, mid, 1) - 1)
        except MeasureError as e:
            raise MixBenchError(f"code {s['code']} window {a*1e9:.1f}-{b*1e9:.1f} ns: {e}") from e
        r["code_read"] = read_code(w, a, b, vdd)
        mux = [_mean(t, w[f"v(mux_sel_{k})"], a, b) > vdd / 2 for k in range(2)]
        r["mux_read"] = int(mux[0]) | (int(mux[1]) << 1)
        r["aout"] = _mean(t, w["v(aout)"], a, b)
        r["vbp"] = _mean(t, w["v(vbp)"], a, b)
        if F["glitch"] and s["sen"] is not None and out:
            t0, t1 = s["sen"]
            edges = np.arange(t0, t1 - GLITCH_WIN / 2, GLITCH_WIN)
            try:
                fw = np.array([frequency(t, x, e, min(e + GLITCH_WIN, t1), 2) for e in edges])
            except MeasureError as e:
                raise MixBenchError(f"while frame 0x{s['frame']:02X} was shifted: {e}") from e
            r["glitch_f"] = float(np.max(np.abs(fw / out[-1]["f"] - 1)))
            m = (t >= t0) & (t <= t1 + T_EDGE)
            dv, at = 0.0, 0.0
            for k in range(4):
                lvl = vdd if (out[-1]["code_read"] >> k) & 1 else 0.0
                dev = np.abs(w[f"v(trim_{k})"][m] - lvl)
                if dev.max() > dv:
                    dv, at = float(dev.max()), float(t[m][np.argmax(dev)])
            r["glitch_v"], r["glitch_v_at"] = dv, at
        out.append(r)
    return out


def cycle_freq(w: dict) -> tuple[np.ndarray, np.ndarray]:
    """Per-cycle frequency (1/period of v(p1)-v(n1) rising zero crossings) at mid-period."""
    c = crossings(w["time"], w["d1"])
    return (c[1:] + c[:-1]) / 2, 1 / np.diff(c)


# ------------------------------------------------------------------ reference: tuning curves
def vt_index(n_points: int) -> int:
    for F in TUNE_FORMS.values():
        if len(F["vt"]) == n_points and VT in F["vt"]:
            return F["vt"].index(VT)
    raise MixBenchError(f"no tuning form with {n_points} points containing Vtune {VT} V")


def reference_json(corner: str, codes, detail: Path = BUILD / "bench_detail.json") -> dict:
    if not detail.is_file():
        raise MixBenchError(f"{detail} missing: run `make sim`")
    det = json.loads(detail.read_text())
    if corner not in det:
        raise MixBenchError(f"{detail} has no corner {corner}")
    f = det[corner]["f"]
    missing = [k for k in codes if f[k] is None]
    if missing:
        raise MixBenchError(f"{detail}: codes {missing} were not tuned at {corner} (form "
                            f"{det[corner].get('form')}: run `make sim` at LEVEL=check)")
    i = vt_index(len(f[codes[0]]))
    return {k: float(f[k][i]) for k in codes}


def ref_jobs(c: C.Corner, core: Path, codes, tag: str, form: str):
    """The core's tuning-curve bench (benches.deck_tune, short form: Vtune 0.3/0.6/0.9 V, ideal
    b0..b3) for `codes`, at the mixed bench's time step."""
    jobs = []
    for k in codes:
        d = deck_tune(c, core, k, "short")
        step = f"tran {TUNE_FORMS['short']['dt']}"
        if d.count(step) != 1:
            raise MixBenchError("tuning bench template changed: its tran line not found")
        jobs.append((d.replace(step, f"tran {FORMS[form]['dt']}"), f"{tag}_ref_{c.name}_{k}", ("tune.txt",)))
    return jobs


def reference_run(dirs: dict, corner: str, codes, tag: str) -> dict:
    i = TUNE_FORMS["short"]["vt"].index(VT)
    out = {}
    for k in codes:
        try:
            f, _, _ = measure_tune(dirs[f"{tag}_ref_{corner}_{k}"], "short")
        except MeasureError as e:
            raise MixBenchError(f"tuning bench, code {k}: {e}") from e
        out[k] = float(f[i])
    return out


# ------------------------------------------------------------------ run
def verdicts(res: dict) -> list[str]:
    """Named failures of one corner's result (empty: pass)."""
    bad = []
    for s in res["segments"]:
        tag = f"code {s['code']}"
        nan = [k for k in ("f", "f_ref", "df", "settle", "aout", "vbp", "glitch_f", "glitch_v")
               if k in s and not np.isfinite(s[k])]
        if nan:
            # a NaN compares False against every limit below: name it instead of passing it
            bad.append(f"{tag}: not a number: {', '.join(f'{k}={s[k]}' for k in nan)}")
        if s["code_read"] != s["code"]:
            bad.append(f"{tag}: register outputs read code {s['code_read']}, shifted in {s['code']}")
        if s["mux_read"] != (s["frame"] >> 4) & 3:
            bad.append(f"{tag}: mux_sel read {s['mux_read']}, shifted in {(s['frame'] >> 4) & 3}")
        if s["settle"] > SETTLE:
            bad.append(f"{tag}: frequency not settled ({s['settle']*100:.2f} % between window halves)")
        if abs(s["df"]) > F_TOL:
            bad.append(f"{tag}: f {s['f']/1e6:.1f} MHz vs tuning curve {s['f_ref']/1e6:.1f} MHz "
                       f"({s['df']*100:+.2f} %, limit {F_TOL*100:g} %)")
        if "glitch_f" in s and s["glitch_f"] > GLITCH_TOL:
            bad.append(f"{tag}: frequency moved {s['glitch_f']*100:.2f} % while the frame was "
                       f"shifted (limit {GLITCH_TOL*100:g} %)")
        if "glitch_v" in s and s["glitch_v"] > TRIM_TOL * res["vdd"]:
            bad.append(f"{tag}: a trim line moved {s['glitch_v']*1e3:.0f} mV while the frame was "
                       f"shifted (limit {TRIM_TOL*res['vdd']*1e3:.0f} mV)")
        sel = (s["frame"] >> 4) & 3
        want = {0: 0.0, 1: VT, 2: s["vbp"]}.get(sel)
        if want is None:
            # select 3 (vr) is not probed by deck_mix: an unchecked output is not a pass
            bad.append(f"{tag}: mux select {sel}: the bench has no reference for its output")
        elif abs(s["aout"] - want) > 0.01 * max(want, 0.1):
            bad.append(f"{tag}: mux output {s['aout']:.4f} V, selected node {want:.4f} V")
    return bad


VARIANTS = {"register": dict(suffix="", drive="register"),
            "control": dict(suffix="_control", drive="ideal")}


def prepare(corners: list[str], form: str = "full", which: str = "syn", ref: str = "run",
            tag: str = "mix", control: bool = False) -> tuple[list, dict]:
    """The decks of one mixed run per corner (plus, with `ref="run"`, the tuning bench for its
    codes; with `control`, the same timeline with the register replaced by ideal sources):
    (jobs for ngspice.run_many, plan for measure).  plan["runs"][corner][variant] names each
    mixed run."""
    from .amux import build_netlist as mux_netlist
    from .cells import build_netlist as core_netlist
    cs = C.load()
    core = BUILD / "netlist" / "vco_core.spice"
    if not core.is_file():
        core = core_netlist()
    mux = BUILD / "netlist" / "amux.spice"
    if not mux.is_file():
        mux = mux_netlist()
    vnet = reg_netlist(which)
    reg, ports, count = reg_spice(vnet, OUT / f"{tag}_trimreg_gl.spice")
    codes = sorted({s["code"] for s in schedule(form)["segments"] if s["measure"]})
    variants = ["register"] + (["control"] if control else [])
    runs = {c: {k: f"{tag}{VARIANTS[k]['suffix']}_{c}" for k in variants} for c in corners}
    jobs = [(deck_mix(cs[c], core, reg, mux, form, drive=VARIANTS[k]["drive"]), runs[c][k], ("mix.txt",))
            for c in corners for k in variants]
    if ref == "run":
        for c in corners:
            jobs += ref_jobs(cs[c], core, codes, tag, form)
    plan = dict(corners=list(corners), form=form, ref=ref, tag=tag, codes=codes, runs=runs,
                netlist=str(vnet.relative_to(ROOT)), cells=count)
    return jobs, plan


def references(plan: dict, dirs: dict) -> dict:
    """Per corner, the tuning-curve frequency of each measured code (code -> Hz)."""
    out = {}
    for c in plan["corners"]:
        if plan["ref"] == "run":
            out[c] = reference_run(dirs, c, plan["codes"], plan["tag"])
        else:
            out[c] = reference_json(c, plan["codes"])       # at the core benches' 5 ps step
    return out


def measure_run(plan: dict, corner: str, d: Path, f_ref: dict, variant: str = "register") -> dict:
    """One mixed run directory `d` (its mix.txt) measured against the tuning-curve frequencies
    `f_ref`: segments, run facts and verdicts (r["fail"], empty: pass)."""
    c = C.load()[corner]
    form = plan["form"]
    segs = measure_mix(read_wrdata(Path(d) / "mix.txt"), form, c.vdd)
    for s in segs:
        s["f_ref"] = f_ref[s["code"]]
        s["df"] = s["f"] / s["f_ref"] - 1
    r = dict(segments=segs, vdd=c.vdd, temp=c.temp_c, mos=c.mos,
             wall=float((Path(d) / "walltime").read_text()), ref=plan["ref"], form=form,
             netlist=plan["netlist"], cells=plan["cells"], dir=str(d), variant=variant)
    r["fail"] = verdicts(r)
    return r


def measure(plan: dict, dirs: dict) -> dict:
    """Every mixed run of `plan` from its run directory (`dirs`: run name -> directory):
    res[corner] the register run, res[corner]["control"] the control run when planned."""
    f_ref = references(plan, dirs)
    res = {}
    for c in plan["corners"]:
        for k, name in plan["runs"][c].items():
            r = measure_run(plan, c, dirs[name], f_ref[c], k)
            if k == "register":
                res[c] = r
            else:
                res[c][k] = r
    return res


def run(corners: list[str], form: str = "full", which: str = "syn", ref: str = "run",
        tag: str = "mix", reuse: bool = False, control: bool = False) -> dict:
    """prepare, the ngspice runs (ngspice.run_many), measure.
    reuse: measure the existing runs under build/sim/ (no simulation)."""
    jobs, plan = prepare(corners, form, which, ref, tag, control)
    t0 = time.monotonic()
    if reuse:
        from .ngspice import SIM_DIR
        dirs = {name: SIM_DIR / name for _, name, _ in jobs}
    else:
        dirs = run_many(jobs, label=tag)
    res = measure(plan, dirs)
    res["_wall"] = time.monotonic() - t0
    return res


def _report_one(c: str, r: dict) -> list[str]:
    what = {"register": "register",
            "control": "CONTROL: register replaced by ideal sources"}.get(r["variant"], r["variant"])
    lines = [f"{c} ({r['mos']}, {r['temp']:g} C, VDD {r['vdd']:g} V, Vtune {VT} V, {r['form']} form, "
             f"step {FORMS[r['form']]['dt']*1e12:g} ps; {what}; register {r['netlist']}, "
             f"{sum(r['cells'].values())} cells; ngspice {r['wall']:.0f} s; reference: tuning bench "
             f"{'run at the same step' if r['ref'] == 'run' else 'build/bench_detail.json, 5 ps'})"]
    for s in r["segments"]:
        l = (f"   code {s['code']:2d} (frame 0x{s['frame']:02X}, read {s['code_read']:2d}, mux "
             f"{s['mux_read']}): f {s['f']/1e6:8.2f} MHz, tuning curve {s['f_ref']/1e6:8.2f} MHz, "
             f"diff {(s['f']-s['f_ref'])/1e6:+6.2f} MHz ({s['df']*100:+.3f} %), settle "
             f"{s['settle']*100:.3f} %, aout {s['aout']:.4f} V")
        if "glitch_f" in s:
            l += (f"; sen=1: f within {s['glitch_f']*100:.3f} %, trim lines within "
                  f"{s['glitch_v']*1e3:.1f} mV (worst at {s['glitch_v_at']*1e9:.2f} ns)")
        lines.append(l)
    lines.append("   " + ("PASS" if not r["fail"] else "FAIL: " + "; ".join(r["fail"])))
    return lines


def report(res: dict) -> str:
    lines = []
    for c, r in res.items():
        if c.startswith("_"):
            continue
        lines += _report_one(c, r)
        if "control" in r:
            lines += _report_one(c, r["control"])
    return "\n".join(lines)


def plot(res: dict, form: str, out: Path = DOCS / "mixbench.png") -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cs = [c for c in res if not c.startswith("_")]
    fig, axs = plt.subplots(len(cs), 1, figsize=(10, 3.9 * len(cs)), squeeze=False)
    for ax, c in zip(axs[:, 0], cs):
        r = res[c]
        w = read_wrdata(Path(r["dir"]) / "mix.txt")
        tm, fc = cycle_freq(w)
        ax.plot(tm * 1e9, fc / 1e9, lw=0.7, color="C0", label="ring, per cycle (p1-n1)")
        for s in r["segments"]:
            a, b = s["window"]
            ax.plot([a * 1e9, b * 1e9], [s["f"] / 1e9] * 2, color="C3", lw=3)
            t0 = s["sen"][1] if s["sen"] else 0.0
            ax.hlines(s["f_ref"] / 1e9, t0 * 1e9, b * 1e9, colors="k", linestyles="--", lw=0.8)
            ax.annotate(f"code {s['code']}\nf {s['f']/1e6:.0f} MHz\ncurve {s['f_ref']/1e6:.0f} MHz",
                        (a * 1e9, s["f"] / 1e9), textcoords="offset points", xytext=(-70, 8), fontsize=7)
            if s["sen"]:
                ax.axvspan(s["sen"][0] * 1e9, s["sen"][1] * 1e9, color="C1", alpha=0.15)
                ax.axvline(s["sen"][1] * 1e9, color="C1", lw=1.2)
        ax.plot([], [], color="C3", lw=3, label="measuring windows")
        ax.plot([], [], "k--", lw=0.8, label="tuning-curve bench, same code and Vtune")
        from matplotlib.patches import Patch
        h, l = ax.get_legend_handles_labels()
        h.append(Patch(color="C1", alpha=0.3))
        l.append("sen = 1 (frame shifted); orange line: load strobe")
        ax.set_ylabel("f [GHz]")
        ax.set_title(f"{c}: {r['mos']}, {r['temp']:g} C, VDD {r['vdd']:g} V, Vtune {VT} V; register "
                     f"{Path(r['netlist']).name} as kit cells; sclk {FORMS[form]['sclk']/1e6:g} MHz", fontsize=9)
        ax.grid(alpha=0.3)
        ax.set_ylim(fc[fc.size // 10:].min() / 1e9 * 0.97, fc[fc.size // 10:].max() / 1e9 * 1.03)
        ax.legend(h, l, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.15), ncol=2)
    axs[-1, 0].set_xlabel("t [ns]")
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--form", default="full", choices=list(FORMS))
    ap.add_argument("--netlist", default="syn", choices=["syn", "routed"])
    ap.add_argument("--ref", default="run", choices=["run", "json"])
    ap.add_argument("--plot", action="store_true")
    ap.add_argument("--tag", default="mix", help="run names build/sim/<tag>_<corner>")
    ap.add_argument("--reuse", action="store_true", help="measure the last runs again, no simulation")
    ap.add_argument("--control", action="store_true",
                    help="also the control run: the same timeline, register replaced by ideal sources")
    ap.add_argument("--check-load", action="store_true", help="only the register alone (kit cells)")
    ap.add_argument("--out", default=str(RESULTS / "mixbench.json"))
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        if a.check_load:
            reg, _, count = reg_spice(reg_netlist(a.netlist))
            cs = C.load()
            jobs = [(deck_load_check(cs[c], reg), f"mixreg_{c}", ("reg.txt",)) for c in C.names(a.corners)]
            dirs = run_many(jobs, label="reg")
            wrong = 0
            for c in C.names(a.corners):
                w = read_wrdata(dirs[f"mixreg_{c}"] / "reg.txt")
                seg = schedule("short")["segments"]
                for s in seg:
                    got = read_code(w, s["t_end"] - T_MEAS, s["t_end"], cs[c].vdd)
                    wrong += got != s["code"]
                    print(f"{c}: frame 0x{s['frame']:02X}: trim outputs read {got} (shifted {s['code']})"
                          f" {'ok' if got == s['code'] else 'WRONG'}")
            if wrong:
                print(f"FAIL mixbench --check-load: {wrong} frame(s) read back wrong", file=sys.stderr)
            return 1 if wrong else 0
        res = run(C.names(a.corners), a.form, a.netlist, a.ref, tag=a.tag, reuse=a.reuse, control=a.control)
    except (MixBenchError, SimError, glspice.GLSpiceError, glspice.env.SetupError) as e:
        print(f"FAIL mixbench: {e}", file=sys.stderr)
        return 1
    print(report(res))
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(json.dumps(res, indent=1, default=str))
    if a.plot:
        print(f"plot: {plot(res, a.form)}")
    print(f"mixbench ({a.form}, {','.join(c for c in res if not c.startswith('_'))}): wall {time.monotonic()-t0:.0f} s")
    ok = all(not r["fail"] for c, r in res.items() if not c.startswith("_"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
