"""50-ohm output buffer bench (ngspice): swing at the external 50-ohm load and supply current.

    python -m ringvco.bufbench [--corners ci|full|tt,ss] [--dut FILE] [--out FILE]

DUT: the xschem netlist of `buf50` (ringvco.buf50).  Bench only (not in the block):
  * input: a pulse source (0..VDD, f_div = 2440 MHz / 4 = 610 MHz, 50 % duty, 40 ps edges)
    driving the kit's sg13g2_inv_1 (standard cell, by reference) on its own supply: the
    divider's small CMOS driver;
  * pad: the kit's sg13g2_IOPadAnalog netlist (libs.ref/sg13g2_io/spice, by reference; its
    ESD clamps and diodes are the pad capacitance, ~0.23 pF at 610 MHz) plus 0.1 pF
    estimated bond-pad metal (the kit's bondpad model is an empty placeholder);
  * bond wire 1 nH, 0.5 pF board/package, external 50 ohm.  The AC-coupled 50-ohm scope
    input is modelled in steady state by its Thevenin equivalent: 50 ohm to VDD/2 (the
    coupling capacitor's mean voltage at 50 % duty), so no microsecond settling is needed.
Measured over the last N_MEAS periods after N_SETTLE: BUF_SWING = peak-to-peak of the
voltage across the 50-ohm load (mV), BUF_IDD = mean current of the buffer's supply (mA;
the input inverter has its own supply).  Rows to build/results/buf50.csv
(id,corner,source=schematic,value).
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from . import corners as C
from . import results as R
from . import env
from .ngspice import CONTROL_HEAD, SimError, read_wrdata, run_many
from .paths import BUILD, RESULTS

F_DIV = 2440e6 / 4
N_SETTLE, N_MEAS = 6, 4
DT = 2e-12
L_BOND, C_BOARD, C_PADMETAL, R_LOAD = 1e-9, 0.5e-12, 0.1e-12, 50.0
IOVDD = {"tt": 3.3, "ss": 3.0, "ff": 3.6}     # pad ring supply per corner (kit IO lib names)
HV_DIO = {"mos_tt": ("mos_tt", "dio_tt"), "mos_ss": ("mos_ss", "dio_ss"),
          "mos_ff": ("mos_ff", "dio_ff"), "mos_sf": ("mos_sf", "dio_tt"),
          "mos_fs": ("mos_fs", "dio_tt")}


def deck(c: C.Corner, dut: Path, tag: str = "") -> str:
    kit = env.kit_dir() / "libs.ref"
    hv, dio = HV_DIO[c.mos]
    T = 1 / F_DIV
    tstop = (N_SETTLE + N_MEAS) * T
    vdd = c.vdd
    return f"""* buf50 bench, corner {c.name} {tag}
{c.lib_lines()}.lib cornerMOShv.lib {hv}
.lib cornerDIO.lib {dio}
.include {kit}/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {kit}/sg13g2_io/spice/sg13g2_io.spi
.include {Path(dut).resolve()}
.option rshunt=1e12
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VIO iovdd 0 {IOVDD.get(c.name, 3.3)}
VIN vin 0 pulse(0 {vdd} 0.1n 40p 40p {T/2 - 40e-12:.5g} {T:.5g})
XDRV in vin vddl 0 sg13g2_inv_1
XBUF in pad vdd 0 buf50
XPAD 0 vdd 0 iovdd pad padres sg13g2_IOPadAnalog
CPM pad 0 {C_PADMETAL:g}
LBW pad pkg {L_BOND:g}
CPKG pkg 0 {C_BOARD:g}
RL pkg vtt {R_LOAD:g}
VTT vtt 0 {vdd/2:g}
.tran {DT:g} {tstop:.5g}
.control
{CONTROL_HEAD}run
let vload = v(pkg) - v(vtt)
let idd = -i(VDD)
linearize
wrdata out.txt vload idd v(in)
.endc
.end
"""


def measure(d: Path) -> dict:
    w = read_wrdata(d / "out.txt")
    t = w["time"]
    T = 1 / F_DIV
    t0 = N_SETTLE * T
    sel = t >= t0
    if sel.sum() < 100:
        raise SimError(f"{d}: too few points in the measurement window")
    v, i = w["vload"][sel], w["idd"][sel]
    tt = t[sel]
    vpp = float(v.max() - v.min())
    idd = float(np.trapezoid(i, tt) / (tt[-1] - tt[0]))
    # settling check: swing of the previous period within 2 %
    prev = (t >= t0 - T) & (t < t0)
    vpp_prev = float(w["vload"][prev].max() - w["vload"][prev].min())
    return dict(swing_mv=vpp * 1e3, idd_ma=idd * 1e3, swing_prev_mv=vpp_prev * 1e3,
                settled=abs(vpp_prev - vpp) <= 0.02 * vpp)


def run(corners: list[str], dut: Path, tag: str = "buf") -> dict:
    cs = C.load()
    jobs = [(deck(cs[c], dut, tag), f"{tag}_{c}", ("out.txt",)) for c in corners]
    dirs = run_many(jobs, label=tag)
    out = {}
    for c in corners:
        m = measure(dirs[f"{tag}_{c}"])
        m["walltime_s"] = float((dirs[f"{tag}_{c}"] / "walltime").read_text())
        out[c] = m
    return out


FORM = "short"     # the bench's one form (ringvco.results)


def write_rows(res: dict, path: Path, source: str = "schematic"):
    rows = []
    for c, m in res.items():
        rows += [("BUF_SWING", c, source, f"{m['swing_mv']:.5g}"),
                 ("BUF_IDD", c, source, f"{m['idd_ma']:.5g}")]
    R.write(path, rows, FORM)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--dut", default=None)
    ap.add_argument("--out", default=str(RESULTS / "buf50.csv"))
    ap.add_argument("--source", default="schematic", help="source column of the rows (pex for an extracted DUT)")
    a = ap.parse_args(argv)
    if a.dut:
        dut = Path(a.dut)
    else:
        from .buf50 import build_netlist
        dut = build_netlist()
    t0 = time.monotonic()
    res = run(C.names(a.corners), dut, tag="buf" if a.source == "schematic" else f"buf_{a.source}")
    for c, m in res.items():
        k = C.load()[c]
        print(f"{c}: {k.temp_c:g} C VDD {k.vdd:g} V  swing {m['swing_mv']:.1f} mVpp  "
              f"IDD {m['idd_ma']:.2f} mA  (prev period {m['swing_prev_mv']:.1f} mVpp, "
              f"settled {m['settled']})  {m['walltime_s']:.1f} s")
    bad = [c for c, m in res.items() if not m["settled"]]
    write_rows(res, Path(a.out), a.source)
    print(f"wrote {a.out} ({time.monotonic()-t0:.1f} s)", file=sys.stderr)
    if bad:
        print(f"ERROR: not settled at {bad}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
