"""Shared set-up and checks of a laid-out block for the layout tests: build the schematic and
the layout, netlist it for LVS, and hold kit DRC, Magic DRC, LVS (with fingers) and the
guard ring against it."""
from ringvco import verify
from ringvco.xschem import netlist


def build(tmp_path_factory, cell, write_schematic, build_layout):
    write_schematic()
    r = build_layout()
    r["netlist"] = netlist(cell, lvs=True)
    r["tmp"] = tmp_path_factory.mktemp(cell)
    r["cell"] = cell
    return r


def assert_drc_clean(r):
    assert r["magic_drc"] == 0
    d = verify.drc(r["gds"], r["cell"], run_dir=r["tmp"] / "drc")
    assert d["ok"], d["violations"]


def assert_lvs_match(r):
    v = verify.lvs(r["gds"], r["cell"], r["netlist"], run_dir=r["tmp"] / "lvs")
    assert v["ok"], v["verdict"]
    assert v["fingers"] == []


def assert_guard_ring(r):
    g = verify.guard_check(r["gds"], r["cell"])
    assert g["ok"] and g["tied"], g
