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


def test_nominal_meets_table(tmp_path):
    """The control of the fault cases below: the buf-sim gate's own results of this build
    (build/results/buf50.csv at tt/ss/ff; the gate fails by itself when a corner has not settled)
    meet every BUF row: read, not simulated again."""
    from ringvco.paths import RESULTS
    f = RESULTS / "buf50.csv"
    assert f.is_file(), f"{f} missing: run the buf-sim gate first (make test does)"
    assert check.main(["--source", "schematic", "--corners", "ci", "--blocks", "buf50", "--unmet", "none",
                       "--results", str(f), "--report", str(tmp_path / "nominal.md")]) == 0


FACTORS = (0.5, 0.125)


@pytest.fixture(scope="module")
def faulted(dut, tmp_path_factory):
    """Both planted widths' bench runs at tt, side by side on two cores."""
    from concurrent.futures import ThreadPoolExecutor
    tmp = tmp_path_factory.mktemp("buffault")

    def one(factor):
        f = scale_width(dut, tmp / f"fault{factor:g}.spice", OUT, factor)
        return bufbench.run(["tt"], f, tag=f"t_bufx{factor:g}")
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(FACTORS, ex.map(one, FACTORS)))


@pytest.mark.parametrize("factor,fails", [(0.5, False), (0.125, True)])
def test_output_device_fault(faulted, tmp_path, capsys, factor, fails):
    res = faulted[factor]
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
