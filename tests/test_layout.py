"""Layout checks catch planted faults made at test time from the real generated layouts of the
stage (a mis-sized transistor; two poly shapes moved below minimum spacing; a finger count) and
of vco_core (Vtune shorted to VDD, an opened net, the guard ring deleted or untied); the ring's
phase routing is measured equal for all nodes.  The clean kit DRC, LVS and guard-ring verdicts
of every cell are the gates `make drc lvs guard-check`, which `make test` runs before pytest."""
import re
import pytest

from ringvco import layout, verify
from ringvco.xschem import netlist
from ringvco.cells import write_all


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    write_all()
    r = layout.build_stage()
    r["netlist"] = netlist("stage", lvs=True)
    r["tmp"] = tmp_path_factory.mktemp("layout")
    return r


def test_lvs_catches_missized_device(stage):
    bad = stage["tmp"] / "stage_missized.gds"
    x1 = stage["geom"]["xs"][3]             # column of MN1/MP1 (main inverter of inp)
    out = verify.klayout_script("plant_fault.py", gds=stage["gds"], out=bad, cell="stage",
                                fault="size", x=x1, dy=0.1)
    assert "MISSIZED" in out
    r = verify.lvs(bad, "stage", stage["netlist"], run_dir=stage["tmp"] / "lvs_bad",
                   fingers_too=False)
    assert not r["ok"] and "MISMATCH" in r["verdict"], r


def test_drc_catches_poly_spacing(stage):
    bad = stage["tmp"] / "stage_poly.gds"
    out = verify.klayout_script("plant_fault.py", gds=stage["gds"], out=bad, cell="stage", fault="poly")
    assert "-> 0.100 um" in out
    r = verify.drc(bad, "stage", run_dir=stage["tmp"] / "drc_bad", tables=("gatpoly",))
    assert not r["ok"]
    assert "Gat.b" in r["violations"], r["violations"]


@pytest.mark.parametrize("plan", ["over", "row"])
def test_ring_phase_routing_matched(plan):
    """Both ring floorplans (bus over the stages, the default; bus below them): every node
    the same track, three drops of one length, and vss shields on both sides."""
    name = "ring" if plan == layout.RING_PLAN else f"ring_{plan}"
    r = layout.build_ring(name=name, plan=plan)
    pr = verify.phase_routing(r["gds"], cell=name)
    assert sorted(pr) == sorted(layout.PHASES)
    assert verify.phase_routing_matched(pr), pr
    assert all(len(v["drops"]) == 3 for v in pr.values())


@pytest.mark.parametrize("plan", ["over", "row"])
def test_phase_routing_check_catches_unshielded_bus(monkeypatch, plan):
    """Planted fault: the bus without shields between the phase tracks (row: p_i beside n_i,
    the outer tracks with a shield on one side only; over: the four tracks of each half side
    by side) must fail the matched-routing check."""
    monkeypatch.setattr(layout, "SHIELD_EVERY_TRACK", False)
    r = layout.build_ring(name=f"ring_noshield_{plan}", plan=plan)
    pr = verify.phase_routing(r["gds"], cell=f"ring_noshield_{plan}")
    assert sorted(pr) == sorted(layout.PHASES)
    assert not verify.phase_routing_matched(pr)
    assert any(v["phase_above"] or v["phase_below"] for v in pr.values())


def test_finger_count_check_catches_ng(stage):
    """The kit compare merges fingers (total W only); our finger check must see ng."""
    bad = stage["tmp"] / "stage_ng6.spice"
    txt = stage["netlist"].read_text()
    assert " ng=12 " in txt
    bad.write_text(txt.replace(" ng=12 ", " ng=6 "))
    diffs = verify.finger_check(stage["gds"], "stage", bad, stage["tmp"] / "fingers_bad")
    assert len(diffs) == 1 and "schematic 6 finger(s), layout 12" in diffs[0], diffs


# ---------------------------------------------------------------- vco_core (issue 5, part 2)
# The layout is the one the layout gate of this build drew (build/layout/vco_core.gds), reused
# rather than drawn again; two faulted LVS ~7 s each, guard checks ~2 s each.
from ringvco import alayout
from ringvco.design import CORE
from ringvco.paths import BUILD


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    write_all()
    gds = BUILD / "layout" / "vco_core.gds"
    assert gds.is_file(), f"{gds} missing: run the layout gate first (make test does)"
    r = dict(gds=gds)
    tmp = tmp_path_factory.mktemp("core")
    # the faults are judged against a netlist with the DAC unit width the layout draws
    # (the nearest 10 nm grid width; the same as CORE['wu'] while that is on the grid,
    # which test_dac_unit_width_drawable holds)
    w, _ = alayout.unit_width()
    txt = netlist("vco_core", lvs=True).read_text()
    drawn = tmp / "vco_core_drawn.spice"
    drawn.write_text(txt.replace(f" w={CORE['wu']:.4g}u ", f" w={w:.4g}u "))
    r.update(tmp=tmp, netlist=drawn)
    return r


def _plant(core, fault, **kw):
    bad = core["tmp"] / f"vco_core_{fault}.gds"
    out = verify.klayout_script("plant_fault.py", gds=core["gds"], out=bad, cell="vco_core",
                                fault=fault, **kw)
    return bad, out


@pytest.mark.parametrize("fault,kw,mark", [("short", dict(a="vtune", b="vdd"), "SHORT vtune -> vdd"),
                                           ("open", {}, "OPEN via4")])
def test_lvs_catches_planted_short_and_open(core, fault, kw, mark):
    """Vtune shorted to VDD, and a net opened (one bus via removed): LVS must fail."""
    bad, out = _plant(core, fault, **kw)
    assert mark in out
    r = verify.lvs(bad, "vco_core", core["netlist"], run_dir=core["tmp"] / f"lvs_{fault}",
                   fingers_too=False)
    assert not r["ok"] and "MISMATCH" in r["verdict"], r


def test_guard_check_catches_deleted_ring(core):
    bad, out = _plant(core, "noguard")
    assert "NOGUARD" in out
    r = verify.guard_check(bad)
    assert not r["ok"] and not r["ring"], r


def test_guard_check_catches_untied_ring(core):
    bad, out = _plant(core, "untie")
    assert "UNTIE removed 1" in out
    r = verify.guard_check(bad)
    assert not r["ok"] and r["ring"] and not r["tied"], r


def test_dac_unit_width_drawable():
    """CORE['wu'] must lie on the kit generator's 10 nm finger grid (else LVS fails on W)."""
    w, off = alayout.unit_width()
    assert not off


def _split_netlist(txt, ns, llatch, lff):
    """The stage LVS netlist as a split stage in cells.stage() would be: main and ff
    inverters as ns parallel devices MN1_1.. of W/ns, latch at L=llatch and feed-forward at
    L=lff with the widths design.latch_widths() / ff_widths() give for them (W/L kept, on the
    10 nm grid)."""
    import re
    from ringvco.design import ff_widths, latch_widths
    wl = dict(zip("NP", latch_widths()))
    wf = dict(zip("NP", ff_widths()))
    out = []
    for ln in txt.splitlines():
        m = re.match(r"(M M[NP])([1-6]) (.*) w=([\d.]+)u l=([\d.]+)u (.*)$", ln.replace("MM", "M M", 1))
        if not m:
            out.append(ln)
            continue
        pre, k, nets, w, l, rest = m.groups()
        pre = pre.replace(" ", "")
        w = float(w)
        if k in "12":
            out += [f"{pre}{k}_{i + 1} {nets} w={w / ns:.4g}u l={l}u {rest}" for i in range(ns)]
        elif k in "34":
            out += [f"{pre}{k}_{i + 1} {nets} w={wf[pre[-1]] / ns:.4g}u l={lff:g}u {rest}"
                    for i in range(ns)]
        else:
            out.append(f"{pre}{k} {nets} w={wl[pre[-1]]:.4g}u l={llatch:g}u {rest}")
    return "\n".join(out) + "\n"


def test_stage_follows_nsplit_llatch(stage, monkeypatch):
    """The stage generator follows CORE['nsplit'], CORE['llatch'] and CORE['lff'] (pending
    stage changes): a check copy with nsplit=2, llatch=0.26, lff=0.24 (feed-forward W x 1.6; L on the 10 nm grid: 0.225 was drawn as 0.23)
    is LVS and finger clean against the split netlist.  Runtime ~12 s."""
    from ringvco.design import CORE
    monkeypatch.setitem(CORE, "nsplit", 2)
    monkeypatch.setitem(CORE, "llatch", 0.26)
    monkeypatch.setitem(CORE, "lff", 0.24)
    r = layout.build_stage(name="stage_split")
    assert r["magic_drc"] == 0
    net = stage["tmp"] / "stage_split.spice"
    txt = stage["netlist"].read_text().replace(".subckt stage ", ".subckt stage_split ")
    net.write_text(_split_netlist(txt, 2, 0.26, 0.24))
    assert "MMN1_2 " in net.read_text() and "l=0.26u" in net.read_text()
    assert re.search(r"^MMP3_2 .* w=2.4u l=0.24u", net.read_text(), re.M)
    v = verify.lvs(r["gds"], "stage_split", net, run_dir=stage["tmp"] / "lvs_split")
    assert v["ok"], v["verdict"]


def test_drc_gate_gives_each_klayout_run_one_thread():
    """The kit deck left alone runs os.cpu_count() threads per KLayout process, whatever CPUs
    the run was given; the DRC gates (`make drc` and `make reg-drc`, run by `make test` before
    pytest) pass one.  Read from the logs the gates' KLayout runs wrote, for every cell of the
    Makefile's list and the register macro: a cell with no log, or logs that name no thread
    count, fail here."""
    from ringvco.paths import BUILD, ROOT
    from ringvco import trimreg
    mk = (ROOT / "Makefile").read_text()
    cells = re.search(r"^LAYOUT_CELLS := (.+)$", mk, re.M).group(1).split()
    assert cells
    runs = {c: sorted((BUILD / "verify" / c / "drc").glob(f"{c}_{c}_*.log")) for c in cells}
    runs[trimreg.TOP] = sorted((trimreg.OUT / "drc").glob("*.log"))
    for cell, logs in runs.items():
        assert logs, f"{cell}: no KLayout log of the DRC gate"
        counts = []
        for log in logs:
            counts += re.findall(r"[Ww]ill use (\d+) thread\(s\)", log.read_text(errors="replace"))
        assert counts, f"{cell}: no thread count in {len(logs)} KLayout log(s)"
        assert set(counts) == {"1"}, (cell, sorted(set(counts)))
