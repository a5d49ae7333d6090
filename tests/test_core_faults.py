"""Planted fault on the core (issue 3): one stage mis-sized must make the spec check fail.

The ring's stages share one current-fed rail, so a stage's own current source (MSRC) is
not in the signal path: its size does not set that stage's delay.  The devices that do set
a stage's delay are its main inverters; the fault halves them in stage x2 (made by script
from the real xschem netlist).  The operating-point bench then measures the phase spacing;
the measured row replaces the nominal one and the checker must FAIL it.
"""
import csv
import re
import json
import shutil

import pytest

from ringvco import benches, check
from ringvco.faults import half_width
from ringvco.paths import BUILD, RESULTS


@pytest.fixture(scope="module")
def nominal():
    det, res = BUILD / "bench_detail.json", RESULTS / "schematic.csv"
    if not det.is_file() or not res.is_file():
        pytest.fail("run `make sim` first (no schematic results)")
    return json.loads(det.read_text()), res


FAULTS = {"main": ("XMN1", "XMP1", "XMN2", "XMP2"), "latch": ("XMN5", "XMP5", "XMN6", "XMP6")}


@pytest.fixture(scope="module")
def faulted(nominal, tmp_path_factory):
    """Both planted netlists' operating-point runs, side by side on two cores."""
    from concurrent.futures import ThreadPoolExecutor
    detail, _ = nominal
    tu = detail["tt"]
    tmp = tmp_path_factory.mktemp("faults")

    def one(label):
        dut = half_width(BUILD / "netlist" / "vco_core.spice", tmp / f"fault_{label}.spice", FAULTS[label])
        return benches.op_point("tt", dut, tu["centre"], tu["vt_c"], form=tu.get("form", "short"),
                                tag=f"fault_{label}")
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(FAULTS, ex.map(one, FAULTS)))


@pytest.mark.parametrize("label", list(FAULTS))
def test_half_width_stage_is_caught(nominal, faulted, tmp_path, capsys, label):
    detail, res = nominal
    op = faulted[label]
    print(f"fault ({label} at half width in stage x2): spacings {[round(x, 2) for x in op['spacing']]}, "
          f"rms error {op['phase_rms']:.2f} deg")
    rows = [r for r in csv.reader(open(res))]
    hit = 0
    for r in rows:
        if r[0] == "CORE_PHASE_NOM" and r[1] == "tt":
            r[4] = f"{op['phase_rms']:.5g}"
            hit += 1
    assert hit == 1, "no nominal CORE_PHASE_NOM tt row in build/results/schematic.csv"
    f = tmp_path / "schematic.csv"
    csv.writer(open(f, "w", newline="")).writerows(rows)
    rc = check.main(["--source", "schematic", "--corners", "ci", "--ids", "CORE_PHASE_NOM",
                     "--unmet", "none", "--results", str(f), "--report", str(tmp_path / "rep.md")])
    out = capsys.readouterr().out
    assert rc == 1 and re.search(r"^FAIL\s+CORE_PHASE_NOM\s+tt", out, re.M), out
