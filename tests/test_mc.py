"""Monte Carlo runner: the same seed gives the same numbers on a rerun."""
import json
import re

import pytest

from ringvco import mc
from ringvco.paths import BUILD


def test_same_seed_same_numbers():
    """Seed 7 at tt re-run here gives the numbers the mc-sim gate of this run wrote for seed 7
    (build/mc_detail.json, reused rather than simulated twice); seed 8 of the gate drew
    differently."""
    det = BUILD / "mc_detail.json"
    if not (BUILD / "bench_detail.json").is_file() or not det.is_file():
        pytest.fail("run `make sim mc-sim` first (make test runs the gates before pytest)")
    gate = {r["seed"]: r for r in json.loads(det.read_text())["tt"]["runs"]}
    assert 7 in gate and 8 in gate, sorted(gate)[:5]
    dut = BUILD / "netlist" / "vco_core.spice"
    _, a = mc.run(1, ("tt",), 7, dut=dut, tag="mcrep_a", write=False)
    ra = a["tt"]["runs"][0]
    assert ra["seed"] == 7
    assert ra["spacing"] == gate[7]["spacing"] and ra["f"] == gate[7]["f"], (ra, gate[7])
    assert gate[8]["spacing"] != ra["spacing"], "a different seed must draw differently"


def test_monte_carlo_catches_a_missized_stage(tmp_path, capsys):
    """Planted fault (brief): one stage mis-sized (its main inverters at half width; the
    shared-rail topology has no per-stage tail, see docs/core_design.md) must push the Monte
    Carlo phase statistic past its limit and make the checker fail CORE_PHASE_RMS."""
    from ringvco import check, results
    from ringvco.faults import half_width
    dut = half_width(BUILD / "netlist" / "vco_core.spice", tmp_path / "fault.spice")
    rows, res = mc.run(3, ("tt",), 1, dut=dut, tag="mcfault", write=False)
    print(f"fault: MC spacing error rms over 3 seeds {res['tt'].get('rms')}")
    f = results.write(tmp_path / "mc.csv", rows, mc.form(3))
    rc = check.main(["--source", "mc", "--corners", "tt", "--ids", "CORE_PHASE_RMS", "--unmet", "none",
                     "--results", str(f), "--report", str(tmp_path / "rep.md")])
    out = capsys.readouterr().out
    assert rc == 1 and re.search(r"^FAIL\s+CORE_PHASE_RMS\s+tt", out, re.M), out
