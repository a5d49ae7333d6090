"""Layout of the analog test mux (amux, ringvco.amuxlayout): one planted fault made at test
time from the real generated layout (the clean kit DRC, Magic DRC, LVS with pins and W/L/ng and
guard-ring verdicts are the gates `make drc lvs guard-check`, run before pytest): the channel-2
transmission gate's NMOS MNT2 drawn 0.1 um wider (W 1.0 -> 1.1 um) -> LVS must fail."""
import blocks
import pytest

from ringvco import amuxlayout, verify
from ringvco.amux import amux
from ringvco.design import MUX


@pytest.fixture(scope="module")
def mux(tmp_path_factory):
    return blocks.build(tmp_path_factory, "amux", lambda: amux().write(), amuxlayout.build_amux)


def test_amux_lvs_netlist_carries_the_gate_size(mux):
    txt = mux["netlist"].read_text()
    assert f"MMNT2 aout en2 in2 vss sg13_lv_nmos w={MUX['wn_tg']:g}u l={MUX['l_tg']:g}u" in txt


def test_lvs_catches_missized_transmission_gate(mux):
    """MNT2 (in2 = vbp to aout) gets its own copy of its kit cell with Activ 0.1 um longer
    under its finger: LVS must fail."""
    bad = mux["tmp"] / "amux_missized.gds"
    x, _ = mux["geom"]["placed"]["MNT2"]
    out = verify.klayout_script("plant_fault.py", gds=mux["gds"], out=bad, cell="amux",
                                fault="size", x=x, dy=0.1)
    assert "MISSIZED" in out
    r = verify.lvs(bad, "amux", mux["netlist"], run_dir=mux["tmp"] / "lvs_bad", fingers_too=False)
    assert not r["ok"] and "MISMATCH" in r["verdict"], r
