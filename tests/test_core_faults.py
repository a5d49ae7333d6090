"""Planted fault on the core (issue 3): one stage mis-sized must make the spec check fail.

The ring's stages share one current-fed rail, so a stage's own current source (MSRC) is
not in the signal path: its size does not set that stage's delay.  The devices that do set
a stage's delay are its main inverters; the fault halves them in stage x2 (a second fault:
its latch inverters).  Each fault is made by tests/faults/netlist.py half_width on a copy of
the real xschem netlist: stage x2 re-pointed at a copy `stage_copy` of the stage subcircuit
whose named devices are at half width.  The operating-point bench then measures the phase
spacing; the measured row replaces the nominal one and the checker must FAIL it.  Each fault
has its control: the same copy made by the same maker with apply=False (x2 on an unedited
`stage_copy`), run through the same bench and the same checker call, which must PASS it.  The
two controls are one circuit (the netlist with x2 on an unedited copy; only their header lines
differ): both are made and compared, and the bench runs once on the first
(blocks.one_run_per_circuit).
"""
import csv
import re
import json

import blocks
import pytest

from faults import netlist as nf
from ringvco import benches, check
from ringvco.paths import BUILD, RESULTS


@pytest.fixture(scope="module")
def nominal():
    det, res = BUILD / "bench_detail.json", RESULTS / "schematic.csv"
    if not det.is_file() or not res.is_file():
        pytest.fail("run `make sim` first (no schematic results)")
    return json.loads(det.read_text()), res


FAULTS = {"main": ("XMN1", "XMP1", "XMN2", "XMP2"), "latch": ("XMN5", "XMP5", "XMN6", "XMP6")}


CASES = {"bug": True, "control": False}      # half_width apply=


@pytest.fixture(scope="module")
def faulted(nominal, tmp_path_factory):
    """The operating-point runs of both faults and of their controls (one circuit, one run),
    side by side: {(label, case): (copy, op, the key whose run it is)}."""
    detail, _ = nominal
    tu = detail["tt"]
    tmp = tmp_path_factory.mktemp("faults")
    copies = {(label, case): nf.half_width(BUILD / "netlist" / "vco_core.spice",
                                           tmp / f"{label}_{case}.spice", FAULTS[label],
                                           apply=CASES[case])
              for label in FAULTS for case in CASES}

    def one(key):
        label, case = key
        return benches.op_point("tt", copies[key], tu["centre"], tu["vt_c"], form=tu.get("form", "short"),
                                tag=f"halfwidth_{label}_{case}")
    runs = blocks.one_run_per_circuit(copies, one)
    return {k: (copies[k], op, src) for k, (src, op) in runs.items()}


@pytest.mark.parametrize("case", list(CASES))
@pytest.mark.parametrize("label", list(FAULTS))
def test_half_width_stage_fails_and_its_control_passes(nominal, faulted, tmp_path, capsys, label, case):
    detail, res = nominal
    dut, op, src = faulted[(label, case)]
    assert src == (label, case) if CASES[case] else src[1] == "control", src
    first = dut.read_text().split("\n", 1)[0]
    assert first.startswith("* DELIBERATE TEST BUG" if CASES[case] else "* TEST CONTROL"), first
    print(f"{case} ({label} devices of stage x2, {'half' if CASES[case] else 'full'} width): spacings "
          f"{[round(x, 2) for x in op['spacing']]}, rms error {op['phase_rms']:.2f} deg")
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
    if CASES[case]:
        assert rc == 1 and re.search(r"^FAIL\s+CORE_PHASE_NOM\s+tt", out, re.M), out
    else:
        assert rc == 0 and re.search(r"^PASS\s+CORE_PHASE_NOM\s+tt", out, re.M), out
