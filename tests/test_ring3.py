"""Revision-3 ring (issue 14).

- The brief's acceptance fault, literally: one stage's tail device at half width, planted in the
  schematic netlist (stage x2's MT) and in the built GDS (stage x2 gets a copy of stage3 whose
  tail has every finger's Activ cut to half its height), must push the phase-spacing error past
  RING_PHASE_NOM's max 0.75 deg (and CORE_PHASE_RMS's 1.5) and fail the table check; the planted GDS must also fail LVS.  The 0.9 x
  width sensitivity is printed (docs/core_design.md, "Revision 3: ring").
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
from ringvco.faults import half_width
from ringvco.measure import MeasureError
from ringvco.paths import BUILD, RESULTS, ROOT
from ringvco.xschem import netlist


def _detail(kind):
    f = BUILD / f"ring3_detail_{kind}.json"
    if not f.is_file():
        pytest.fail(f"{f} missing: run `make ring-sim ring-pex` first")
    det = json.loads(f.read_text())
    if not det["tt"].get("centred"):
        pytest.fail(f"{f}: the tt corner has no centring point")
    return det


def _op_phase(dut, vbp, tag):
    """Phase-spacing error rms (deg) of one tt run of netlist `dut` at tail-gate voltage vbp."""
    c = C.load()["tt"]
    F = ringbench.FORM
    d = ringbench.run_many([ringbench.job(f"ring3fault_{tag}", c, dut, vbp, "kick", 0, F["dt"], F["t_op"])],
                           label="fault")[f"ring3fault_{tag}"]
    return ringbench.steady(ringbench.wave(d), c.vdd, F["t_meas"])


def _check_fails(tmp_path, capsys, kind, value):
    """RING_PHASE_NOM tt of the gate's results replaced by `value`: the checker must FAIL it."""
    src = RESULTS / ringbench.OUTS[kind]
    rows = list(csv.reader(open(src)))
    hit = 0
    for r in rows:
        if r[0] == "RING_PHASE_NOM" and r[1] == "tt":
            r[4] = f"{value:.5g}"
            hit += 1
    assert hit == 1, f"no RING_PHASE_NOM tt row in {src}"
    f = tmp_path / f"{kind}.csv"
    csv.writer(open(f, "w", newline="")).writerows(rows)
    rc = check.main(["--source", "pex" if kind == "pex" else "schematic", "--corners", "tt",
                     "--ids", "RING_PHASE_NOM", "--unmet", "none", "--results", str(f),
                     "--report", str(tmp_path / "rep.md")])
    out = capsys.readouterr().out
    assert rc == 1 and re.search(r"^FAIL\s+RING_PHASE_NOM\s+tt", out, re.M), out


def test_tail_half_width_schematic_fails(tmp_path, capsys):
    det = _detail("schematic")
    vbp = det["tt"]["op"][-1]["vbp"]
    src = BUILD / "netlist" / "ring3.spice"
    got = {}
    for k in (0.5, 0.9):
        dut = half_width(src, tmp_path / f"fault_{k}.spice", devices=("XMT",), instance="x2",
                         subckt="stage3", factor=k)
        got[k] = _op_phase(dut, vbp, f"sch{k}")
    nom = det["tt"]["op"][-1]["err_rms"]
    with capsys.disabled():
        print(f"schematic, tt, vbp {vbp:.4f} V: stage x2's tail at 0.5 x width: phase error "
              f"{got[0.5]['err_rms']:.2f} deg rms (spacings {np.round(got[0.5]['sp'], 1).tolist()}); "
              f"0.9 x width: {got[0.9]['err_rms']:.3f} deg; nominal {nom:.3f} deg")
    assert got[0.5]["err_rms"] > 1.5, got[0.5]
    assert nom < got[0.9]["err_rms"] < got[0.5]["err_rms"]
    _check_fails(tmp_path, capsys, "schematic", got[0.5]["err_rms"])


def test_tail_half_width_layout_fails(tmp_path, capsys):
    det = _detail("pex")
    vbp = det["tt"]["op"][-1]["vbp"]
    gds = BUILD / "layout" / "ring3.gds"
    if not gds.is_file():
        pytest.fail("build/layout/ring3.gds missing: run `make layout` first")
    st = r3layout.build_stage3()["geom"]
    x, y, _ = r3layout.ring3_place(st["width"], st["vss"][0])[1]        # stage x2
    bad = tmp_path / "ring3_tailhalf.gds"
    out = verify.klayout_script("plant_fault.py", gds=gds, out=bad, cell="ring3", fault="halfdev",
                                sub="stage3", dev=r3layout.devs3()[1].key, x=x, y=y)
    assert "HALFDEV" in out and "-> 4.000" in out, out
    dut = pex.extract_gds(bad, "ring3", tmp_path / "pex")
    tails = [l for l in dut.read_text().splitlines() if l.startswith("X") and " vbp " in l]
    assert sum(" w=4u " in l and "vr2" in l for l in tails) == 12, tails
    got = _op_phase(dut, vbp, "gds")
    with capsys.disabled():
        print(f"extracted planted GDS, tt, vbp {vbp:.4f} V: phase error {got['err_rms']:.2f} deg rms "
              f"(spacings {np.round(got['sp'], 1).tolist()})")
    assert got["err_rms"] > 1.5, got
    _check_fails(tmp_path, capsys, "pex", got["err_rms"])
    r = verify.lvs(bad, "ring3", netlist("ring3", lvs=True), run_dir=tmp_path / "lvs")
    assert not r["ok"], r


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


RING_STEPS = {"RING_FMAX": 1e-4, "RING_FMIN": 1e-4, "RING_IDD": 1e-4, "RING_PHASE_NOM": 1e-4,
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


@pytest.mark.parametrize("gap,ok", [(0.17, False), (0.18, True)])
def test_drc_catches_stage3_poly_spacing(tmp_path, gap, ok):
    """stage3's left dummy poly moved 0.01 um under the Gat.b space (0.18 um) to the nearest
    poly must fail the kit deck; moved to exactly 0.18 um it must pass (GatPoly table only)."""
    r = r3layout.build_stage3()
    bad = tmp_path / f"stage3_gap{gap}.gds"
    out = verify.klayout_script("plant_fault.py", gds=r["gds"], out=bad, cell="stage3",
                                fault="polyx", gap=gap)
    assert f"-> {gap:.3f} um" in out, out
    d = verify.drc(bad, "stage3", run_dir=tmp_path / "drc", tables=("gatpoly",), mp=1)
    assert d["ok"] == ok, d["violations"]
    if not ok:
        assert "Gat.b" in d["violations"], d["violations"]
