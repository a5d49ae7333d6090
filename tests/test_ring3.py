"""Revision-3 ring (issue 14).

- The brief's acceptance fault, literally: one stage's tail device at half width, planted in a
  copy of the schematic netlist (stage x2's MT) and in a copy of the built GDS (stage x2 gets a
  copy of stage3 whose tail has every finger's Activ cut to half its height), must push the
  phase-spacing error past RING_PHASE_NOM's max 0.75 deg (and CORE_PHASE_RMS's 1.5) and fail
  the table check; each copy's control (made the same way, the tail left at full width) must
  pass it.  The 0.9 x width sensitivity is printed (docs/core_design.md, "Revision 3: ring").
  LVS is not this fault's gate: an unedited copy of stage3 placed as one instance fails LVS as
  well (docs/layout.md, "Planted faults and their controls").
- The committed .mag views (layout/ring3/) are what a rebuild from the sources writes, byte for
  byte; the committed example run.inc is the runner's.
- The measures can fail: a planted spacing error is read back, a wrong order and a common-mode
  oscillation (synthetic waves) are named; a ring whose tails are off does not count as started.
- Each ring row just past its limit fails, just inside passes.
The nominal results come from the gates `make ring-sim ring-pex` (run before pytest by make test).
"""
import csv
import json
import re
import shutil

import numpy as np
import pytest

from ringvco import check, r3layout, ringbench, verify
from ringvco import corners as C
from ringvco import pex
from faults import layout as fl
from faults.netlist import half_width
from ringvco.measure import MeasureError
from ringvco.paths import BUILD, RESULTS, ROOT


def _detail(kind):
    f = BUILD / f"ring3_detail_{kind}.json"
    if not f.is_file():
        pytest.fail(f"{f} missing: run `make ring-sim ring-pex` first")
    det = json.loads(f.read_text())
    if not det["tt"].get("centred"):
        pytest.fail(f"{f}: the tt corner has no centring point")
    return det


def _op_phases(duts: dict, vbp):
    """Phase-spacing error of tt runs of the netlists {tag: dut} at tail-gate voltage vbp,
    run side by side; {tag: steady-state measures}."""
    c = C.load()["tt"]
    F = ringbench.FORM
    dirs = ringbench.run_many([ringbench.job(f"ring3fault_{t}", c, dut, vbp, "kick", 0, F["dt"], F["t_op"])
                               for t, dut in duts.items()], label="fault")
    return {t: ringbench.steady(ringbench.wave(dirs[f"ring3fault_{t}"]), c.vdd, F["t_meas"]) for t in duts}


def _check_fails(tmp_path, capsys, kind, value, verdict="FAIL"):
    """RING_PHASE_NOM tt of the gate's results replaced by `value`: the checker must give
    `verdict` (FAIL for a bug, PASS for its control)."""
    src = RESULTS / ringbench.OUTS[kind]
    rows = list(csv.reader(open(src)))
    hit = 0
    for r in rows:
        if r[0] == "RING_PHASE_NOM" and r[1] == "tt":
            r[4] = f"{value:.5g}"
            hit += 1
    assert hit == 1, f"no RING_PHASE_NOM tt row in {src}"
    f = tmp_path / f"{kind}_{verdict}.csv"
    csv.writer(open(f, "w", newline="")).writerows(rows)
    rc = check.main(["--source", "pex" if kind == "pex" else "schematic", "--corners", "tt",
                     "--ids", "RING_PHASE_NOM", "--unmet", "none", "--results", str(f),
                     "--report", str(tmp_path / f"rep_{verdict}.md")])
    out = capsys.readouterr().out
    assert rc == (1 if verdict == "FAIL" else 0), out
    assert re.search(rf"^{verdict}\s+RING_PHASE_NOM\s+tt", out, re.M), out


def test_tail_half_width_schematic_fails(tmp_path, capsys):
    det = _detail("schematic")
    vbp = det["tt"]["op"][-1]["vbp"]
    src = BUILD / "netlist" / "ring3.spice"
    duts = {f"sch{k}": half_width(src, tmp_path / f"fault_{k}.spice", devices=("XMT",), instance="x2",
                                  subckt="stage3", factor=k) for k in (0.5, 0.9)}
    duts["schctl"] = half_width(src, tmp_path / "control" / "fault_0.5.spice", devices=("XMT",),
                                instance="x2", subckt="stage3", factor=0.5, apply=False)
    got = _op_phases(duts, vbp)
    nom = det["tt"]["op"][-1]["err_rms"]
    with capsys.disabled():
        print(f"schematic, tt, vbp {vbp:.4f} V: stage x2's tail at 0.5 x width: phase error "
              f"{got['sch0.5']['err_rms']:.2f} deg rms (spacings {np.round(got['sch0.5']['sp'], 1).tolist()}); "
              f"0.9 x width: {got['sch0.9']['err_rms']:.3f} deg; control (copy, full width) "
              f"{got['schctl']['err_rms']:.3f} deg; nominal {nom:.3f} deg")
    assert got["sch0.5"]["err_rms"] > 1.5, got["sch0.5"]
    assert nom < got["sch0.9"]["err_rms"] < got["sch0.5"]["err_rms"]
    assert got["schctl"]["err_rms"] == pytest.approx(nom, abs=0.05), (got["schctl"], nom)
    _check_fails(tmp_path, capsys, "schematic", got["sch0.5"]["err_rms"])
    _check_fails(tmp_path, capsys, "schematic", got["schctl"]["err_rms"], verdict="PASS")


def test_tail_half_width_layout_fails(tmp_path, capsys):
    det = _detail("pex")
    vbp = det["tt"]["op"][-1]["vbp"]
    gds = BUILD / "layout" / "ring3.gds"
    geo = BUILD / "layout" / "stage3.geom.json"
    if not gds.is_file() or not geo.is_file():
        pytest.fail("build/layout/ring3.gds or stage3.geom.json missing: run `make layout` first")
    st = json.loads(geo.read_text())
    x, y, _ = r3layout.ring3_place(st["width"], st["vss"][0])[1]        # stage x2
    duts, lines = {}, {}
    for apply, tag in ((True, "gds"), (False, "gdsctl")):
        out = tmp_path / tag / "ring3.gds"
        lines[tag] = fl.plant(gds, out, "ring3", "halfdev", apply=apply, sub="stage3",
                              dev=r3layout.devs3()[1].key, x=x, y=y)
        duts[tag] = pex.extract_gds(out, "ring3", tmp_path / tag / "pex")
    assert lines["gds"].startswith("PLANTED") and "-> 4.000" in lines["gds"], lines
    assert lines["gdsctl"].startswith("CONTROL"), lines
    for tag, n in (("gds", 12), ("gdsctl", 0)):
        tails = [l for l in duts[tag].read_text().splitlines() if l.startswith("X") and " vbp " in l]
        assert sum(" w=4u " in l and "vr2" in l for l in tails) == n, (tag, tails)
    got = _op_phases(duts, vbp)
    nom = det["tt"]["op"][-1]["err_rms"]
    with capsys.disabled():
        print(f"extracted planted GDS, tt, vbp {vbp:.4f} V: phase error {got['gds']['err_rms']:.2f} deg rms "
              f"(spacings {np.round(got['gds']['sp'], 1).tolist()}); control (copy, uncut) "
              f"{got['gdsctl']['err_rms']:.3f} deg; extracted nominal {nom:.3f} deg")
    assert got["gds"]["err_rms"] > 1.5, got
    _check_fails(tmp_path, capsys, "pex", got["gds"]["err_rms"])
    _check_fails(tmp_path, capsys, "pex", got["gdsctl"]["err_rms"], verdict="PASS")


def test_committed_views_regenerate_byte_for_byte():
    r = r3layout.build_ring3()
    committed = sorted(p.name for p in r3layout.VIEWS.glob("*.mag"))
    assert committed == sorted(r["views"]), (committed, r["views"])
    for v in r["views"]:
        assert (BUILD / "layout" / v).read_bytes() == (r3layout.VIEWS / v).read_bytes(), \
            f"{v}: rebuilt view differs from layout/ring3/{v} (make ring-views after a layout change)"


def test_committed_example_is_the_runners():
    assert ringbench.EXAMPLE.read_text() == ringbench.example()


def _synthetic(phases_deg, f=2.44e9, vdd=1.2, t_end=10e-9, cm=False):
    """ring.txt-like waves: the 8 phases p1..p4, n1..n4 as sines at the given phases (deg)."""
    t = np.arange(0, t_end, 2e-12)
    w = {"time": t}
    for p, ph in zip(ringbench.PHASES, phases_deg):
        w[f"v({p})"] = vdd / 2 * (1 + np.sin(2 * np.pi * f * t - np.radians(ph)))
    if cm:
        for k in range(1, 5):
            w[f"v(n{k})"] = w[f"v(p{k})"]
    w["d1"] = w["v(p1)"] - w["v(n1)"]
    w["iring"] = np.full_like(t, 1e-3)
    for k in range(1, 5):
        w[f"v(vr{k})"] = np.full_like(t, 1.0)
    return w


def test_start_and_spacing_measures_on_synthetic_waves():
    """Independent of the ring: a known planted spacing error is read back, a wrong phase
    order is flagged, and a common-mode oscillation (p_k = n_k) is not counted as started."""
    order = ["p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4"]
    ideal = {p: 45.0 * k for k, p in enumerate(order)}
    planted = dict(ideal, p3=ideal["p3"] + 2.0)          # p2->p3 +2 deg, p3->p4 -2 deg
    ph = [planted[p] for p in ringbench.PHASES]
    s = ringbench.steady(_synthetic(ph), 1.2, 3e-9)
    assert s["order"] and abs(s["f"] / 2.44e9 - 1) < 1e-3
    assert s["err_rms"] == pytest.approx(np.sqrt(2 * 2.0 ** 2 / 8), abs=0.02)
    swapped = dict(ideal, p2=ideal["p3"], p3=ideal["p2"])
    assert not ringbench.steady(_synthetic([swapped[p] for p in ringbench.PHASES]), 1.2, 3e-9)["order"]
    cm = _synthetic([ideal[p] for p in ringbench.PHASES], f=0.9e9, cm=True)
    with pytest.raises(MeasureError, match="did not oscillate"):
        ringbench.start_count(cm, "cm", 1e-9)


def test_start_bench_names_a_ring_that_does_not_start():
    """The tails switched off (vbp = vdd): the bench must report no start, not a count."""
    c = C.load()["tt"]
    F = ringbench.FORM
    name = "ring3fault_off"
    d = ringbench.run_many([ringbench.job(name, c, BUILD / "netlist" / "ring3.spice", c.vdd, "ramp", 1,
                                          F["dt"], F["t_start"])], label="off")[name]
    with pytest.raises(MeasureError):
        ringbench.start_count(ringbench.wave(d), "ramp", F["tramp"])


RING_STEPS = {"RING_FMAX": 1e-4, "RING_FMIN": 1e-4, "RING_IDD": 1e-4, "RING_PHASE_NOM": 1e-4, "RING_PN": 0.01,
              "RING_PHASE_RMS": 1e-4, "RING_START": 0.01}      # one step of each value's resolution


@pytest.mark.parametrize("rid", sorted(RING_STEPS))
@pytest.mark.parametrize("where,ok", [("at", True), ("inside", True), ("past", False)])
def test_ring_rows_just_past_their_limits(tmp_path, capsys, rid, where, ok):
    """Each RING row at its limit (read from the table) and one resolution step inside passes;
    one step past it, on the row's own side (below a min, above a max), fails."""
    from ringvco import spec
    row = {r["id"]: r for r in spec.read()[1]}[rid]
    side = -1 if row["min"] is not None else +1            # which way is past the limit
    lim = row["min"] if row["min"] is not None else row["max"]
    value = lim + {"at": 0, "inside": -side, "past": side}[where] * RING_STEPS[rid]
    gate = next(g for g in check.GATES if g.source == "pex" and rid in g.ids)
    f = tmp_path / "r.csv"
    f.write_text(f"id,corner,source,form,value\n{rid},ss,pex,{gate.form['ci']},{value:.6g}\n")
    rc = check.main(["--source", "pex", "--corners", "ss", "--ids", rid, "--unmet", "none",
                     "--results", str(f), "--report", str(tmp_path / "rep.md")])
    out = capsys.readouterr().out
    assert (rc == 0) == ok and re.search(rf"^{'PASS' if ok else 'FAIL'}\s+{rid}\s+ss", out, re.M), out


@pytest.mark.parametrize("kind", ["schematic", "pex"])
def test_ring_rows_recomputed_independently(kind):
    """Each RING row of the gate's results, computed a second way from its runs: the frequency
    of the 2.44 GHz op run by the FFT peak of p1-n1 (not by crossings) and its current as the
    charge over whole periods; RING_FMAX is the sweep's highest frequency (vbp = VBP_MIN, f falls
    with vbp), RING_FMIN its lowest full-swing one (not the max); RING_IDD lies between the
    currents of the op runs around 2.44 GHz; RING_PHASE_NOM from the op run's spacings;
    RING_START the most of the three starts."""
    det = _detail(kind)
    res = {(r["id"], r["corner"]): r["value"] for r in csv.DictReader(open(RESULTS / ringbench.OUTS[kind]))}
    label = f"ring3_{kind}"
    for c in ("tt", "ss", "ff"):
        d = det[c]
        full = [p for p in d["sweep"] if p.get("full")]
        assert float(res["RING_FMAX", c]) * 1e9 == pytest.approx(max(p["f"] for p in full), rel=1e-4)
        assert d["sweep"][0]["f"] == max(p["f"] for p in full)
        assert float(res["RING_FMIN", c]) * 1e9 == pytest.approx(min(p["f"] for p in full), rel=1e-4)
        op = d["op"][-1]
        w = ringbench.wave(BUILD / "sim" / f"{label}_{c}_op{len(d['op']) - 1}")
        t, x = w["time"], w["d1"]
        m = t >= t[-1] - 3e-9
        dt = t[1] - t[0]
        spec = np.abs(np.fft.rfft((x[m] - x[m].mean()) * np.hanning(m.sum()), n=1 << 16))
        f_fft = np.fft.rfftfreq(1 << 16, dt)[np.argmax(spec)]
        assert f_fft == pytest.approx(op["f"], rel=0.01), (c, f_fft, op["f"])
        per = 1 / op["f"]
        k = int(3e-9 / per)                                   # whole periods in the window
        a = t[-1] - k * per
        mm = t >= a
        q = np.sum(0.5 * (w["iring"][mm][1:] + w["iring"][mm][:-1]) * np.diff(t[mm]))
        assert q / (k * per) == pytest.approx(op["i"], rel=0.01)
        ops = sorted(d["op"], key=lambda p: p["f"])
        lo = max([p for p in ops if p["f"] <= 2.44e9] or [ops[0]], key=lambda p: p["f"])
        hi = min([p for p in ops if p["f"] >= 2.44e9] or [ops[-1]], key=lambda p: p["f"])
        i_c = float(res["RING_IDD", c]) * 1e-3
        assert min(lo["i"], hi["i"]) * 0.99 <= i_c <= max(lo["i"], hi["i"]) * 1.01
        assert float(res["RING_PHASE_NOM", c]) == pytest.approx(
            float(np.sqrt(np.mean((np.array(op["sp"]) - 45.0) ** 2))), rel=1e-3)
        assert float(res["RING_START", c]) == pytest.approx(max(d["start"].values()), rel=1e-3)


GAPS = ((0.17, False), (0.18, True), (None, True))


@pytest.fixture(scope="module")
def stage3_poly(tmp_path_factory):
    """The three stage3 poly-spacing copies through the DRC gate, side by side:
    {gap: (plant line, DRC result)}."""
    import blocks
    gds = BUILD / "layout" / "stage3.gds"
    assert gds.is_file(), f"{gds} missing: run `make layout` first"
    tmp = tmp_path_factory.mktemp("stage3poly")

    def one(gap):
        d = tmp / str(gap)
        bad = d / "stage3.gds"
        out = fl.plant(gds, bad, "stage3", "polyx", apply=gap is not None, gap=gap if gap is not None else 0.17)
        return out, verify.drc(bad, "stage3", run_dir=d / "drc", mp=1)
    gaps = [g for g, _ in GAPS]
    return dict(zip(gaps, blocks.side_by_side(one, gaps)))


@pytest.mark.parametrize("gap,ok", GAPS)
def test_drc_catches_stage3_poly_spacing(stage3_poly, gap, ok):
    """A copy of stage3's left dummy poly line added 0.17 um left of it (0.01 um under the
    Gat.b space of 0.18 um), in a copy of the layout gate's build, must fail the full kit DRC
    deck (the gate's) on Gat.b alone; added at exactly 0.18 um it must pass; the control (gap
    None: the copy made the same way, no line added) must pass.  The three run side by side."""
    out, d = stage3_poly[gap]
    if gap is not None:
        assert f"-> {gap:.3f} um" in out, out
    else:
        assert out.startswith("CONTROL"), out
    assert d["ok"] == ok, d["violations"]
    if not ok:
        assert set(d["violations"]) == {"Gat.b"}, d["violations"]
