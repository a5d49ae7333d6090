"""Analog test mux bench (ngspice): node read-back at the pad, ring frequency shift, Ron,
off-leakage and settling.

    python -m ringvco.muxbench [--corners ci|full|tt,ss] [--dut FILE] [--core FILE] [--out FILE] [--source pex]

Device under test: the xschem netlist of `amux` (ringvco.amux), driven by the REAL core
netlist `vco_core` (ringvco.cells) at its centring point (centring code and Vtune for
2440 MHz per corner, from build/bench_detail.json written by `make sim`).  Mux inputs:
in1 = vtune, in2 = vbp (trim DAC output), in3 = vr (bias: the ring rail set by the replica bias),
connected through 0 V ammeters (bench).  Bench only (not in the block):
  * the register bits s0, s1 as DC sources (0 / VDD), on the mux's own VDD source;
  * the analog pad: the kit's sg13g2_IOPadAnalog netlist (libs.ref/sg13g2_io/spice, by
    reference), the mux output on its `padres` pin (behind the secondary protection), IOVDD
    per corner; 0.1 pF estimated pad metal (the kit's bond-pad model is empty);
  * bond wire 1 nH, 0.5 pF board, and the external meter: 10 Gohm (a bench DMM in its
    high-impedance DC mode) || 100 pF (its cable: in the settling runs only; at DC it draws
    no current, and through Ron it would need microseconds of ring simulation to settle);
    the core's phases carry the same representative load as in the core benches.

Runs (one ngspice per core):
  1. off_<c>   mux off (code 00): ring at its centring point, t_run, the nodes' mean
               voltages and the mux's off-leakage per node (ammeters); frequency f_off;
  2. on<k>_<c> mux on node k: the same from the DC operating point (pad included);
               pad reading (meter node mean) vs the node's mean -> error; frequency f_k;
     cpad_<c>  small-signal capacitance of the kit pad at padres (AC, 1 MHz);
     ron_<c>   mux alone (nodes from ideal sources at the run-1 voltages): Ron per channel
               (1 uA forced out of aout), and the settling of the meter reading within 1 %
               after the select switches 00 -> k, into the pad load alone (no meter cable)
               and with the meter cable.
MUX_SEL = number of nodes whose pad reading is within 1 % of the node; MUX_FSHIFT = the
worst |f_k - f_off| (MHz).  Rows to build/results/amux.csv (id,corner,source=schematic,value).
Every failure (no oscillation, unsettled frequency, bad output) raises MuxBenchError.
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
from . import env
from .benches import KICK, _common
from .measure import MeasureError, frequency
from .ngspice import CONTROL_HEAD, SimError, read_wrdata, run_many
from .paths import BUILD, RESULTS

NODES = {"in1": "vtune", "in2": "vbp", "in3": "vr"}   # mux input -> vco_core node (docs/amux.md)
CODE = {"in1": 1, "in2": 2, "in3": 3}                  # mux_sel[1:0]
IOVDD = {"tt": 3.3, "ss": 3.0, "ff": 3.6, "sf": 3.3, "fs": 3.3}
HV_DIO = {"mos_tt": ("mos_tt", "dio_tt"), "mos_ss": ("mos_ss", "dio_ss"),
          "mos_ff": ("mos_ff", "dio_ff"), "mos_sf": ("mos_sf", "dio_tt"),
          "mos_fs": ("mos_fs", "dio_tt")}
C_PADMETAL, L_BOND, C_BOARD = 0.1e-12, 1e-9, 0.5e-12
R_METER, C_METER = 10e9, 100e-12
DT = 5e-12
# Forms (by count): short = every run at the 5 ps step (make check); ci = the off and on runs
# only (the Ron/settling runs feed report figures, no table row) at a 10 ps step: MUX_FSHIFT is
# a difference of two frequencies at the same step and MUX_SEL a DC reading, so the step's
# common error cancels (tests/test_bench_forms.py holds the CI form against the short one).
FORMS = {"short": dict(dt=5e-12, settle=True), "ci": dict(dt=10e-12, settle=False)}
T_RUN = 60e-9                 # ring start from the kick and bias settling (tau ~5-10 ns), then windows
WIN = [(44e-9, 52e-9), (52e-9, 60e-9)]   # f measured in both; must agree (settled)
F_SETTLE_TOL = 2e-4           # window-to-window frequency agreement (0.5 MHz at 2.44 GHz)
READ_TOL = 0.01               # the pad reads the node within 1 %
I_RON = 1e-6                  # current forced out of aout for Ron
T_SW = 5e-9                   # select switches at this time in the settling runs


class MuxBenchError(RuntimeError):
    pass


def centring(corner: str, detail: Path = BUILD / "bench_detail.json") -> tuple[int, float]:
    """Centring code and Vtune of `corner` from the core benches (make sim)."""
    if not detail.is_file():
        raise MuxBenchError(f"{detail} missing: run `make sim` first (core centring point)")
    d = json.loads(detail.read_text())
    if corner not in d or "centre" not in d[corner] or "vt_c" not in d[corner]:
        raise MuxBenchError(f"{detail}: no centring point for corner {corner}")
    if d[corner].get("centred") is False:
        raise MuxBenchError(f"{detail}: no trim code holds 2440 MHz at {corner} (code {d[corner]['centre']} "
                            f"at Vtune {d[corner]['vt_c']:g} V is only the nearest): MUX_FSHIFT is a row at 2.44 GHz")
    code, vt = int(d[corner]["centre"]), float(d[corner]["vt_c"])
    if not (0 <= code <= 15 and 0.2 <= vt <= 1.0):
        raise MuxBenchError(f"{detail}: implausible centring point {code}, {vt} at {corner}")
    return code, vt


def _pad(c: C.Corner) -> str:
    kit = env.kit_dir() / "libs.ref"
    hv, dio = HV_DIO[c.mos]
    return (f".lib cornerMOShv.lib {hv}\n.lib cornerDIO.lib {dio}\n"
            f".include {kit}/sg13g2_io/spice/sg13g2_io.spi\n"
            f"VIO iovdd 0 {IOVDD.get(c.name, 3.3)}\n"
            f"XPAD 0 vddm 0 iovdd pad aout sg13g2_IOPadAnalog\n"
            f"CPM pad 0 {C_PADMETAL:g}\nLBW pad pkg {L_BOND:g}\nCPKG pkg 0 {C_BOARD:g}\n")


def _meter(cable: bool = True) -> str:
    return f"RM pkg 0 {R_METER:g}\n" + (f"CM pkg 0 {C_METER:g}\n" if cable else "")


def _sel(code: int, vdd: float) -> str:
    return f"VS0 s0 0 {vdd if code & 1 else 0}\nVS1 s1 0 {vdd if code & 2 else 0}\n"


def deck_core(c: C.Corner, core: Path, dut: Path, code_trim: int, vt: float, sel: int,
              dt: float = DT) -> str:
    s = _common(c, core, code_trim, f"VDD vdd 0 {c.vdd}", f"VT vtune 0 {vt:.4f}")
    s += KICK.format(v=0.7 * c.vdd)
    s += f".include {Path(dut).resolve()}\n.option rshunt=1e14\n"
    s += f"VDDM vddm 0 {c.vdd}\n" + _sel(sel, c.vdd)
    s += "".join(f"VA{k[-1]} {n} m{k[-1]} 0\n" for k, n in NODES.items())
    # the meter's resistance only: at DC a cable capacitance draws no current, and the
    # 100 pF through Ron would need microseconds of ring simulation to settle (its settling
    # is measured in deck_ron)
    s += "XMUX s0 s1 m1 m2 m3 aout vddm 0 amux\n" + _pad(c) + _meter(cable=False)
    nodes = " ".join(f"v({n})" for n in NODES.values())
    amm = " ".join(f"i(va{k[-1]})" for k in NODES)
    return s + (f".control\n{CONTROL_HEAD}tran {dt:g} {T_RUN:.4g}\n"
                f"let d1 = v(p1)-v(n1)\nlinearize\n"
                f"wrdata core.txt d1 {nodes} v(aout) v(pkg) {amm}\n.endc\n.end\n")


def deck_cpad(c: C.Corner, vnode: dict | None = None) -> str:
    """Small-signal capacitance of the kit analog pad seen at `padres` (pad metal and board
    included on `pad`), at each node's voltage, by AC at 1 MHz (bench).  Printed CPAD<k>."""
    vnode = vnode or {k: 0.6 for k in NODES}
    s = f"* kit analog pad capacitance at padres, corner {c.name}\n{c.lib_lines()}" + _pad(c)
    s += f".option rshunt=1e14\nVDDM vddm 0 {c.vdd}\nVAC aout 0 dc 0.6 ac 1\nRM pkg 0 {R_METER:g}\n"
    ctl = [CONTROL_HEAD.strip()]
    for k in NODES:
        ctl += [f"alter VAC dc = {vnode[k]:.6f}", "ac lin 1 1meg 1meg",
                f"let cp{k[-1]} = abs(imag(i(vac))) / (2 * pi * 1e6)",
                f"echo CPAD{k[-1]} = $&cp{k[-1]}", "destroy all"]
    return s + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def _logval(d: Path, key: str) -> float:
    log = (d / "ngspice.log").read_text()
    vals = [l.split("=", 1)[1].strip() for l in log.splitlines() if l.startswith(f"{key} =")]
    if len(vals) != 1:
        raise MuxBenchError(f"{d}: {key} not found once in the ngspice log")
    try:
        v = float(vals[0])
    except ValueError as e:
        raise MuxBenchError(f"{d}: {key} unparsable: {vals[0]!r}") from e
    if not np.isfinite(v) or v <= 0:
        raise MuxBenchError(f"{d}: {key} = {v}")
    return v


def deck_ron(c: C.Corner, dut: Path, vnode: dict, cpad: dict) -> str:
    """Mux alone, nodes from ideal sources at the centring voltages (bench).  Copies of the
    mux per channel k: R<k> with select k static and I_RON forced out of its output (Ron at
    the operating point); P<k> and Q<k> switched 00 -> k at T_SW into the pad load alone (P)
    and with the meter cable (Q).  The pad load is its small-signal capacitance at `padres`
    measured from the kit pad netlist by deck_cpad (pad, pad metal and 0.5 pF board
    included; the kit pad netlist itself in a transient stalled ngspice's time step when its
    node moved slowly through kilo-ohms); the bond wire is left out (its 7 GHz resonance
    would set the time step of a 40 us run and does not matter at these time scales)."""
    vdd = c.vdd
    s = (f"* amux Ron/settling, corner {c.name}\n{c.lib_lines()}"
         f".include {Path(dut).resolve()}\n.option rshunt=1e14\nVDDM vddm 0 {vdd}\n")
    s += "".join(f"VN{k[-1]} m{k[-1]} 0 {vnode[k]:.6f}\n" for k in NODES)
    for k in NODES:
        n = int(k[-1])
        b0, b1 = (vdd if n & 1 else 0), (vdd if n & 2 else 0)
        s += (f"VR0{n} r0{n} 0 {b0}\nVR1{n} r1{n} 0 {b1}\n"
              f"XR{n} r0{n} r1{n} m1 m2 m3 ar{n} vddm 0 amux\nIR{n} ar{n} 0 {I_RON:g}\n")
        pw = lambda v: f"pwl(0 0 {T_SW:g} 0 {T_SW + 50e-12:g} {v})"
        s += f"VP0{n} p0{n} 0 {pw(b0)}\nVP1{n} p1{n} 0 {pw(b1)}\n"
        for tag in ("p", "q"):
            s += (f"X{tag.upper()}{n} p0{n} p1{n} m1 m2 m3 a{tag}{n} vddm 0 amux\n"
                  f"CPAD{tag}{n} a{tag}{n} 0 {cpad[k]:.5g}\nRBW{tag}{n} a{tag}{n} pkg{tag}{n} 1m\n"
                  f"RM{tag}{n} pkg{tag}{n} 0 {R_METER:g}\n"
                  + (f"CM{tag}{n} pkg{tag}{n} 0 {C_METER:g}\n" if tag == "q" else ""))
    ctl = [CONTROL_HEAD.strip(), "op"]
    for k in NODES:
        n = int(k[-1])
        ctl += [f"let ron{n} = (v(m{n}) - v(ar{n})) / {I_RON:g}", f"echo RON{n} = $&ron{n}"]
    ctl += [f"tran 5p {T_SW + 40e-9:g}", "wrdata settle.txt " + " ".join(f"v(pkgp{k[-1]})" for k in NODES),
            f"tran 2n {T_SW + 40e-6:g}", "wrdata settleq.txt " + " ".join(f"v(pkgq{k[-1]})" for k in NODES)]
    return s + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def _mean(t, v, a, b):
    m = (t >= a) & (t <= b)
    if m.sum() < 10:
        raise MuxBenchError(f"too few samples in {a*1e9:.1f}-{b*1e9:.1f} ns")
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def measure_core(d: Path) -> dict:
    """Node/pad means and ammeter currents in the last window; the ring frequency in both
    windows (raises if the ring does not oscillate or has not settled)."""
    w = read_wrdata(d / "core.txt")
    t, x = w["time"], w["d1"]
    try:
        f1, f2 = (frequency(t, x, a, b) for a, b in WIN)
    except MeasureError as e:
        raise MuxBenchError(f"{d.name}: ring: {e}") from e
    if abs(f2 / f1 - 1) > F_SETTLE_TOL:
        raise MuxBenchError(f"{d.name}: frequency not settled: {f1/1e6:.2f} then {f2/1e6:.2f} MHz")
    a, b = WIN[1]
    out = dict(f=f2, f_prev=f1,
               node={k: _mean(t, w[f"v({n})"], a, b) for k, n in NODES.items()},
               aout=_mean(t, w["v(aout)"], a, b), pad=_mean(t, w["v(pkg)"], a, b),
               pad_drift=float(_mean(t, w["v(pkg)"], *WIN[0]) - _mean(t, w["v(pkg)"], a, b)),
               # ammeter current flows node -> mux: positive = drawn from the node
               i_in={k: _mean(t, w[f"i(va{k[-1]})"], a, b) for k in NODES})
    return out


def _settle_time(t, v, final, t0, tol=READ_TOL):
    err = np.abs(v - final) > tol * abs(final)
    bad = np.nonzero(err & (t >= t0))[0]
    if len(bad) and bad[-1] == len(t) - 1:
        raise MuxBenchError("meter reading did not settle within the run")
    return float(t[bad[-1] + 1] - t0) if len(bad) else 0.0


def measure_ron(d: Path, vnode: dict) -> dict:
    ron = {k: _logval(d, f"RON{k[-1]}") for k in NODES}
    w, wq = read_wrdata(d / "settle.txt"), read_wrdata(d / "settleq.txt")
    st = {k: _settle_time(w["time"], w[f"v(pkgp{k[-1]})"], vnode[k], T_SW) for k in NODES}
    stc = {k: _settle_time(wq["time"], wq[f"v(pkgq{k[-1]})"], vnode[k], T_SW) for k in NODES}
    return dict(ron=ron, settle_pad=st, settle_meter=stc)


def run(corners: list[str], dut: Path, core: Path, tag: str = "mux", settle: bool = True,
        dt: float = DT, runner=None) -> dict:
    """Every run at `corners`.  settle=False skips the mux-alone runs (Ron, settling: report
    figures, no table row).  runner(jobs, label) -> {name: run folder}: ngspice.run_many by
    default; a test that measures the gate's own runs again passes one that finds them
    (ngspice.reused).
    The on runs start from the full DC operating point (pad included, no forced
    initial condition), so a pad that is not connected to its node shows it."""
    runner = runner or run_many
    cs = C.load()
    cp = {c: centring(c) for c in corners}
    res = {c: dict(code=cp[c][0], vt=cp[c][1]) for c in corners}
    off_jobs = [(deck_core(cs[c], core, dut, *cp[c], 0, dt), f"{tag}_off_{c}", ("core.txt",))
                for c in corners]
    if settle:      # the pad-capacitance runs need the off runs' node voltages first
        dirs = runner(off_jobs, label=f"{tag} off")
        for c in corners:
            res[c]["off"] = measure_core(dirs[f"{tag}_off_{c}"])
    jobs = [] if settle else off_jobs
    for c in corners:
        jobs += [(deck_core(cs[c], core, dut, *cp[c], CODE[k], dt), f"{tag}_on{k[-1]}_{c}",
                  ("core.txt",)) for k in NODES]
        if settle:
            jobs.append((deck_cpad(cs[c], res[c]["off"]["node"]), f"{tag}_cpad_{c}", ()))
    dirs = runner(jobs, label=f"{tag} on")
    for c in corners:
        r = res[c]
        if not settle:
            r["off"] = measure_core(dirs[f"{tag}_off_{c}"])
        r["on"] = {k: measure_core(dirs[f"{tag}_on{k[-1]}_{c}"]) for k in NODES}
        r["err"] = {k: (r["on"][k]["pad"] - r["on"][k]["node"][k]) / r["on"][k]["node"][k]
                    for k in NODES}
        r["mux_sel"] = sum(abs(e) <= READ_TOL for e in r["err"].values())
        r["fshift"] = {k: (r["on"][k]["f"] - r["off"]["f"]) / 1e6 for k in NODES}
        r["mux_fshift"] = max(abs(x) for x in r["fshift"].values())
        for x in [r["mux_fshift"], *r["err"].values()]:
            if not np.isfinite(x):
                raise MuxBenchError(f"{c}: non-finite measurement")
        if settle:
            r["cpad"] = {k: _logval(dirs[f"{tag}_cpad_{c}"], f"CPAD{k[-1]}") for k in NODES}
    if settle:
        jobs = [(deck_ron(cs[c], dut, res[c]["off"]["node"], res[c]["cpad"]), f"{tag}_ron_{c}",
                 ("settle.txt", "settleq.txt")) for c in corners]
        dirs = runner(jobs, label=f"{tag} ron")
        for c in corners:
            res[c].update(measure_ron(dirs[f"{tag}_ron_{c}"], res[c]["off"]["node"]))
    return res


def write_rows(res: dict, path: Path, source: str = "schematic", form: str = "short"):
    rows = []
    for c, r in res.items():
        rows.append(("MUX_SEL", c, source, str(r["mux_sel"])))
        rows.append(("MUX_FSHIFT", c, source, f"{r['mux_fshift']:.5g}"))
    R.write(path, rows, form)


def report(res: dict) -> str:
    cs = C.load()
    lines = []
    for c, r in res.items():
        k = cs[c]
        lines.append(f"{c}: {k.temp_c:g} C VDD {k.vdd:g} V, code {r['code']} Vtune {r['vt']:.4f} V; "
                     f"MUX_SEL {r['mux_sel']}/3, f_off {r['off']['f']/1e6:.3f} MHz, "
                     f"MUX_FSHIFT {r['mux_fshift']:.4f} MHz")
        for key, n in NODES.items():
            on = r["on"][key]
            l = (f"   {key}={n:6s} node {on['node'][key]:.5f} V pad {on['pad']:.5f} V "
                 f"err {r['err'][key]*100:+.4f} %  I_on {on['i_in'][key]*1e12:+.1f} pA"
                 f"  df {r['fshift'][key]:+.4f} MHz  I_off {r['off']['i_in'][key]*1e12:+.1f} pA")
            if "ron" in r:
                l += (f"  Ron {r['ron'][key]/1e3:.2f} kohm  Cpad {r['cpad'][key]*1e12:.3f} pF  settle"
                      f" {r['settle_pad'][key]*1e9:.2f} ns / with cable {r['settle_meter'][key]*1e6:.3f} us")
            lines.append(l)
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--dut", default=None)
    ap.add_argument("--core", default=None)
    ap.add_argument("--out", default=str(RESULTS / "amux.csv"))
    ap.add_argument("--source", default="schematic", help="source column of the rows (pex for an extracted netlist)")
    ap.add_argument("--form", default=None, choices=list(FORMS))
    ap.add_argument("--level", default=None, choices=("ci", "check"),
                    help="the form the mux gate runs at this level (ringvco.check)")
    a = ap.parse_args(argv)
    if a.form and a.level:
        ap.error("--form or --level, not both")
    from .check import form_for
    form = a.form or form_for("mux-sim", a.level or "check")
    F = FORMS[form]
    from .amux import build_netlist
    dut = Path(a.dut) if a.dut else build_netlist()
    if a.core:
        core = Path(a.core)
    else:
        from .cells import build_netlist as core_netlist
        core = core_netlist()
    t0 = time.monotonic()
    try:
        res = run(C.names(a.corners), dut, core,
                  tag="mux" if a.source == "schematic" else f"mux_{a.source}",
                  settle=F["settle"], dt=F["dt"])
    except (MuxBenchError, SimError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 1
    print(report(res))
    write_rows(res, Path(a.out), a.source, form)
    detail = "amux_detail.json" if a.source == "schematic" else f"amux_{a.source}_detail.json"
    (BUILD / detail).write_text(json.dumps(res, indent=1))
    print(f"wrote {a.out} ({time.monotonic()-t0:.1f} s)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
