"""Mixed bench, short form (ringvco.mixbench, docs/trim_register.md "Mixed bench"): the trim
register's synthesised netlist, as kit sg13g2_stdcell SPICE cells at transistor level, starts
from reset (code 7) and shifts code 8 into vco_core at tt (all four trim bits flip); the ring's
frequency must match the core's own tuning-curve bench (code 8, Vtune 0.6 V, tt) within
mixbench.F_TOL.  Reference: build/bench_detail.json, which `make test` writes first (`make sim`);
without it the tuning bench is run here (a third ngspice run, slower).

Planted fault (made at test time from the real netlists, nothing committed): the register's
trim[0] and trim[3] crossed on their way to the core's b0/b3.  The register still shifts in and
outputs code 8, but the core sees 0001 = 1: the frequency check must fail it.

Cost (measured, docs/trim_register.md): two ngspice runs in parallel on two cores (the mixed
bench and the same with the planted fault).  The netlist conversion test takes under a second.
"""
import re
import time

import pytest

from ringvco import glspice, mixbench as M
from ringvco import trimreg as T


@pytest.fixture(scope="module")
def short():
    t0 = time.monotonic()
    detail = M.BUILD / "bench_detail.json"
    det = M.json.loads(detail.read_text()) if detail.is_file() else {}
    # the core gate's curves serve as the reference only in their 5 ps short form (make check);
    # after the CI form (10 ps, a window of codes) the bench runs its own reference
    ref = "json" if det.get("tt", {}).get("form") == "short" else "run"
    res = M.run(["tt"], form="short", which="syn", ref=ref, tag="t_mix", swap=(0, 3))
    res["_test_wall"] = time.monotonic() - t0
    return res


def test_register_netlist_as_kit_cells(tmp_path):
    vnet = M.reg_netlist("syn")
    out, ports, count = glspice.to_spice(vnet, tmp_path / "reg.spice")
    text = out.read_text()
    assert ports == ["rst_n", "sclk", "sen", "sdi", "sdo", "trim_3", "trim_2", "trim_1", "trim_0",
                     "mux_sel_1", "mux_sel_0", "div4_en", "buf_en"]
    # every cell of the netlist, none copied: instances only, definitions stay in the kit file
    n_v = len(re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", vnet.read_text(), re.M))
    assert sum(count.values()) == n_v and count["sg13g2_dfrbpq_1"] == 17
    assert ".subckt sg13g2_" not in text.lower()
    assert str(glspice.kit_spice()).startswith(str(T.env.kit_dir()))
    # a cell the kit does not define is a named error, not a silent drop
    bad = tmp_path / "bad.v"
    bad.write_text(vnet.read_text().replace("sg13g2_nand2_1 ", "sg13g2_nand9_1 ", 1))
    with pytest.raises(glspice.GLSpiceError, match="sg13g2_nand9_1"):
        glspice.to_spice(bad, tmp_path / "bad.spice")


def test_shifted_code_sets_the_band(short, capsys):
    r = short["tt"]
    with capsys.disabled():
        print("\n" + M.report(short) + f"\ntest wall time {short['_test_wall']:.0f} s")
    (s,) = r["segments"]
    assert s["code_read"] == 8, "the register did not output the shifted-in code"
    assert abs(s["df"]) <= M.F_TOL, r["fail"]
    assert not r["fail"], r["fail"]


def test_planted_crossed_trim_wires_are_caught(short):
    f = short["tt"]["fault"]
    (s,) = f["segments"]
    assert s["code_read"] == 8            # the register itself is right ...
    assert abs(s["df"]) > M.F_TOL          # ... the core runs at code 1's frequency
    assert any("tuning curve" in m for m in f["fail"]), f["fail"]
