"""Monte Carlo runner: the same seed gives the same numbers on a rerun."""
import re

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
