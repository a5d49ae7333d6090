"""Layout checks catch planted faults made at test time in copies of the layouts the layout gate
drew (tests/faults): on the stage, a mis-sized transistor and a finger count (LVS with the
finger and port checks) and two poly shapes moved below minimum spacing (the full kit DRC
deck); on the ring, the bus without its shields (the phase-routing check); on vco_core, Vtune
shorted to VDD and an opened net (LVS) and the guard ring deleted or untied (guard check).
Every bug has its control, the same copy made the same way but unedited, which must pass the
same gate; bug and control run side by side (env.jobs() at a time).  The clean kit DRC, LVS and guard-ring verdicts
of every cell are the gates `make drc lvs guard-check`, which `make test` runs before pytest."""
import re

import blocks
import pytest
from faults import layout as fl, netlist as fn

from ringvco import layout, verify
from ringvco.xschem import netlist


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    return blocks.built("stage", tmp_path_factory)


def test_lvs_catches_missized_device(stage):
    """Device MN1's kit cell copied with its Activ 0.1 um longer (drawn wider): the LVS gate
    (kit compare, fingers, port order) must fail and name W; the copy unedited must pass."""
    x1 = stage["geom"]["xs"][3]             # column of MN1/MP1 (main inverter of inp)
    res = blocks.lvs_pair(stage, "size", blocks.plant_gds(stage, "size", x=x1, dy=0.1))
    blocks.check_pair(res, "MISMATCH", "differs in W")


def test_finger_count_check_catches_ng(stage):
    """The kit compare merges fingers (total W only); the finger check of the LVS gate must
    see ng=12 -> 6 (total W kept), and the unedited copy pass."""
    assert " ng=12 " in stage["netlist"].read_text()

    def make(apply, d):
        return stage["gds"], fn.fingers(stage["netlist"], d / "stage.spice", apply=apply)
    res = blocks.lvs_pair(stage, "ng", make)
    blocks.check_pair(res, "FINGER COUNT", "schematic 6 finger(s), layout 12")
    assert "MISMATCH" not in res["bug"]["verdict"].split(";")[0], res["bug"]["verdict"]


def test_drc_catches_poly_spacing(stage):
    """Two dummy gate poly shapes moved to 0.10 um apart: the full kit DRC deck (the gate's)
    must report Gat.b; the copy made the same way, unmoved, must be clean."""
    def one(apply):
        d = stage["tmp"] / "poly" / ("bug" if apply else "control")
        out = d / "stage.gds"
        line = fl.plant(stage["gds"], out, "stage", "poly", apply=apply)
        r = verify.drc(out, "stage", run_dir=d / "drc", mp=1)
        return line, r
    (lb, bug), (lc, ctl) = blocks.side_by_side(one, (True, False))
    assert "-> 0.100 um" in lb and lc.startswith("CONTROL"), (lb, lc)
    assert ctl["ok"], ctl["violations"]
    assert not bug["ok"] and "Gat.b" in bug["violations"], bug["violations"]


@pytest.mark.parametrize("what", ["emptied", "missing", "zero bytes"])
def test_drc_of_an_empty_or_missing_layout_is_a_named_fail(stage, what):
    """The kit deck on a cell with nothing in it reports no violation: the DRC gate must
    name the input as the failure instead (a missing or 0-byte GDS likewise)."""
    import klayout.db as kdb
    d = stage["tmp"] / f"drc_{what.replace(' ', '_')}"
    d.mkdir()
    gds = d / "stage.gds"
    if what == "emptied":
        ly = kdb.Layout()
        ly.read(str(stage["gds"]))
        ly.cell("stage").clear()
        ly.write(str(gds))
    elif what == "zero bytes":
        gds.write_bytes(b"")
    r = verify.drc(gds, "stage", run_dir=d / "drc", mp=1)
    assert not r["ok"] and r["input"], r
    assert {"emptied": "holds no shapes", "missing": "missing", "zero bytes": "empty"}[what] in r["input"], r


# ---------------------------------------------------------------- ring phase routing
@pytest.fixture(scope="module")
def rings(tmp_path_factory):
    """Both ring floorplans: the default one as the layout gate drew it, the other drawn
    here once (it is not a product cell)."""
    out = {}
    for plan in layout.RING_PLANS:
        if plan == layout.RING_PLAN:
            out[plan] = blocks.built("ring", tmp_path_factory, netlist=False)
        else:
            r = layout.build_ring(name=f"ring_{plan}", plan=plan)
            out[plan] = {"cell": f"ring_{plan}", "gds": r["gds"], "geom": r["geom"],
                         "tmp": tmp_path_factory.mktemp(f"ring_{plan}")}
    return out


@pytest.mark.parametrize("plan", ["over", "row"])
def test_ring_phase_routing_matched(rings, plan):
    """Both ring floorplans (bus over the stages, the default; bus below them): every node
    the same track, three drops of one length, and vss shields on both sides."""
    r = rings[plan]
    pr = verify.phase_routing(r["gds"], cell=r["cell"])
    assert sorted(pr) == sorted(layout.PHASES)
    assert verify.phase_routing_matched(pr), pr
    assert all(len(v["drops"]) == 3 for v in pr.values())


@pytest.mark.parametrize("plan", ["over", "row"])
def test_phase_routing_check_catches_unshielded_bus(rings, plan):
    """The vss shields between the phase tracks removed from a copy (the outermost two
    stay): the matched-routing check must fail, every node having lost a shield beside it;
    the copy made the same way with the shields kept must pass."""
    r = rings[plan]
    tl = 67 if r["geom"]["pin_layer"] == "metal5" else 30

    def one(apply):
        out = r["tmp"] / ("bug" if apply else "control") / f"{r['cell']}.gds"
        line = fl.plant(r["gds"], out, r["cell"], "noshield", apply=apply, tl=tl)
        return line, verify.phase_routing(out, cell=r["cell"])
    (lb, bug), (lc, ctl) = blocks.side_by_side(one, (True, False))
    assert lb.startswith("PLANTED") and lc.startswith("CONTROL"), (lb, lc)
    assert sorted(ctl) == sorted(bug) == sorted(layout.PHASES)
    assert verify.phase_routing_matched(ctl), ctl
    assert not verify.phase_routing_matched(bug)
    # every node lost a shield beside it: a phase node, or another gap, on one side at least
    assert all(v["phase_above"] or v["phase_below"]
               or (v["gap_above"], v["gap_below"]) != (ctl[k]["gap_above"], ctl[k]["gap_below"])
               for k, v in bug.items()), bug


# ---------------------------------------------------------------- vco_core (issue 5, part 2)
from ringvco import alayout  # noqa: E402


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    return blocks.built("vco_core", tmp_path_factory)


@pytest.mark.parametrize("fault,kw,mark", [("short", dict(a="vtune", b="vdd"), "shorted to vdd"),
                                           ("open", {}, "via4")])
def test_lvs_catches_planted_short_and_open(core, fault, kw, mark):
    """Vtune shorted to VDD, and a net opened (one bus via removed): the LVS gate must fail;
    the copies made the same way, unedited, must pass."""
    res = blocks.lvs_pair(core, fault, blocks.plant_gds(core, fault, **kw))
    assert mark in res["bug"]["made"], res["bug"]["made"]
    blocks.check_pair(res, "MISMATCH")


@pytest.mark.parametrize("fault,verdict", [("noguard", lambda r: not r["ring"]),
                                           ("untie", lambda r: r["ring"] and not r["tied"])])
def test_guard_check_catches_deleted_or_untied_ring(core, fault, verdict):
    """The guard ring deleted, or its metal1 tie to vss removed: the guard check must fail
    on the right term; the copy made the same way, unedited, must pass."""
    def one(apply):
        out = core["tmp"] / fault / ("bug" if apply else "control") / "vco_core.gds"
        line = fl.plant(core["gds"], out, "vco_core", fault, apply=apply)
        return line, verify.guard_check(out)
    (lb, bug), (lc, ctl) = blocks.side_by_side(one, (True, False))
    assert ctl["ok"], ctl
    assert not bug["ok"] and verdict(bug), bug
    if fault == "untie":
        assert "1 metal1 tie" in lb, lb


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
    v = verify.lvs(r["gds"], "stage_split", net, run_dir=stage["tmp"] / "lvs_split", symbol="stage")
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
