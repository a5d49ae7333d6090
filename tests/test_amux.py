"""Analog test mux (issue 6): a planted fault fails the checker and its control passes (the
nominal run is the gate `make mux-sim`, which `make test` runs and checks before pytest).

Both runs use the real core netlist at its tt centring point (build/bench_detail.json from the
core benches, which `make test` runs first).  Planted fault (tests/faults/netlist.py
stuck_shunt, on a copy of the real xschem netlist made at test time): the decoder's `off` line
open at the output shunt and pulled high, so the shunt (aout to vss) stays on at every select
and divides each node against its gate's Ron: the pad no longer reads the nodes within 1 %,
and MUX_SEL must FAIL.  Its control is the same copy made by the same maker with apply=False
(the netlist unedited under a TEST CONTROL line), run through the same bench and the same
MUX_SEL check: it must PASS.  (An open transmission-gate enable was tried first: with select
10 the pad then floats on picoamperes, and the kit pad netlist stalled ngspice's time step for
over ten minutes.)  Each run is the bench's CI form at tt: the off run and the three on runs;
the Ron/settling runs (report figures, no table row) are left out here: `make mux-sim` runs
them.  The control is the gate's netlist (the test checks that its text after the header line
is build/netlist/amux.spice), and the gate `make mux-sim` at LEVEL=ci ran exactly these decks at
tt: the control is measured from the gate's run folders (ngspice.reused: same deck text, else a
named failure), not simulated a second time.  Only the test bug runs here.
"""
import blocks
import pytest

from faults import netlist as nf
from ringvco import check, muxbench
from ringvco.ngspice import reused
from ringvco.amux import build_netlist
from ringvco.cells import build_netlist as core_netlist

CASES = {"bug": True, "control": False}      # stuck_shunt apply=


@pytest.fixture(scope="module")
def nets():
    return build_netlist(), core_netlist()


@pytest.fixture(scope="module")
def shunt(nets, tmp_path_factory):
    """The stuck-shunt test bug through the bench at tt; its control measured from the gate's
    runs of the same netlist."""
    dut, core = nets
    tmp = tmp_path_factory.mktemp("muxfault")
    copies = {k: nf.stuck_shunt(dut, tmp / f"amux_{k}.spice", apply=CASES[k]) for k in CASES}
    assert blocks.body(copies["control"]) == dut.read_text()    # the control: the gate's netlist
    assert blocks.body(copies["bug"]) != dut.read_text()
    dt = muxbench.FORMS["ci"]["dt"]
    return {"bug": (copies["bug"], muxbench.run(["tt"], copies["bug"], core, tag="t_mux_shunt_bug",
                                                settle=False, dt=dt)),
            "control": (copies["control"], muxbench.run(["tt"], dut, core, tag="mux", settle=False, dt=dt,
                                                         runner=lambda jobs, label: reused(jobs)))}


def _check(tmp_path, res, name, ids=""):
    f = tmp_path / f"{name}.csv"
    muxbench.write_rows(res, f)
    args = ["--source", "schematic", "--corners", "tt", "--blocks", "amux", "--results", str(f), "--unmet", "none",
            "--report", str(tmp_path / f"{name}.md")]
    return check.main(args + (["--ids", ids] if ids else []))


@pytest.mark.parametrize("label", list(CASES))
def test_stuck_shunt_fails_and_its_control_passes(shunt, tmp_path, capsys, label):
    f, res = shunt[label]
    first = f.read_text().split("\n", 1)[0]
    assert first.startswith("* DELIBERATE TEST BUG" if CASES[label] else "* TEST CONTROL"), first
    rc = _check(tmp_path, res, label, ids="MUX_SEL")
    out = capsys.readouterr().out
    with capsys.disabled():
        print(f"\nshunt decode line open (shunt always on), {label}:\n" + muxbench.report(res))
    line = [l for l in out.splitlines() if "MUX_SEL" in l][0]
    err = max(abs(e) for e in res["tt"]["err"].values())
    if CASES[label]:
        assert res["tt"]["mux_sel"] < 3 and err > muxbench.READ_TOL
        assert rc == 1 and line.startswith("FAIL"), out
    else:
        assert res["tt"]["mux_sel"] == 3 and err <= muxbench.READ_TOL
        assert rc == 0 and line.startswith("PASS"), out
