"""Divide-by-4 (issue 6): the div-sim gate's results at the CI corners, judged by the spec
checker; a planted fault made by script at test time (flip-flop 1's feedback opened: its D
input tied to VDD), run at tt at 2.44 GHz and the DIV_FMAX limit point 3.0 GHz, must make
DIV_RATIO fail."""
import re

import pytest

from ringvco import check, div4, divbench, results
from ringvco.faults import open_feedback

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


def test_open_feedback_is_caught(dut, nominal, tmp_path, capsys):
    out, rows = nominal
    bad = open_feedback(dut, tmp_path / "fault.spice")
    frows, _ = divbench.run("tt", bad, tmp_path / "fault.csv", freqs=FREQS, tag="fault", n=2)
    merged = [r for r in rows if r[1] != "tt"] + list(frows)
    f = results.write(tmp_path / "merged.csv", merged, divbench.FORM)
    capsys.readouterr()
    rc = _check(f, tmp_path)
    o = capsys.readouterr().out
    assert rc == 1 and re.search(r"^FAIL\s+DIV_RATIO\s+tt", o, re.M), o


def test_idd_row_needs_a_working_divider():
    """Planted: a divider counting 13 instead of 4 (seen on the extracted layout at ff) must
    not report its current as DIV_IDD; a working one does."""
    from ringvco import divbench
    assert divbench.idd_value({"ok": True, "ratio": 4.0, "idd": 1.0e-4}) == "0.1"
    bad = divbench.idd_value({"ok": False, "ratio": 13.0, "idd": 1.12e-4})
    assert bad.startswith("FAILED") and "13" in bad
    assert divbench.idd_value({"ok": True, "ratio": 4.0, "idd": float("nan")}).startswith("FAILED")
