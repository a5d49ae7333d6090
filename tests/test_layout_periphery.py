"""Layouts of the 50-ohm buffer (buf50) and the divide-by-4 (div4, with tspc_div2), as the layout
gate built them: the buffer's output wiring sized for its current, and one planted fault per
block in a copy of that layout (tests/faults): the buffer's output NMOS drawn wider, a divider
net opened; each must fail the LVS gate, and its control (the same copy made the same way,
unedited) must pass it.  The clean verdicts (kit DRC full deck, Magic DRC, LVS with pins,
W/L/ng, port order and the rppd / cap_cmim sizes, guard ring) are the gates
`make drc lvs guard-check`, which `make test` runs before pytest."""
import blocks
import pytest

from ringvco import playout
from ringvco.design import BUF


@pytest.fixture(scope="module")
def buf(tmp_path_factory):
    return blocks.built("buf50", tmp_path_factory)


@pytest.fixture(scope="module")
def div(tmp_path_factory):
    return blocks.built("div4", tmp_path_factory)


def test_buf50_lvs_netlist_carries_the_resistor_sizes(buf):
    txt = buf["netlist"].read_text()
    assert "rppd" in txt and f"w={BUF['rs_w']:g}e-6 l={BUF['rs_l']:g}e-6" in txt


def test_buf50_output_wiring_carries_current(buf):
    """The output path is sized for I_OUT_DESIGN (5 mA; 4.4/4.9 mA at the high/low level)
    with the kit's average DC current density (tech LEF): metal3 bus, metal1+metal2 rails,
    via1/via2 cuts at each resistor head pad."""
    I = playout.I_OUT_DESIGN
    assert playout.BUF_BUS_W * playout.J_MX >= I
    assert playout.RAIL_W * (playout.J_M1 + playout.J_MX) >= I
    for net, (n1, n2) in buf["geom"]["cuts_head"].items():
        assert min(n1, n2) * playout.I_VIA >= I, (net, n1, n2)


def test_lvs_catches_missized_output_device(buf):
    """The output NMOS MNO (8 fingers) gets its own copy of its kit cell with Activ 0.1 um
    longer under every finger (W 32 -> 32.8 um): the LVS gate must fail and name W; the
    copy made the same way, unedited, must pass."""
    x, _ = buf["geom"]["out_stage"]
    res = blocks.lvs_pair(buf, "size", blocks.plant_gds(buf, "size", x=x, dy=0.1))
    blocks.check_pair(res, "MISMATCH", "differs in W")


def test_div4_lvs_netlist_carries_the_coupling_cap(div):
    assert "cap_cmim" in div["netlist"].read_text()


def test_lvs_catches_open_net_in_divider(div):
    """The rightmost top-level via4 (the only link from the coupling cap's bottom plate,
    through its Metal5 tab, to the self-biased inverter's input g) is removed: the LVS gate
    must fail; the copy made the same way, unedited, must pass."""
    res = blocks.lvs_pair(div, "open", blocks.plant_gds(div, "open"))
    assert "via4" in res["bug"]["made"], res["bug"]["made"]
    blocks.check_pair(res, "MISMATCH")
