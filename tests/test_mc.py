"""Monte Carlo runner: the same seed gives the same numbers on a rerun."""
import pytest

from ringvco import mc
from ringvco.paths import BUILD


def test_same_seed_same_numbers():
    if not (BUILD / "bench_detail.json").is_file():
        pytest.fail("run `make sim` first")
    dut = BUILD / "netlist" / "vco_core.spice"
    _, a = mc.run(1, ("tt",), 7, dut=dut, tag="mcrep_a", write=False)
    _, b = mc.run(1, ("tt",), 7, dut=dut, tag="mcrep_b", write=False)
    ra, rb = a["tt"]["runs"][0], b["tt"]["runs"][0]
    assert ra["spacing"] == rb["spacing"] and ra["f"] == rb["f"]
    _, c = mc.run(1, ("tt",), 8, dut=dut, tag="mcrep_c", write=False)
    assert c["tt"]["runs"][0]["spacing"] != ra["spacing"], "a different seed must draw differently"


def test_ci_monte_carlo_meets_phase_rms_row():
    """`make mc-ci` (30 fixed seeds at tt and ss) -> build/results/mc.csv; the checker judges
    CORE_PHASE_RMS (and fails on a missing, failed or NaN result)."""
    import subprocess
    import sys
    from ringvco.paths import RESULTS
    from conftest import ROOT
    res = RESULTS / "mc.csv"
    assert res.is_file(), "no build/results/mc.csv: `make mc-ci` (make test runs it) first"
    r = subprocess.run([sys.executable, "-m", "ringvco.check", "--source", "mc", "--corners", "full",
                        "--ids", "CORE_PHASE_RMS", "--report", str(BUILD / "spec_check_mc_ci.md")],
                       cwd=ROOT, capture_output=True, text=True)
    print(r.stdout[-1500:], r.stderr[-1500:])
    assert r.returncode == 0, "CORE_PHASE_RMS fails in the CI Monte Carlo"


def test_monte_carlo_catches_a_missized_stage(tmp_path, capsys):
    """Planted fault (brief): one stage mis-sized (its main inverters at half width; the
    shared-rail topology has no per-stage tail, see docs/core_design.md) must push the Monte
    Carlo phase statistic past its limit and make the checker fail CORE_PHASE_RMS."""
    import csv
    import json
    from ringvco import check
    from ringvco.faults import half_width
    from ringvco.paths import RESULTS
    dut = half_width(BUILD / "netlist" / "vco_core.spice", tmp_path / "fault.spice")
    rows, res = mc.run(3, ("tt",), 1, dut=dut, tag="mcfault", write=False)
    print(f"fault: MC spacing error rms over 3 seeds {res['tt'].get('rms')}")
    f = tmp_path / "mc.csv"
    with open(f, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["id", "corner", "source", "value"])
        w.writerows(rows)
    rc = check.main(["--source", "mc", "--corners", "tt", "--ids", "CORE_PHASE_RMS",
                     "--results", str(f), "--report", str(tmp_path / "rep.md")])
    out = capsys.readouterr().out
    assert rc == 1 and "FAIL    CORE_PHASE_RMS" in out, out
