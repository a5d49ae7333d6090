"""Layout of the analog test mux (amux, ringvco.amuxlayout) as the layout gate built it: one
planted fault in a copy of that layout (the clean kit DRC, Magic DRC, LVS with pins, W/L/ng and
port order, and guard-ring verdicts are the gates `make drc lvs guard-check`, run before
pytest): the channel-2 transmission gate's NMOS MNT2 drawn 0.1 um wider (W 1.0 -> 1.1 um) ->
the LVS gate must fail; the copy made the same way, unedited, must pass."""
import blocks
import pytest

from ringvco.design import MUX


@pytest.fixture(scope="module")
def mux(tmp_path_factory):
    return blocks.built("amux", tmp_path_factory)


def test_amux_lvs_netlist_carries_the_gate_size(mux):
    txt = mux["netlist"].read_text()
    assert f"MMNT2 aout en2 in2 vss sg13_lv_nmos w={MUX['wn_tg']:g}u l={MUX['l_tg']:g}u" in txt


def test_lvs_catches_missized_transmission_gate(mux):
    """MNT2 (in2 = vbp to aout) gets its own copy of its kit cell with Activ 0.1 um longer
    under its finger."""
    x, _ = mux["geom"]["placed"]["MNT2"]
    res = blocks.lvs_pair(mux, "size", blocks.plant_gds(mux, "size", x=x, dy=0.1))
    blocks.check_pair(res, "MISMATCH", "differs in W")
