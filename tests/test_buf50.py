"""50-ohm output buffer (issue 6): bench results meet the table, and a planted fault fails.

Planted fault (made by script from the real xschem netlist at test time): the output
inverter (XMNO, XMPO) narrowed.  The source-terminated driver's swing is set by
R_out = R_s + R_on into 50 ohm with R_s ~ 50 ohm, R_on ~ 22/35 ohm (n/p) at tt, so at half
width the swing only drops from ~470 to ~385 mVpp and still passes (margin by design,
see docs/buf50.md); at 1/8 width R_on is ~180/280 ohm and the swing falls below 200 mVpp.
The test checks both: half width passes (recorded), 1/8 width must FAIL BUF_SWING.
"""
import csv

import pytest

from ringvco import bufbench, check
from ringvco.buf50 import build_netlist
from ringvco.faults import scale_width

OUT = ("XMNO", "XMPO")


@pytest.fixture(scope="module")
def dut():
    return build_netlist()


def _check(tmp_path, res, name):
    f = tmp_path / f"{name}.csv"
    bufbench.write_rows(res, f)
    return check.main(["--source", "schematic", "--corners", ",".join(res), "--blocks", "buf50", "--unmet", "none",
                       "--results", str(f), "--report", str(tmp_path / f"{name}.md")])


def test_nominal_meets_table(dut, tmp_path):
    res = bufbench.run(["tt", "ss", "ff"], dut, tag="t_buf")
    assert all(m["settled"] for m in res.values())
    assert _check(tmp_path, res, "nominal") == 0


@pytest.mark.parametrize("factor,fails", [(0.5, False), (0.125, True)])
def test_output_device_fault(dut, tmp_path, capsys, factor, fails):
    f = scale_width(dut, tmp_path / "fault.spice", OUT, factor)
    res = bufbench.run(["tt"], f, tag=f"t_bufx{factor:g}")
    rc = _check(tmp_path, res, f"fault{factor:g}")
    out = capsys.readouterr().out
    swing_line = [l for l in out.splitlines() if "BUF_SWING" in l][0]
    with capsys.disabled():
        print(f"\noutput stage at {factor:g} x width: tt swing {res['tt']['swing_mv']:.1f} mVpp, "
              f"IDD {res['tt']['idd_ma']:.2f} mA")
    if fails:
        assert rc == 1 and swing_line.startswith("FAIL"), out
    else:
        assert swing_line.startswith("PASS"), out
