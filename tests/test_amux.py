"""Analog test mux (issue 6): a planted fault fails the checker (the nominal run is the gate
`make mux-sim`, which `make test` runs and checks before pytest).

The fault run uses the real core netlist at its tt centring point (build/bench_detail.json from the
core benches, which `make test` runs first).  Planted fault (made by script from the real
xschem netlist at test time, ringvco.faults.stuck_shunt): the decoder's `off` line open at
the output shunt and pulled high, so the shunt (aout to vss) stays on at every select and
divides each node against its gate's Ron: the pad no longer reads the nodes within 1 %, and
MUX_SEL must FAIL.  (An open transmission-gate enable was tried first: with select 10 the
pad then floats on picoamperes, and the kit pad netlist stalled ngspice's time step for
over ten minutes.)  The fault run has no off run, so only MUX_SEL is checked.  Ron/settling runs (report
figures, no table row) are skipped here: `make mux-sim` runs them.
"""
import pytest

from ringvco import check, muxbench
from ringvco.amux import build_netlist
from ringvco.cells import build_netlist as core_netlist
from ringvco.faults import stuck_shunt


@pytest.fixture(scope="module")
def nets():
    return build_netlist(), core_netlist()


def _check(tmp_path, res, name, ids=""):
    f = tmp_path / f"{name}.csv"
    muxbench.write_rows(res, f)
    args = ["--source", "schematic", "--corners", "tt", "--blocks", "amux", "--results", str(f), "--unmet", "none",
            "--report", str(tmp_path / f"{name}.md")]
    return check.main(args + (["--ids", ids] if ids else []))


def test_stuck_shunt_fails(nets, tmp_path, capsys):
    dut, core = nets
    f = stuck_shunt(dut, tmp_path / "amux_fault.spice")
    res = muxbench.run(["tt"], f, core, tag="t_muxf", settle=False, off=False, dt=muxbench.FORMS["ci"]["dt"])
    rc = _check(tmp_path, res, "fault", ids="MUX_SEL")
    out = capsys.readouterr().out
    with capsys.disabled():
        print("\nshunt decode line open (shunt always on):\n" + muxbench.report(res))
    line = [l for l in out.splitlines() if "MUX_SEL" in l][0]
    assert res["tt"]["mux_sel"] < 3 and max(abs(e) for e in res["tt"]["err"].values()) > 0.01
    assert rc == 1 and line.startswith("FAIL"), out
