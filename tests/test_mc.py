"""Monte Carlo runner: the same seed gives the same numbers on a rerun; a mis-sized stage (a
planted fault on a copy of the netlist) fails CORE_PHASE_RMS and its control passes."""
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


CASES = {"bug": True, "control": False}      # half_width apply=


@pytest.fixture(scope="module")
def missized(tmp_path_factory):
    """Three Monte Carlo seeds at tt of the mis-sized-stage test bug and of its control, side
    by side.  (The control is x2 on an unedited `stage_copy`, not the gate's netlist text, so
    it runs here rather than being read from the gate's runs.)"""
    import blocks
    from faults import netlist as nf
    tmp = tmp_path_factory.mktemp("mcfault")

    def one(label):
        dut = nf.half_width(BUILD / "netlist" / "vco_core.spice", tmp / f"{label}.spice",
                            apply=CASES[label])
        rows, res = mc.run(3, ("tt",), 1, dut=dut, tag=f"mchalf_{label}", write=False)
        return dut, rows, res
    return dict(zip(CASES, blocks.side_by_side(one, CASES)))


@pytest.mark.parametrize("label", list(CASES))
def test_missized_stage_fails_and_its_control_passes(missized, tmp_path, capsys, label):
    """Planted fault (brief): one stage mis-sized (tests/faults/netlist.py half_width: stage x2
    re-pointed at a copy `stage_copy` with its main inverters at half width; the shared-rail
    topology has no per-stage tail, see docs/core_design.md) must push the Monte Carlo phase
    statistic past its limit and make the checker fail CORE_PHASE_RMS.  Its control (the same
    copy made by the same maker with apply=False: x2 on an unedited `stage_copy`) through the
    same three seeds, statistic and checker call must pass it."""
    from ringvco import check, results
    dut, rows, res = missized[label]
    first = dut.read_text().split("\n", 1)[0]
    assert first.startswith("* DELIBERATE TEST BUG" if CASES[label] else "* TEST CONTROL"), first
    print(f"{label}: MC spacing error rms over 3 seeds {res['tt'].get('rms')}")
    f = results.write(tmp_path / "mc.csv", rows, mc.form(3))
    rc = check.main(["--source", "mc", "--corners", "tt", "--ids", "CORE_PHASE_RMS", "--unmet", "none",
                     "--results", str(f), "--report", str(tmp_path / "rep.md")])
    out = capsys.readouterr().out
    if CASES[label]:
        assert rc == 1 and re.search(r"^FAIL\s+CORE_PHASE_RMS\s+tt", out, re.M), out
    else:
        assert rc == 0 and re.search(r"^PASS\s+CORE_PHASE_RMS\s+tt", out, re.M), out
