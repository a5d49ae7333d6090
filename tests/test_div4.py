"""Divide-by-4 (issue 6): the div-sim gate's results at the CI corners, judged by the spec
checker; a planted fault (tests/faults/netlist.py open_feedback, on a copy of the real netlist
made at test time: flip-flop 1's feedback opened, its D input tied to VDD), run at tt at
2.44 GHz and the DIV_FMAX limit point 3.0 GHz, must make DIV_RATIO fail.  Its control (the same
copy made by the same maker with apply=False: the flip-flop's copy unedited) runs through the
same bench, points and checker call and must pass; the two run side by side."""
import re

import blocks
import pytest

from faults import netlist as nf
from ringvco import check, div4, divbench, results
from ringvco.ngspice import workers

FREQS = [2.44, 3.0]     # IDD point, and the first sweep point above the 2.98 GHz limit


def _check(f, tmp_path):
    return check.main(["--source", "schematic", "--corners", "ci", "--blocks", "div4", "--unmet", "none",
                       "--results", str(f), "--report", str(tmp_path / "rep.md")])


@pytest.fixture(scope="module")
def dut():
    return div4.build_netlist()


@pytest.fixture(scope="module")
def nominal(dut):
    """The div-sim gate's own results of this build (build/results/div4.csv, the whole sweep at
    tt/ss/ff), reused rather than simulated again."""
    import csv
    from ringvco.paths import RESULTS
    out = RESULTS / "div4.csv"
    assert out.is_file(), f"{out} missing: run the div-sim gate first (make test does)"
    rows = [(r["id"], r["corner"], r["source"], r["value"]) for r in csv.DictReader(open(out))]
    assert {r[1] for r in rows} >= {"tt", "ss", "ff"}, rows
    return out, rows


def test_nominal_meets_the_table(nominal, tmp_path, capsys):
    out, _ = nominal
    rc = _check(out, tmp_path)
    assert rc == 0, capsys.readouterr().out


CASES = {"bug": True, "control": False}      # open_feedback apply=


@pytest.fixture(scope="module")
def feedback(dut, nominal, tmp_path_factory):
    """The open-feedback test bug and its control at tt (FREQS), side by side, each merged with
    the gate's ss and ff rows."""
    _, rows = nominal
    tmp = tmp_path_factory.mktemp("divfault")
    n = max(1, workers() // 2)

    def one(label):
        f = nf.open_feedback(dut, tmp / f"div4_{label}.spice", apply=CASES[label])
        frows, _ = divbench.run("tt", f, tmp / f"{label}.csv", freqs=FREQS, tag=f"feedback_{label}", n=n)
        merged = [r for r in rows if r[1] != "tt"] + list(frows)
        return f, results.write(tmp / f"merged_{label}.csv", merged, divbench.FORM)
    return dict(zip(CASES, blocks.side_by_side(one, CASES)))


@pytest.mark.parametrize("label", list(CASES))
def test_open_feedback_fails_and_its_control_passes(feedback, tmp_path, capsys, label):
    f, merged = feedback[label]
    first = f.read_text().split("\n", 1)[0]
    assert first.startswith("* DELIBERATE TEST BUG" if CASES[label] else "* TEST CONTROL"), first
    capsys.readouterr()
    rc = _check(merged, tmp_path)
    o = capsys.readouterr().out
    if CASES[label]:
        assert rc == 1 and re.search(r"^FAIL\s+DIV_RATIO\s+tt", o, re.M), o
    else:
        assert rc == 0 and not re.search(r"^FAIL", o, re.M), o


def test_idd_row_needs_a_working_divider():
    """Planted: a divider counting 13 instead of 4 (seen on the extracted layout at ff) must
    not report its current as DIV_IDD; a working one does."""
    from ringvco import divbench
    assert divbench.idd_value({"ok": True, "ratio": 4.0, "idd": 1.0e-4}) == "0.1"
    bad = divbench.idd_value({"ok": False, "ratio": 13.0, "idd": 1.12e-4})
    assert bad.startswith("FAILED") and "13" in bad
    assert divbench.idd_value({"ok": True, "ratio": 4.0, "idd": float("nan")}).startswith("FAILED")
