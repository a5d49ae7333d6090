"""Layouts of the 50-ohm buffer (buf50) and the divide-by-4 (div4, with tspc_div2): the
buffer's output wiring sized for its current, and one planted fault per block, made at test
time from the real generated layout (buffer output NMOS drawn wider -> LVS fails; a divider
net opened -> LVS fails).  The clean verdicts (kit DRC full deck, Magic DRC, LVS with pins,
W/L/ng and the rppd / cap_cmim sizes, guard ring) are the gates `make drc lvs guard-check`,
which `make test` runs before pytest."""
import blocks
import pytest

from ringvco import playout, verify
from ringvco.buf50 import buf50
from ringvco.design import BUF
from ringvco.div4 import write_all as write_div


@pytest.fixture(scope="module")
def buf(tmp_path_factory):
    return blocks.build(tmp_path_factory, "buf50", lambda: buf50().write(), playout.build_buf50)


@pytest.fixture(scope="module")
def div(tmp_path_factory):
    return blocks.build(tmp_path_factory, "div4", write_div, playout.build_div4)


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
    longer under every finger (W 32 -> 32.8 um): LVS must fail."""
    bad = buf["tmp"] / "buf50_missized.gds"
    x, _ = buf["geom"]["out_stage"]
    out = verify.klayout_script("plant_fault.py", gds=buf["gds"], out=bad, cell="buf50",
                                fault="size", x=x, dy=0.1)
    assert "MISSIZED" in out
    r = verify.lvs(bad, "buf50", buf["netlist"], run_dir=buf["tmp"] / "lvs_bad", fingers_too=False)
    assert not r["ok"] and "MISMATCH" in r["verdict"], r


def test_div4_lvs_netlist_carries_the_coupling_cap(div):
    assert "cap_cmim" in div["netlist"].read_text()


def test_lvs_catches_open_net_in_divider(div):
    """The rightmost top-level via4 (the only link from the coupling cap's bottom plate,
    through its Metal5 tab, to the self-biased inverter's input g) is removed: LVS must
    fail."""
    bad = div["tmp"] / "div4_open.gds"
    out = verify.klayout_script("plant_fault.py", gds=div["gds"], out=bad, cell="div4", fault="open")
    assert "OPEN via4" in out
    r = verify.lvs(bad, "div4", div["netlist"], run_dir=div["tmp"] / "lvs_open", fingers_too=False)
    assert not r["ok"] and "MISMATCH" in r["verdict"], r
