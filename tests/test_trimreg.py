"""Serial trim register: RTL and gate-level benches pass, planted faults are caught,
and REG_FUNC is written so the spec checker reads it.

Every planted fault is a copy made by a maker of tests/faults (first line, or for a GDS the
library name: DELIBERATE TEST BUG); each has a control, the same copy made by the same maker
unedited (TEST CONTROL), which must pass the gate that the bug must fail.  Controls that are
one circuit (the three LVS makers' unedited CDL copies) run once (blocks.one_run_per_circuit);
bugs and controls run side by side (env.jobs() at a time).

RTL/gate level: a few seconds (Icarus + Yosys). The routed-macro checks (DRC/LVS with
planted faults) need the macro of `make reg-pnr` and the gate CDL of `make reg-lvs`, which
`make test` builds first; a missing macro fails, it is not skipped.
"""
import re
import subprocess
import sys

import blocks
import pytest

from conftest import ROOT
from faults import gds as gf, netlist as nf, verilog as vf
from ringvco import trimreg as T

FAULTS = ROOT / "build" / "treg" / "faults"


@pytest.fixture(scope="module")
def netlist():
    return T.synthesize(T.RTL, FAULTS.parent / "test_syn.v")


def test_rtl_bench_passes():
    ok, msg = T.simulate([T.RTL], "test_rtl", gate_level=False)
    assert ok, msg


def test_synthesis_uses_only_kit_cells(netlist):
    import re
    cells = set(re.findall(r"^\s*(sg13g2_\w+)\s", netlist.read_text(), re.M))
    lib = T.liberty()
    assert str(lib).startswith(str(T.env.kit_dir())), "liberty must come from the kit"
    libtext = lib.read_text()
    missing = [c for c in cells if f"cell ({c})" not in libtext and f'cell ("{c}")' not in libtext]
    assert cells and not missing, missing
    assert any(c.startswith("sg13g2_df") for c in cells), "no flip-flop mapped"


def test_gate_level_bench_passes(netlist):
    ok, msg = T.simulate([netlist], "test_gl", gate_level=True)
    assert ok, msg


STROBE = ("always @(negedge sen or negedge rst_n)", "always @(posedge sclk or negedge rst_n)",
          "shadow register clocked by sclk instead of the falling sen strobe")


@pytest.mark.parametrize("apply", [True, False], ids=["bug", "control"])
def test_planted_rtl_fault_latch_strobe_ignored(apply):
    """Shadow register clocked by sclk instead of the sen load strobe: the trim would move
    while a frame is shifted, and the bench must fail; the control copy (same maker, unedited)
    must pass it."""
    copy = vf.replace_once(T.RTL, FAULTS / f"trimreg_no_strobe_{'bug' if apply else 'control'}.v",
                           *STROBE, apply=apply)
    assert copy.read_text().startswith("// DELIBERATE TEST BUG" if apply else "// TEST CONTROL")
    ok, msg = T.simulate([copy], f"fault_rtl_{'bug' if apply else 'control'}", gate_level=False)
    if apply:
        assert not ok and "FAIL" in msg, f"planted RTL fault not caught: {msg}"
    else:
        assert ok, f"control copy of the RTL fails the bench: {msg}"


@pytest.mark.parametrize("apply", [True, False], ids=["bug", "control"])
def test_planted_netlist_fault_crossed_wires(netlist, apply):
    """Two flip-flop D inputs swapped in the synthesised netlist: the gate-level bench must
    fail; the control copy must pass it."""
    copy, what = vf.crossed_d(netlist, FAULTS / f"trimreg_syn_crossed_{'bug' if apply else 'control'}.v",
                              apply=apply)
    body = copy.read_text().split("\n", 1)[1]
    assert (body != netlist.read_text()) == apply
    ok, msg = T.simulate([copy], f"fault_gl_{'bug' if apply else 'control'}", gate_level=True)
    if apply:
        assert not ok, f"planted netlist fault ({what}) not caught: {msg}"
    else:
        assert ok, f"control copy of the netlist ({what}, unedited) fails the bench: {msg}"


def _check(results):
    return subprocess.run([sys.executable, "-m", "ringvco.check", "--source", "schematic",
                           "--blocks", "treg", "--results", str(results), "--unmet", "none",
                           "--report", str(results.with_suffix(".md"))],
                          cwd=ROOT, capture_output=True, text=True)


def test_reg_func_result_is_read_by_the_checker(tmp_path):
    good = T.write_result(True, True, tmp_path / "treg.csv")
    p = _check(good)
    assert p.returncode == 0, p.stdout + p.stderr
    assert re.search(r"^PASS\s+REG_FUNC", p.stdout, re.M), p.stdout
    bad = T.write_result(True, False, tmp_path / "treg_bad.csv")
    p = _check(bad)
    assert p.returncode == 1 and re.search(r"^FAIL\s+REG_FUNC", p.stdout, re.M), p.stdout


@pytest.fixture(autouse=False)
def _routed_macro():
    # `make test` builds the macro first (reg-pnr); a missing macro is a failure, not a skip
    gds = T.ORFS_RES / "6_final.gds"
    assert gds.is_file(), f"routed macro {gds} not built: run `make reg-pnr` (make test does)"


routed = pytest.mark.usefixtures("_routed_macro")

GATE_CDL = T.OUT / "lvs" / f"{T.TOP}.cdl"       # the schematic of the gate `make reg-lvs`
LVS_CASES = ("w_bug", "l_bug", "size_control", "swap_bug", "swap_control", "short_bug",
             "short_control")


def _instantiated_masters(text: str) -> set[str]:
    """The masters that `.SUBCKT trimreg` of the CDL instantiates."""
    used, inside = set(), False
    for ln in T._joined(text):
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == T.TOP
        elif t[0].lower().startswith(".ends"):
            inside = False
        elif inside and t[0][0] in "Xx":
            used.add(t[-1])
    return used


def _size_site(text: str) -> tuple[str, str]:
    """(subckt, device) of the first m=1 MOS device of a standard-cell master that the macro
    instantiates, with a device line found once in the CDL (size_step's condition)."""
    used = _instantiated_masters(text)
    joined = "\n".join(T._joined(text)) + "\n"
    for sub, line in nf.mos_lines(text):
        if sub in used and sub != T.TOP and joined.count(line) == 1 \
                and not re.search(r"\bm=(?!1\b)\S+", line, re.I):
            return sub, line.split()[0]
    pytest.fail(f"no m=1 MOS device with a unique line in an instantiated master of {GATE_CDL}")


@pytest.fixture(scope="module")
def lvs_runs():
    """LVS damage cases and their controls on copies of the gate's CDL, each in its own
    run_dir, two LVS runs at a time: {case: (copy, what, ok, verdict)}."""
    assert (T.ORFS_RES / "6_final.gds").is_file(), \
        f"routed macro {T.ORFS_RES / '6_final.gds'} not built: run `make reg-pnr` (make test does)"
    assert GATE_CDL.is_file(), f"{GATE_CDL} missing: run `make reg-lvs` (make test does) first"
    text = GATE_CDL.read_text()
    sub, dev = _size_site(text)
    d = FAULTS / "lvs_cases"
    copies = {
        "w_bug": nf.size_step(GATE_CDL, d / "w_bug.cdl", "w", device=dev, subckt=sub),
        "l_bug": nf.size_step(GATE_CDL, d / "l_bug.cdl", "l", device=dev, subckt=sub),
        "size_control": nf.size_step(GATE_CDL, d / "size_control.cdl", "w", device=dev, subckt=sub,
                                     apply=False),
        "swap_bug": nf.swap_ports(GATE_CDL, d / "swap_bug.cdl", T.TOP),
        "swap_control": nf.swap_ports(GATE_CDL, d / "swap_control.cdl", T.TOP, apply=False),
        # inv_1 pins: Y A VDD VSS; net 1 is the output Y
        "short_bug": nf.tie_pin(GATE_CDL, d / "short_bug.cdl", "sg13g2_inv_1", 1, "VSS"),
        "short_control": nf.tie_pin(GATE_CDL, d / "short_control.cdl", "sg13g2_inv_1", 1, "VSS",
                                    apply=False),
    }

    def run(case):
        return T.lvs(cdl=copies[case], run_dir=d / f"run_{case}")

    runs = blocks.one_run_per_circuit({k: copies[k] for k in LVS_CASES}, run)
    return {k: (copies[k], copies[k].read_text().splitlines()[0], ok, verdict, src)
            for k, (src, (ok, verdict)) in runs.items()}


@routed
@pytest.mark.parametrize("case", LVS_CASES)
def test_routed_macro_lvs_damage_case(lvs_runs, case):
    """Each test bug on a copy of the gate's CDL fails the register LVS (kit compare + port
    order) and its verdict names what is wrong; each control copy (same maker, unedited)
    passes it."""
    copy, first, ok, verdict, src = lvs_runs[case]
    assert src == case if not case.endswith("_control") else src.endswith("_control"), src
    if case.endswith("_control"):
        assert first.startswith("* TEST CONTROL"), first
        assert ok, f"control copy {copy.name} fails LVS: {verdict}"
        assert "PASS (netlists match)" in verdict and "port order PASS" in verdict, verdict
        return
    assert first.startswith("* DELIBERATE TEST BUG"), first
    assert not ok, f"planted LVS fault not caught ({first}): {verdict}"
    if case == "w_bug":
        assert "differs in W" in verdict, verdict
    elif case == "l_bug":
        assert "differs in L" in verdict, verdict
    elif case == "swap_bug":
        # the kit compare matches the top pins by name: only the port-order check sees it
        assert "port order FAIL" in verdict, verdict
        assert "position 1: CDL div4_en, layout buf_en" in verdict, verdict
        assert "position 2: CDL buf_en, layout div4_en" in verdict, verdict
    elif case == "short_bug":
        assert "FAIL (netlists do not match)" in verdict, verdict


@routed
def test_gate_cdl_port_order_matches_the_layout():
    """The gate's CDL (write_cdl) lists the DEF signal pins in DEF order, then VSS VDD."""
    ok, msg = T.port_order(GATE_CDL)
    assert ok, msg
    pins = T.def_signal_pins((T.ORFS_RES / "6_final.def").read_text())
    assert T.cdl_ports(GATE_CDL.read_text()) == pins + ["VSS", "VDD"]
    assert sorted(pins) == sorted(T.rtl_ports(T.RTL.read_text()))


@routed
def test_lvs_without_its_inputs_fails_by_name(tmp_path):
    """A 0-byte CDL, a CDL without `.SUBCKT trimreg` and a missing GDS each fail by name
    before the deck runs (no run log written)."""
    empty = tmp_path / "empty.cdl"
    empty.write_bytes(b"")
    ok, msg = T.lvs(cdl=empty, run_dir=tmp_path / "r1")
    assert not ok and "CDL" in msg and "empty" in msg, msg
    other = tmp_path / "other.cdl"
    other.write_text(".SUBCKT trimreg_x a b\n.ENDS\n")
    ok, msg = T.lvs(cdl=other, run_dir=tmp_path / "r2")
    assert not ok and "no .SUBCKT trimreg line" in msg, msg
    ok, msg = T.lvs(gds=tmp_path / "none.gds", cdl=GATE_CDL, run_dir=tmp_path / "r3")
    assert not ok and "GDS" in msg and "missing" in msg, msg
    for r in ("r1", "r2", "r3"):
        assert not (tmp_path / r / "run.log").exists()


@pytest.fixture(scope="module")
def drc_runs():
    """The planted Metal1 width and its control through the register DRC gate, side by side."""
    gds = T.ORFS_RES / "6_final.gds"
    assert gds.is_file(), f"routed macro {gds} not built: run `make reg-pnr` (make test does)"

    def one(apply):
        tag = "bug" if apply else "control"
        copy, what = gf.metal1_square(gds, FAULTS / f"trimreg_m1_width_{tag}.gds", T.TOP, apply=apply)
        return copy, what, T.drc(gds=copy, run_dir=FAULTS / f"drc_{tag}" / "drc")
    return dict(zip((True, False), blocks.side_by_side(one, (True, False))))


@routed
@pytest.mark.parametrize("apply", [True, False], ids=["bug", "control"])
def test_routed_macro_planted_width_fails_drc(drc_runs, apply):
    """A 0.10 um Metal1 square (below the minimum width), alone in the macro's corner, on a GDS
    copy must fail the full DRC gate; the control copy (same maker, unedited) must pass it."""
    copy, what, (ok, msg) = drc_runs[apply]
    assert gf.read_libname(copy).startswith("DELIBERATE TEST BUG" if apply else "TEST CONTROL")
    if apply:
        assert not ok, f"planted DRC fault ({what}) not caught: {msg}"
        assert "violation marker" in msg and not msg.startswith("0 "), msg
    else:
        assert ok, f"control copy of the GDS fails DRC: {msg}"


def test_routed_netlist_bench_runs_by_order_and_fails_without_the_netlist(tmp_path, monkeypatch, capsys):
    """`make reg-gl-routed` (a verification gate of `make gates`) runs the bench on the routed
    netlist; with no routed netlist it fails by name instead of quietly passing on the
    synthesised one, and `gl-sim` never picks the routed one by file times."""
    mk = (ROOT / "Makefile").read_text()
    assert "reg-gl-routed" in re.search(r"^VERIFY := (.*)$", mk, re.M).group(1).split()
    monkeypatch.setattr(T, "ORFS_RES", tmp_path / "none")
    monkeypatch.setattr(T, "TIMINGS", tmp_path / "timings.csv")
    assert T.main(["gl-routed"]) == 1
    assert "6_final.v missing" in capsys.readouterr().out
    src = (ROOT / "ringvco" / "trimreg.py").read_text()
    assert "st_mtime" not in src and "st_mtime" not in (ROOT / "ringvco" / "mixbench.py").read_text()
