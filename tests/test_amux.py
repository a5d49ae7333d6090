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
them.  The two cases run side by side (two threads, each an ngspice.run_many).
"""
from concurrent.futures import ThreadPoolExecutor

import pytest

from faults import netlist as nf
from ringvco import check, muxbench
from ringvco.amux import build_netlist
from ringvco.cells import build_netlist as core_netlist

CASES = {"bug": True, "control": False}      # stuck_shunt apply=


@pytest.fixture(scope="module")
def nets():
    return build_netlist(), core_netlist()


@pytest.fixture(scope="module")
def shunt(nets, tmp_path_factory):
    """The stuck-shunt test bug and its control through the bench at tt, side by side."""
    dut, core = nets
    tmp = tmp_path_factory.mktemp("muxfault")

    def one(label):
        f = nf.stuck_shunt(dut, tmp / f"amux_{label}.spice", apply=CASES[label])
        res = muxbench.run(["tt"], f, core, tag=f"t_mux_shunt_{label}", settle=False,
                           dt=muxbench.FORMS["ci"]["dt"])
        return f, res
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(CASES, ex.map(one, CASES)))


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
