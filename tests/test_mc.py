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
