"""Layout of the analog test mux (amux, ringvco.amuxlayout): kit DRC (full deck, no
density) and Magic DRC clean, kit LVS clean with pins and W/L/ng against the xschem LVS
netlist, guard ring closed and tied to vss, and one planted fault made at test time from
the real generated layout: the channel-2 transmission gate's NMOS MNT2 drawn 0.1 um wider
(W 1.0 -> 1.1 um) -> LVS must fail."""
import pytest

from ringvco import amuxlayout, verify
from ringvco.amux import amux
from ringvco.design import MUX
from ringvco.xschem import netlist


@pytest.fixture(scope="module")
def mux(tmp_path_factory):
    amux().write()
    r = amuxlayout.build_amux()
    r["netlist"] = netlist("amux", lvs=True)
    r["tmp"] = tmp_path_factory.mktemp("amux")
    return r


def test_amux_drc_clean(mux):
    assert mux["magic_drc"] == 0
    r = verify.drc(mux["gds"], "amux", run_dir=mux["tmp"] / "drc")
    assert r["ok"], r["violations"]


def test_amux_lvs_match(mux):
    txt = mux["netlist"].read_text()
    assert f"MMNT2 aout en2 in2 vss sg13_lv_nmos w={MUX['wn_tg']:g}u l={MUX['l_tg']:g}u" in txt
    r = verify.lvs(mux["gds"], "amux", mux["netlist"], run_dir=mux["tmp"] / "lvs")
    assert r["ok"], r["verdict"]
    assert r["fingers"] == []


def test_amux_guard_ring(mux):
    r = verify.guard_check(mux["gds"], "amux")
    assert r["ok"] and r["tied"], r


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
