"""Mixed bench, short form (ringvco.mixbench, docs/trim_register.md "Mixed bench"): the trim
register's synthesised netlist, as kit sg13g2_stdcell SPICE cells at transistor level, starts
from reset (code 7) and shifts code 8 into vco_core at tt (all four trim bits flip); the ring's
frequency must match the core's own tuning-curve bench (code 8, Vtune 0.6 V, tt) within
mixbench.F_TOL.  Reference: build/bench_detail.json when `make sim` wrote it in the 5 ps short
form (LEVEL=check); after the CI form the tuning bench is run here.

Planted fault (tests/faults/netlist.py cross_nets, on a copy of the deck that mixbench.deck_mix
writes, nothing committed): the 0 V sources VW0 and VW3 exchange their register net, so the
register's trim[0] drives the core's b3 and trim[3] its b0.  The register still shifts in and
outputs code 8, but the core sees 0001 = 1: the frequency check must fail it.  Its control is
the same deck copied by the same maker with apply=False (the deck unedited under a TEST CONTROL
title line), measured by the same mixbench.measure_run and verdicts: it must pass.  The control
is the deck itself (the test checks that its text after the title line is the deck's), so the
deck's run is the control's run: it is measured a second time, not simulated a second time.

Cost: two mixed-bench ngspice runs (the deck, the test bug) and, when the reference is run
here, the tuning bench, all in one ngspice.run_many (one ngspice per core).
The netlist conversion test takes under a second.
"""
import re
import time

import pytest

from faults import netlist as nf
from ringvco import glspice, mixbench as M
from ringvco import trimreg as T
from ringvco.ngspice import run_many


CASES = {"bug": True, "control": False}      # cross_nets apply=


@pytest.fixture(scope="module")
def short(tmp_path_factory):
    """The short mixed bench at tt, and the crossed-wire test bug and its control made from its
    deck, in one ngspice.run_many."""
    t0 = time.monotonic()
    detail = M.BUILD / "bench_detail.json"
    det = M.json.loads(detail.read_text()) if detail.is_file() else {}
    # the core gate's curves serve as the reference only in their 5 ps short form (make check);
    # after the CI form (10 ps, a window of codes) the bench runs its own reference
    ref = "json" if det.get("tt", {}).get("form") == "short" else "run"
    jobs, plan = M.prepare(["tt"], form="short", which="syn", ref=ref, tag="t_mix")
    tmp = tmp_path_factory.mktemp("mixfault")
    deck = tmp / "mix_tt.cir"
    deck.write_text({name: text for text, name, _ in jobs}[plan["runs"]["tt"]["register"]])
    copies = {}
    for label, apply in CASES.items():
        copies[label] = nf.cross_nets(deck, tmp / f"mix_cross_{label}.cir", "VW0", "VW3", 2, apply=apply)
    # the control is the deck, unedited: its run is the deck's (one circuit, run once)
    assert copies["control"].read_text().split("\n", 1)[1] == deck.read_text()
    names = {"bug": "t_mixcross_tt", "control": plan["runs"]["tt"]["register"]}
    # the two mixed runs first, then the reference
    mix = [j for j in jobs if j[1] == plan["runs"]["tt"]["register"]]
    jobs = mix + [(copies["bug"].read_text(), names["bug"], ("mix.txt",))] \
        + [j for j in jobs if j not in mix]
    dirs = run_many(jobs, label="t_mix")
    res = M.measure(plan, dirs)
    f_ref = M.references(plan, dirs)["tt"]
    cross = {k: M.measure_run(plan, "tt", dirs[names[k]], f_ref,
                              f"trim[0]/trim[3] wires crossed, {'TEST BUG' if CASES[k] else 'TEST CONTROL'}")
             for k in CASES}
    return dict(res=res, cross=cross, deck=deck, copies=copies, wall=time.monotonic() - t0)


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
    r = short["res"]["tt"]
    with capsys.disabled():
        print("\n" + M.report(short["res"]) + f"\ntest wall time {short['wall']:.0f} s")
    (s,) = r["segments"]
    assert s["code_read"] == 8, "the register did not output the shifted-in code"
    assert abs(s["df"]) <= M.F_TOL, r["fail"]
    assert not r["fail"], r["fail"]


def test_crossed_trim_wires_fail_and_their_control_passes(short, capsys):
    deck, bug, ctl = short["deck"], short["copies"]["bug"], short["copies"]["control"]
    first_bug, rest_bug = bug.read_text().split("\n", 1)
    first_ctl, rest_ctl = ctl.read_text().split("\n", 1)
    assert first_bug.startswith("* DELIBERATE TEST BUG") and first_ctl.startswith("* TEST CONTROL")
    assert rest_ctl == deck.read_text()                 # the control: the deck, unedited
    assert "VW0 b0 trim_3 0" in rest_bug and "VW3 b3 trim_0 0" in rest_bug
    b, c = short["cross"]["bug"], short["cross"]["control"]
    with capsys.disabled():
        print("\n" + M.report({"tt": b}) + "\n" + M.report({"tt": c}))
    (sb,), (sc,) = b["segments"], c["segments"]
    assert sb["code_read"] == 8 and sc["code_read"] == 8    # the register itself is right ...
    assert abs(sb["df"]) > M.F_TOL                           # ... the core runs at code 1's frequency
    assert any("tuning curve" in m for m in b["fail"]), b["fail"]
    assert not c["fail"], c["fail"]
