"""LVS fails on one manufacturing-grid step and on swapped ports, for every laid-out cell.

For stage3, ring3, vco_core, buf50, div4 and amux, copies of the schematic netlist that the LVS
gate compared (build/netlist_lvs/<cell>.spice, against the one layout the layout gate built)
are damaged (tests/faults/netlist.py): one device's W 5 nm wider, one device's L 5 nm longer
(5 nm is the kit's manufacturing grid; the kit's LVS deck sets no W/L tolerance for the MOS
devices, docs/layout.md "LVS tolerance"), and the first two ports of the .subckt line swapped.
Each copy runs through the LVS gate's own entry point (ringvco.verify.lvs: the kit compare,
the finger check and the port-order check) and must fail it, with the property (W, L) or the
swapped ports named in the verdict.  Each maker's control, the same copy made the same way
but unedited (same file name, another folder), must pass the same gate; a case whose control
fails is not a test.  The two makers' controls of a cell are one circuit (the netlist unedited,
only their header lines differ): both are made and compared, and the gate runs once on the
first (blocks.one_run_per_circuit).  The register macro's cases are in tests/test_trimreg.py.
The runs go side by side (env.jobs() at a time), all from one module fixture."""
import re

import blocks
import pytest
from faults import netlist as fn

from ringvco import verify

CELLS = ("stage3", "ring3", "vco_core", "buf50", "div4", "amux")
CASES = ("w", "l", "ports", "size_control", "ports_control")


def _make(cell, src, kind, d):
    dst = d / f"{cell}.spice"
    if kind in ("w", "l"):
        return fn.size_step(src, dst, kind)
    if kind == "size_control":
        return fn.size_step(src, dst, "w", apply=False)
    if kind == "ports":
        return fn.swap_ports(src, dst, cell)
    if kind == "ports_control":
        return fn.swap_ports(src, dst, cell, apply=False)
    raise ValueError(kind)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cells = {c: blocks.built(c, tmp_path_factory) for c in CELLS}

    def renamed(_):
        """The layout unedited under another file name (the kit names its outputs after the
        file): the gate must still pass, the finger check reading the kit's names."""
        import shutil
        b = cells["ring3"]
        d = b["tmp"] / "renamed"
        d.mkdir()
        gds = d / "copy_of_ring3.v2.gds"
        shutil.copy(b["gds"], gds)
        shutil.copy(b["mag"], gds.with_suffix(".mag"))
        return verify.lvs(gds, "ring3", b["netlist"], run_dir=d / "lvs")
    copies = {(c, k): _make(c, cells[c]["netlist"], k, cells[c]["tmp"] / k) for c in CELLS for k in CASES}

    def one(job):
        if job == ("ring3", "renamed"):
            return renamed(job)
        cell, kind = job
        b, net = cells[cell], copies[job]
        return verify.lvs(b["gds"], cell, net, run_dir=b["tmp"] / kind / "lvs", mag=b["mag"])
    runs = blocks.one_run_per_circuit(copies, one, extra=[("ring3", "renamed")])
    res = {}
    for job, (src, r) in runs.items():
        res[job] = dict(r, first=copies[job].read_text().splitlines()[0] if job in copies else "",
                        run_of=src)
    return res


def test_layout_under_another_file_name_passes(runs):
    r = runs["ring3", "renamed"]
    assert r["ok"], r["verdict"]
    assert "finger counts (ng) match" in r["verdict"]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("kind", ["size_control", "ports_control"])
def test_control_copy_passes_lvs(runs, cell, kind):
    """Each maker's control passes; the two are one circuit (the LVS gate ran on the first)."""
    r = runs[cell, kind]
    assert r["run_of"] in ((cell, "size_control"), (cell, kind)), r["run_of"]
    assert r["first"].startswith("* TEST CONTROL"), r["first"]
    assert r["ok"], r["verdict"]
    assert "port order = symbol = layout" in r["verdict"] and "finger counts (ng) match" in r["verdict"]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("kind,prop", [("w", "W"), ("l", "L")])
def test_one_grid_step_fails_lvs(runs, cell, kind, prop):
    """One device's W (L) 5 nm larger: the kit compare must fail and the verdict must name the
    device pair that differs in that property."""
    r = runs[cell, kind]
    assert r["run_of"] == (cell, kind), r["run_of"]          # a bug is never taken for another copy
    assert r["first"].startswith("* DELIBERATE TEST BUG") and f"{prop} " in r["first"], r["first"]
    assert not r["ok"], r["verdict"]
    assert "MISMATCH" in r["verdict"], r["verdict"]
    assert re.search(rf"device differs in [A-Z, ]*\b{prop}\b", r["verdict"]), r["verdict"]


@pytest.mark.parametrize("cell", CELLS)
def test_swapped_ports_fail_lvs(runs, cell):
    """The first two ports of the .subckt line swapped: the kit compare matches top-level pins
    by name and passes; the port-order check must fail and name both ports."""
    r = runs[cell, "ports"]
    assert r["run_of"] == (cell, "ports"), r["run_of"]
    m = re.search(r"ports (\S+) and (\S+) swapped", r["first"])
    assert m and r["first"].startswith("* DELIBERATE TEST BUG"), r["first"]
    assert not r["ok"], r["verdict"]
    assert "PORT ORDER MISMATCH" in r["verdict"], r["verdict"]
    a, b = m.groups()
    assert f"1: {b} where the symbol has {a}" in r["verdict"], r["verdict"]
    assert f"2: {a} where the symbol has {b}" in r["verdict"], r["verdict"]


@pytest.mark.parametrize("what", ["empty netlist", "missing netlist", "emptied layout", "missing layout"])
def test_missing_or_empty_input_is_a_named_fail(tmp_path, what):
    """A 0-byte or missing netlist, a GDS whose cell holds no shapes, or a missing GDS: the
    LVS gate gives a named FAIL before any tool runs, not a traceback or a pass."""
    import klayout.db as kdb
    b = blocks.built("ring3")
    gds, net = b["gds"], b["netlist"]
    if what == "empty netlist":
        net = tmp_path / "ring3.spice"
        net.write_text("")
    elif what == "missing netlist":
        net = tmp_path / "none.spice"
    elif what == "emptied layout":
        ly = kdb.Layout()
        ly.read(str(b["gds"]))
        ly.cell("ring3").clear()            # its shapes and instances
        gds = tmp_path / "ring3.gds"
        ly.write(str(gds))
    else:
        gds = tmp_path / "none.gds"
    r = verify.lvs(gds, "ring3", net, run_dir=tmp_path / "lvs", mag=b["mag"])
    assert not r["ok"] and r["verdict"].startswith("NO VERDICT (input)"), r["verdict"]
    word = {"empty netlist": "empty", "missing netlist": "missing", "emptied layout": "holds no shapes",
            "missing layout": "missing"}[what]
    assert word in r["verdict"], r["verdict"]


def test_deck_sets_no_mos_tolerance_and_docs_say_so():
    """The tolerance stated in docs/layout.md is read from the kit's LVS deck: its only
    parameter tolerances (EqualDeviceParameters) are for inductors and diodes, none for the
    MOS classes; KLayout then compares W and L of the MOS devices without tolerance."""
    from ringvco import env
    from ringvco.paths import ROOT
    deck = env.kit_dir() / "libs.tech" / "klayout" / "tech" / "lvs"
    files = [deck / "sg13g2.lvs", *sorted((deck / "rule_decks").glob("*.lvs"))]
    assert len(files) > 10, files
    hits = []
    for f in files:
        t = f.read_text(errors="replace")
        hits += [(f.name, m.group(0)) for m in re.finditer(r"EqualDeviceParameters::new\(parameter_id\('(\w+)'\)", t)]
        assert not re.search(r"^\s*tolerance\s*\(", t, re.M), f"{f.name}: a tolerance() statement"
        assert "PARAM_W" not in t and "PARAM_L" not in t, f"{f.name}: a MOS parameter tolerance"
    assert sorted({h[1].split("'")[1] for h in hits}) == ["A", "P", "d", "s", "w"], hits
    doc = (ROOT / "docs" / "layout.md").read_text()
    sec = doc[doc.index("## LVS tolerance"):]
    assert "no W or L tolerance" in sec and "5 nm" in sec


def _swap_mag_ports(src, dst, a, b, apply=True):
    """A copy of a Magic view with the port numbers of labels a and b exchanged (a deliberate
    test bug in its first line); apply=False: the same copy, unedited (the control)."""
    lines = src.read_text().splitlines()
    num, last = {}, None
    for i, ln in enumerate(lines):
        t = ln.split()
        if t and t[0] in ("rlabel", "flabel"):
            last = t[-1]
        elif t and t[0] == "port" and last in (a, b):
            num[last] = (i, t)
    assert set(num) == {a, b}, num
    if apply:
        (ia, ta), (ib, tb) = num[a], num[b]
        ta[1], tb[1] = tb[1], ta[1]
        lines[ia], lines[ib] = " ".join(ta), " ".join(tb)
    head = (f"# DELIBERATE TEST BUG: port numbers of {a} and {b} exchanged" if apply
            else f"# TEST CONTROL: the same copy, port numbers of {a} and {b} left")
    # a Magic view starts with its "magic" line: the header follows it as a comment line
    dst.write_text("\n".join(lines[:1] + [head] + lines[1:]) + "\n")
    return dst


@pytest.mark.parametrize("apply", [True, False])
def test_layout_port_order_is_held(tmp_path, apply):
    """The layout side of the port-order check: ring3's Magic view with the port numbers of
    p1 and p2 exchanged must fail it, naming both; the unedited copy must pass."""
    b = blocks.built("ring3")
    mag = _swap_mag_ports(b["mag"], tmp_path / "ring3.mag", "p1", "p2", apply)
    got = verify.port_order("ring3", b["netlist"], mag)
    if apply:
        assert len(got) == 1 and got[0].startswith("layout (Magic port numbers)"), got
        assert "2: p2 where the symbol has p1" in got[0] and "3: p1 where the symbol has p2" in got[0], got
    else:
        assert got == [], got


@pytest.mark.parametrize("what", ["no symbol", "no view", "no subckt", "view garbled"])
def test_port_order_cannot_run_is_a_fail(tmp_path, what):
    """A missing symbol, a missing Magic view, a netlist without the cell's .subckt line, or a
    view whose port numbers repeat: the check names it (never an empty, passing list)."""
    b = blocks.built("ring3")
    mag, net, sym = b["mag"], b["netlist"], None
    if what == "no symbol":
        sym = "nokit_nosuch"
    elif what == "no view":
        mag = tmp_path / "none.mag"
    elif what == "no subckt":
        net = tmp_path / "ring3.spice"
        net.write_text(b["netlist"].read_text().replace(".subckt ring3 ", ".subckt ring3x "))
    else:
        mag = tmp_path / "ring3.mag"
        mag.write_text(re.sub(r"^port 2 ", "port 1 ", b["mag"].read_text(), flags=re.M))
    got = verify.port_order("ring3", net, mag, sym)
    assert got, what
    word = {"no symbol": "no symbol", "no view": "no Magic view", "no subckt": "no .subckt ring3",
            "view garbled": "not 1..15 once each"}[what]
    assert any(word in g for g in got), got


def test_lvs_database_missing_or_garbled_is_named(tmp_path):
    (tmp_path / "bad.lvsdb").write_text("garbage\n")
    for f in (tmp_path / "none.lvsdb", tmp_path / "bad.lvsdb"):
        got = verify.lvsdb_mismatches(f)
        assert len(got) == 1 and re.search(r"no LVS database|not readable|holds no cross reference", got[0]), got
