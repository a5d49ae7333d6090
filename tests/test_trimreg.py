"""Serial trim register: RTL and gate-level benches pass, planted faults are caught,
and REG_FUNC is written so the spec checker reads it.

RTL/gate level: a few seconds (Icarus + Yosys). The routed-macro checks (DRC/LVS with
planted faults) need the macro of `make reg-pnr`, which `make test` builds first
(PnR ~80 s, DRC ~30 s, LVS ~6 s on 2 cores); a missing macro fails, it is not skipped.
"""
import re
import subprocess
import sys

import pytest

from conftest import ROOT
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


def test_planted_rtl_fault_latch_strobe_ignored():
    """Shadow register clocked by sclk instead of the sen load strobe: the trim would
    move while a frame is shifted. The bench must fail."""
    FAULTS.mkdir(parents=True, exist_ok=True)
    src = T.RTL.read_text()
    old = "always @(negedge sen or negedge rst_n)"
    assert src.count(old) == 1, "fault site not found in rtl/trimreg.v"
    bad = FAULTS / "trimreg_no_strobe.v"
    bad.write_text(src.replace(old, "always @(posedge sclk or negedge rst_n)"))
    ok, msg = T.simulate([bad], "fault_rtl", gate_level=False)
    assert not ok, f"planted RTL fault not caught: {msg}"
    assert "FAIL" in msg


def test_planted_netlist_fault_crossed_wires(netlist):
    """Two flip-flop D inputs swapped in the synthesised netlist: the bench must fail."""
    FAULTS.mkdir(parents=True, exist_ok=True)
    bad = FAULTS / "trimreg_syn_crossed.v"
    what = T.plant_netlist_fault(netlist, bad)
    assert bad.read_text() != netlist.read_text()
    ok, msg = T.simulate([bad], "fault_gl", gate_level=True)
    assert not ok, f"planted netlist fault ({what}) not caught: {msg}"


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


@routed
def test_routed_macro_planted_short_fails_lvs():
    """The clean LVS of the routed macro is the gate `make reg-lvs` (run before pytest); its
    schematic netlist, with one instance's output tied to VSS, must fail."""
    good = T.OUT / "lvs" / f"{T.TOP}.cdl"
    assert good.is_file(), f"{good} missing: run `make reg-lvs` (make test does) first"
    cdl = good.read_text().splitlines()
    for i, line in enumerate(cdl):
        if line.startswith("X") and line.rstrip().endswith("sg13g2_inv_1"):
            f = line.split()
            f[1] = "VSS"        # inv_1 pins: Y A VDD VSS
            cdl[i] = " ".join(f)
            break
    else:
        pytest.fail("no sg13g2_inv_1 instance in the routed netlist")
    bad = FAULTS / "trimreg_short.cdl"
    bad.write_text("\n".join(cdl) + "\n")
    ok, msg = T.lvs(cdl=bad, run_dir=FAULTS / "lvs_bad")
    assert not ok, f"planted LVS fault not caught: {msg}"


@routed
def test_routed_macro_planted_width_fails_drc():
    """The clean DRC of the routed macro is the gate `make reg-drc`; a 0.10 um Metal1 square
    (below the minimum width) in the macro's corner must fail."""
    bad = FAULTS / "trimreg_m1_width.gds"
    script = (f"import klayout.db as db\n"
              f"ly = db.Layout(); ly.read({str(T.ORFS_RES / '6_final.gds')!r})\n"
              f"top = ly.cell({T.TOP!r}); l = ly.layer(8, 0)\n"
              f"top.shapes(l).insert(db.DBox(0.3, 0.3, 0.4, 0.4))\n"
              f"ly.write({str(bad)!r})\n")
    subprocess.run([T._python_klayout(), "-c", script], check=True)
    ok, msg = T.drc(gds=bad, run_dir=FAULTS / "drc_bad")
    assert not ok, f"planted DRC fault not caught: {msg}"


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
