"""50-ohm output buffer (issue 6): bench results meet the table, and a planted fault fails.

Planted fault (tests/faults/netlist.py scale_width, on a copy of the real xschem netlist made
at test time): the output inverter (XMNO, XMPO) narrowed.  The source-terminated driver's swing is set by
R_out = R_s + R_on into 50 ohm with R_s ~ 50 ohm, R_on ~ 22/35 ohm (n/p) at tt, so at half
width the swing only drops from ~470 to ~385 mVpp and still passes (margin by design,
see docs/buf50.md); at 1/8 width R_on is ~180/280 ohm and the swing falls below 200 mVpp.
The test checks both: half width passes (recorded), 1/8 width must FAIL BUF_SWING.  The
control (the same copy made by the same maker with apply=False: the netlist unedited under a
TEST CONTROL line) runs through the same bench and checker call and must PASS.
"""
import csv

import blocks
import pytest

from faults import netlist as nf
from ringvco import bufbench, check
from ringvco.buf50 import build_netlist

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
    """The buf-sim gate's own results of this build (build/results/buf50.csv at tt/ss/ff; the
    gate fails by itself when a corner has not settled) meet every BUF row: read, not simulated
    again.  (The fault cases below have their own control run.)"""
    from ringvco.paths import RESULTS
    f = RESULTS / "buf50.csv"
    assert f.is_file(), f"{f} missing: run the buf-sim gate first (make test does)"
    assert check.main(["--source", "schematic", "--corners", "ci", "--blocks", "buf50", "--unmet", "none",
                       "--results", str(f), "--report", str(tmp_path / "nominal.md")]) == 0


# (factor, apply): the two planted widths, and the control of the 1/8-width case
CASES = {"half": (0.5, True), "eighth": (0.125, True), "control": (0.125, False)}


@pytest.fixture(scope="module")
def faulted(dut, tmp_path_factory):
    """The bench runs at tt of both planted widths and of the control, side by side."""
    tmp = tmp_path_factory.mktemp("buffault")

    def one(label):
        factor, apply = CASES[label]
        f = nf.scale_width(dut, tmp / f"buf50_{label}.spice", OUT, factor, apply=apply)
        return f, bufbench.run(["tt"], f, tag=f"t_bufw_{label}")
    return dict(zip(CASES, blocks.side_by_side(one, CASES)))


@pytest.mark.parametrize("label,fails", [("half", False), ("eighth", True), ("control", False)])
def test_output_device_fault(faulted, tmp_path, capsys, label, fails):
    f, res = faulted[label]
    factor, apply = CASES[label]
    first = f.read_text().split("\n", 1)[0]
    assert first.startswith("* DELIBERATE TEST BUG" if apply else "* TEST CONTROL"), first
    rc = _check(tmp_path, res, label)
    out = capsys.readouterr().out
    swing_line = [l for l in out.splitlines() if "BUF_SWING" in l][0]
    with capsys.disabled():
        print(f"\noutput stage {'at ' + format(factor, 'g') + ' x width' if apply else 'unedited (control)'}: "
              f"tt swing {res['tt']['swing_mv']:.1f} mVpp, IDD {res['tt']['idd_ma']:.2f} mA")
    if fails:
        assert rc == 1 and swing_line.startswith("FAIL"), out
    elif apply:
        assert swing_line.startswith("PASS"), out
    else:
        assert rc == 0 and swing_line.startswith("PASS"), out
