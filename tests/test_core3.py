"""Revision-3 core, step 2b (issue 35): the gates `make core3-sim` (ringvco.core3bench) and
`make core3-pn` (ringvco.core3pn), source `rev3`.

- The band measures on synthetic tuning curves with values computed here, independently of the
  module: one code, one adjacent pair or one used code past its limit (first, middle, last) while
  the rest pass; the same curves given in both orders; garbled curves raise.
- Each row just past its limit (read from the table) fails, at and just inside passes; one corner
  past while the others pass fails that corner alone; a garbled value and an unlisted FAILED fail.
- The gate's figures recomputed from its raw waves by code of this file (FFT frequency, charge
  over whole periods, band rows from the detail's points), and CORE_PN from its parts.
The nominal results come from the gates (run before pytest by make test).
"""
import csv
import json
import re

import numpy as np
import pytest

from ringvco import check, core3bench as B, core3pn as PN, spec
from ringvco.paths import BUILD, RESULTS

F_LO, F_HI, F_C = 2.40e9, 2.48e9, 2.44e9
VT = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)


def _curves(lo0=1.90e9, step=0.10e9, width=0.30e9, slopes=None):
    """16 codes, band k from lo0 + k step to that + width, 7 points each (slopes per interval
    scaled so that the band keeps its width); slopes: {code: 6 relative slopes}."""
    out = {}
    for k in range(16):
        rel = np.array((slopes or {}).get(k, [1.0] * 6), float)
        inc = rel / rel.sum() * width
        f = lo0 + k * step + np.concatenate([[0.0], np.cumsum(inc)])
        out[k] = {v: float(x) for v, x in zip(VT, f)}
    return out


def _hand(curves):
    """The band rows computed here: cover, worst overlap %, used codes, worst fine (MHz), worst
    KVCO ratio, centring code."""
    codes = sorted(curves)
    lo = [curves[k][0.3] for k in codes]
    hi = [curves[k][0.9] for k in codes]
    cover = 0
    for a, b in zip(lo, hi):
        if a <= F_LO and b >= F_HI:
            cover += 1
    ovs = []
    for k in range(15):
        w = hi[k] - lo[k]
        ovs.append(100.0 * (hi[k] - lo[k + 1]) / w if w > 0 else 0.0)
    used = [k for k in codes if hi[k] >= F_LO and lo[k] <= F_HI]
    fines = [(hi[k] - lo[k]) / 1e6 for k in used]
    worst_ratio = 0.0
    for k in used:
        s = [(curves[k][VT[i + 1]] - curves[k][VT[i]]) / 0.1 for i in range(6)]
        worst_ratio = max(worst_ratio, max(s) / min(s))
    best, centre = None, None
    for k in codes:
        d = abs((lo[k] + hi[k]) / 2 - F_C)
        if best is None or d < best:
            best, centre = d, k
    return dict(cover=cover, overlap=min(ovs), used=used, fine=min(fines), ratio=worst_ratio, centre=centre)


def _check_metrics(curves):
    m = B.metrics(curves)
    h = _hand(curves)
    assert m["cover"] == h["cover"]
    assert m["overlap"] == pytest.approx(h["overlap"], rel=1e-9)
    assert m["used"] == h["used"]
    assert m["fine"] == pytest.approx(h["fine"], rel=1e-9)
    assert m["ratio"] == pytest.approx(h["ratio"], rel=1e-9)
    assert m["centre"] == h["centre"]
    return m


def test_metrics_on_known_curves():
    m = _check_metrics(_curves())
    # bands 1.90+0.1k .. 2.20+0.1k GHz: cover 2.40-2.48 for k = 3, 4, 5 (lo <= 2.40, hi >= 2.48)
    assert m["cover"] == 3
    assert m["overlap"] == pytest.approx(100 * (0.30 - 0.10) / 0.30)
    assert m["used"] == [2, 3, 4, 5]
    assert m["fine"] == pytest.approx(300.0)
    assert m["ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("pos", [2, 3, 5])            # first, a middle and the last used code
def test_one_used_code_past_the_kvco_limit(pos):
    """One used code with a KVCO ratio just past 2 (the others at 1): the worst is that code's."""
    c = _curves(slopes={pos: [2.02, 1, 1, 1, 1, 1.0]})
    m = _check_metrics(c)
    assert m["ratio"] == pytest.approx(2.02) and m["ratios"][pos] == pytest.approx(2.02)
    assert all(v == pytest.approx(1.0) for k, v in m["ratios"].items() if k != pos)


@pytest.mark.parametrize("pair", [0, 7, 14])          # first, a middle and the last adjacent pair
def test_one_adjacent_pair_past_the_overlap_limit(pair):
    """One adjacent pair at 29 % overlap (code pair+1 moved up), every other pair at 66 %."""
    c = _curves()
    shift = (0.30 * (1 - 0.29) - 0.10) * 1e9               # lo(k+1) - lo(k) = 0.213 GHz -> 29 %
    for k in range(pair + 1, 16):
        for v in VT:
            c[k][v] += shift
    m = _check_metrics(c)
    assert m["overlap"] == pytest.approx(29.0, abs=1e-6)
    assert m["overlaps"].index(min(m["overlaps"])) == pair


@pytest.mark.parametrize("pos", [2, 4, 5])
def test_one_used_code_with_a_narrow_band(pos):
    """One used code's band 99 MHz wide (2.39-2.489 GHz: still touching 2.40-2.48), the others
    300: the worst fine range is 99, not 300."""
    c = _curves()
    for v in VT:
        c[pos][v] = 2.39e9 + (v - 0.3) / 0.6 * 0.099e9
    m = _check_metrics(c)
    assert m["fine"] == pytest.approx(99.0)


def test_metrics_both_orders():
    """The same curves given with codes in reverse order, and with the worst code swapped: the
    worst values follow the data, not the order (min never taken for max)."""
    a = _curves(slopes={2: [1.5, 1, 1, 1, 1, 1], 5: [1.2, 1, 1, 1, 1, 1]})
    b = _curves(slopes={2: [1.2, 1, 1, 1, 1, 1], 5: [1.5, 1, 1, 1, 1, 1]})
    rev = {k: a[k] for k in reversed(sorted(a))}
    ma, mr, mb = B.metrics(a), B.metrics(rev), B.metrics(b)
    assert ma["ratio"] == mr["ratio"] == mb["ratio"] == pytest.approx(1.5)
    assert ma["ratios"][2] == pytest.approx(1.5) and mb["ratios"][5] == pytest.approx(1.5)
    assert ma["fine"] == mr["fine"]
    # one narrow band at the first used code, then at the last: the fine range is its width both times
    for pos in (2, 5):
        c = _curves()
        for v in VT:
            c[pos][v] = 2.35e9 + (v - 0.3) / 0.6 * 0.15e9
        assert B.metrics(c)["fine"] == pytest.approx(150.0)


@pytest.mark.parametrize("bad", ["missing_code", "nan", "two_points"])
def test_metrics_garbled_curves_raise(bad):
    c = _curves()
    if bad == "missing_code":
        del c[7]
    elif bad == "nan":
        c[4][0.9] = float("nan")
    else:
        c[3] = {0.3: c[3][0.3], 0.9: c[3][0.9]}
    with pytest.raises(B.BenchError):
        B.metrics(c)


def test_vtune_for():
    cv = {v: 2.3e9 + (v - 0.3) * 0.5e9 for v in VT}        # 2.30 .. 2.60 GHz
    assert B.vtune_for(cv) == pytest.approx(0.3 + 0.14 / 0.5)
    with pytest.raises(B.BenchError):
        B.vtune_for({v: 2.5e9 + v for v in VT})             # does not hold 2.44 GHz
    bad = dict(cv)
    bad[0.5] = bad[0.7]                                      # not monotonic
    with pytest.raises(B.BenchError):
        B.vtune_for(bad)


def _write_core(path, t, d1, **over):
    cols = {"d1": d1, "itot": np.full_like(t, 1e-3), "v(vbp)": np.full_like(t, 0.65),
            "v(xb.vd)": np.full_like(t, 0.64), **{f"v(vr{k})": np.full_like(t, 0.9) for k in range(1, 5)},
            "v(xb.xtune.nx)": np.full_like(t, 0.6)}
    cols.update(over)
    names = ["time"] + list(cols)
    with open(path / "core.txt", "w") as f:
        f.write(" ".join(names) + "\n")
        for i in range(len(t)):
            f.write(" ".join(f"{x:.9e}" for x in [t[i]] + [cols[n][i] for n in names[1:]]) + "\n")


def test_measure_reads_settled_and_unsettled_records_and_refuses_garbled_ones(tmp_path):
    t = np.arange(0, 10e-9, 10e-12)
    _write_core(tmp_path, t, 0.5 * np.sin(2 * np.pi * 2.44e9 * t))
    m = B.measure(tmp_path)
    assert m["settled"] and m["f"] == pytest.approx(2.44e9, rel=2e-3)
    # a chirp: 2.2 GHz rising to 2.7 GHz over the record, so the last two windows differ > 0.5 %
    ph = 2 * np.pi * (2.2e9 * t + 0.5 * (0.5e9 / 10e-9) * t ** 2)
    _write_core(tmp_path, t, 0.5 * np.sin(ph))
    assert not B.measure(tmp_path)["settled"]
    # no oscillation: a measured f of 0 (a band of zero width), not an error
    _write_core(tmp_path, t, np.zeros_like(t))
    assert B.measure(tmp_path)["f"] == 0.0
    # a column missing, a record too short: named errors
    _write_core(tmp_path, t, np.zeros_like(t))
    txt = (tmp_path / "core.txt").read_text().replace("v(xb.vd)", "v(xb.vdx)")
    (tmp_path / "core.txt").write_text(txt)
    with pytest.raises(B.BenchError, match="missing"):
        B.measure(tmp_path)
    t2 = np.arange(0, 5e-9, 10e-12)
    _write_core(tmp_path, t2, 0.5 * np.sin(2 * np.pi * 2.44e9 * t2))
    with pytest.raises(B.BenchError, match="shorter"):
        B.measure(tmp_path)


# ---------------------------------------------------------------- the checker on rev3 rows
STEPS = {"CORE_BAND": 1, "CORE_OVERLAP": 0.1, "CORE_FINE": 0.1, "CORE_KVCO_RATIO": 0.001,
         "CORE_IDD": 0.001, "CORE_PN": 0.01}


def _gate(rid):
    return next(g for g in check.GATES if g.source == "rev3" and rid in g.ids)


def _run_check(tmp_path, capsys, rows, rid, corners):
    f = tmp_path / "r.csv"
    g = _gate(rid)
    f.write_text("id,corner,source,form,value\n" + "".join(
        f"{rid},{c},rev3,{g.form['ci']},{v}\n" for c, v in rows))
    rc = check.main(["--source", "rev3", "--corners", corners, "--ids", rid, "--unmet", "none",
                     "--results", str(f), "--report", str(tmp_path / "rep.md")])
    return rc, capsys.readouterr().out


@pytest.mark.parametrize("rid", list(STEPS))
@pytest.mark.parametrize("where,ok", [("at", True), ("inside", True), ("past", False)])
def test_core3_rows_just_past_their_limits(tmp_path, capsys, rid, where, ok):
    row = {r["id"]: r for r in spec.read()[1]}[rid]
    side = -1 if row["min"] is not None else +1
    lim = row["min"] if row["min"] is not None else row["max"]
    v = lim + {"at": 0, "inside": -side, "past": side}[where] * STEPS[rid]
    rc, out = _run_check(tmp_path, capsys, [("ss", f"{v:.6g}")], rid, "ss")
    assert (rc == 0) == ok and re.search(rf"^{'PASS' if ok else 'FAIL'}\s+{rid}\s+ss", out, re.M), out


@pytest.mark.parametrize("rid", ["CORE_FINE", "CORE_IDD", "CORE_PN"])
@pytest.mark.parametrize("bad", ["tt", "ss", "ff"])
def test_one_corner_past_while_the_others_pass(tmp_path, capsys, rid, bad):
    row = {r["id"]: r for r in spec.read()[1]}[rid]
    side = -1 if row["min"] is not None else +1
    lim = row["min"] if row["min"] is not None else row["max"]
    rows = [(c, f"{lim + (side if c == bad else -side) * STEPS[rid]:.6g}") for c in ("tt", "ss", "ff")]
    rc, out = _run_check(tmp_path, capsys, rows, rid, "tt,ss,ff")
    assert rc == 1
    for c in ("tt", "ss", "ff"):
        assert re.search(rf"^{'FAIL' if c == bad else 'PASS'}\s+{rid}\s+{c}", out, re.M), (c, out)


@pytest.mark.parametrize("value", ["abc", "FAILED: ngspice: no run", "", "nan"])
def test_garbled_or_failed_value_fails(tmp_path, capsys, value):
    rc, out = _run_check(tmp_path, capsys, [("tt", value)], "CORE_FINE", "tt")
    assert rc == 1 and re.search(r"^FAIL\s+CORE_FINE\s+tt", out, re.M), out


# ---------------------------------------------------------------- the gate's figures, recomputed
def _detail():
    f = B.DETAIL
    if not f.is_file():
        pytest.fail(f"{f} missing: run `make core3-sim` first")
    return json.loads(f.read_text())


def _results(name):
    f = RESULTS / name
    if not f.is_file():
        pytest.fail(f"{f} missing: run the gate first")
    return {(r["id"], r["corner"]): r["value"] for r in csv.DictReader(open(f))}


def test_core3_rows_recomputed_from_the_gate_runs():
    """From the detail's points, by _hand (this file): the band rows; from the centring run's raw
    wave: f by the FFT peak of p1-n1 and the current as the charge over whole periods."""
    det, res = _detail(), _results("core3.csv")
    for c in ("tt", "ss", "ff"):
        d = det["corners"][c]
        assert "error" not in d, (c, d.get("error"))
        curves = {}
        for p in d["points"]:
            curves.setdefault(p["code"], {})[round(p["vtune"], 3)] = p["f"]
        used = [k for k, cv in curves.items() if len(cv) == 7]
        two = {k: {0.3: cv[0.3], 0.9: cv[0.9]} for k, cv in curves.items()}
        h = _hand({k: (curves[k] if k in used else {**two[k], **{v: float("nan") for v in VT[1:-1]}})
                   for k in curves})
        assert int(res["CORE_BAND", c]) == h["cover"]
        assert float(res["CORE_OVERLAP", c]) == pytest.approx(h["overlap"], rel=1e-3)
        assert float(res["CORE_FINE", c]) == pytest.approx(h["fine"], rel=1e-3)
        assert float(res["CORE_KVCO_RATIO", c]) == pytest.approx(h["ratio"], rel=1e-3)
        cen = d["centre"]
        assert cen["code"] == h["centre"]
        run = BUILD / "sim" / f"core3_pex_{c}_c{cen['code']}_v{cen['vtune']:.3f}"
        w = np.loadtxt(run / "core.txt", skiprows=1)
        names = (run / "core.txt").read_text().split("\n", 1)[0].split()
        t, x, i = w[:, 0], w[:, names.index("d1")], w[:, names.index("itot")]
        m = t >= t[-1] - 4e-9
        dt = t[1] - t[0]
        sp = np.abs(np.fft.rfft((x[m] - x[m].mean()) * np.hanning(m.sum()), n=1 << 17))
        f_fft = np.fft.rfftfreq(1 << 17, dt)[np.argmax(sp)]
        assert f_fft == pytest.approx(cen["f"], rel=0.01), (c, f_fft, cen["f"])
        assert abs(f_fft / F_C - 1) < 0.01
        # charge over whole periods of the last 4 ns
        n = int(4e-9 * cen["f"])
        t1 = t[-1]
        t0 = t1 - n / cen["f"]
        mm = t >= t0
        q = np.sum(0.5 * (i[mm][1:] + i[mm][:-1]) * np.diff(t[mm]))
        assert float(res["CORE_IDD", c]) == pytest.approx(q / (t1 - t0) * 1e3, rel=0.01)


def test_core_pn_from_its_parts():
    """CORE_PN = RING_PN's floor (+) L_bias, L_bias from df/dI and S_all - S_tails, recomputed
    here from the JSON's raw parts."""
    j = PN.OUT_JSON
    if not j.is_file():
        pytest.fail(f"{j} missing: run `make core3-pn` first")
    det = json.loads(j.read_text())["corners"]
    res = _results("core3_pn.csv")
    ring = json.loads((RESULTS / "ring3_pn.json").read_text())["corners"]
    for c in ("tt", "ss", "ff"):
        d = det[c]
        assert "error" not in d, d.get("error")
        s = d["S"]["all"] - d["S"]["tails"]
        lb = 10 * np.log10(d["dfdi"] ** 2 * s / 2e12)
        assert d["L_bias"] == pytest.approx(lb, abs=1e-6)
        assert d["L_ring"] == ring[c]["L_ring"]
        tot = 10 * np.log10(10 ** (lb / 10) + 10 ** (ring[c]["L_ring"] / 10))
        assert float(res["CORE_PN", c]) == pytest.approx(tot, abs=0.01)
        assert d["dfdi"] > 0


def test_core_pn_helpers_refuse_garbled_input(tmp_path):
    with pytest.raises(PN.PNError):
        PN.density(tmp_path)                                 # no nz.txt
    (tmp_path / "nz.txt").write_text("frequency onoise_spectrum\n")
    with pytest.raises(PN.PNError):
        PN.density(tmp_path)                                 # header only
    with pytest.raises(PN.PNError):
        PN.L_of(1e12, -1e-24)                                # S_bias not positive
    with pytest.raises(PN.PNError):
        PN.run(corners=("tt",), detail=tmp_path / "none.json", out=None, out_json=None)
    assert PN.dbsum(-90.0, -90.0) == pytest.approx(-90.0 + 10 * np.log10(2))
    assert PN.dbsum(-85.0, -95.0) == PN.dbsum(-95.0, -85.0)


def test_example_inc_is_the_runners():
    assert B.EXAMPLE.read_text() == B.example()


def test_hand_model_within_3_db_of_the_simulated_core_pn():
    """The budget model (core3pn.hand_model: the pseudo-resistor's thermal and the gate-leakage
    shot noise across C_vbp, R_t, MV and the sinks' white noise) against the simulated CORE_PN of
    the gate, at each corner within 3 dB; planted: the model's figures moved 3.1 dB either way
    fail, 2.9 dB pass."""
    det = json.loads(PN.OUT_JSON.read_text())["corners"]
    ag = PN.agreement(det)
    assert set(ag) == {"tt", "ss", "ff"} and all(ok for _, ok in ag.values()), ag
    for c in ag:
        for shift, ok in ((3.1, False), (-3.1, False), (2.9, True), (-2.9, True)):
            moved = {c: {**det[c], "model": {**det[c]["model"], "L_core": det[c]["L_core"] + shift}}}
            assert PN.agreement(moved)[c][1] is ok, (c, shift)
    with pytest.raises(PN.PNError):
        PN.agreement({"tt": {"L_core": -85.0}})


def _fft_f(run):
    w = np.loadtxt(run / "core.txt", skiprows=1)
    names = (run / "core.txt").read_text().split("\n", 1)[0].split()
    t, x = w[:, 0], w[:, names.index("d1")]
    m = t >= t[-1] - 4e-9
    sp = np.abs(np.fft.rfft((x[m] - x[m].mean()) * np.hanning(m.sum()), n=1 << 17))
    return np.fft.rfftfreq(1 << 17, t[1] - t[0])[np.argmax(sp)]


def test_every_tuning_point_recomputed_by_fft_and_the_senses_hold():
    """Every run of the gate (band edges and 7-point curves, every corner): f by the FFT peak of
    p1-n1 within 1 % of the gate's crossing count; f rises with Vtune on every code and with the
    code at both band edges (a swapped sense or a factor of 2 fails)."""
    det = _detail()
    for c in ("tt", "ss", "ff"):
        pts = det["corners"][c]["points"]
        assert len(pts) >= 32
        for p in pts:
            run = BUILD / "sim" / f"core3_pex_{c}_c{p['code']}_v{p['vtune']:.3f}"
            assert p["f"] > 0, (c, p["code"], p["vtune"])
            assert _fft_f(run) == pytest.approx(p["f"], rel=0.01), (c, p["code"], p["vtune"])
        by = {}
        for p in pts:
            by.setdefault(p["code"], {})[round(p["vtune"], 3)] = p["f"]
        for k, cv in by.items():
            f = [cv[v] for v in sorted(cv)]
            assert all(b > a for a, b in zip(f, f[1:])), (c, k, f)
        for v in (0.3, 0.9):
            f = [by[k][v] for k in sorted(by)]
            assert all(b > a for a, b in zip(f, f[1:])), (c, v, f)


NUMERIC_GATES = ("ring-pn", "core3-sim", "core3-start", "core3-pn")


def _not_numeric(files):
    """Rows of the results files whose value is not a finite number (a crash, an unfinished run
    or an unparsed output writes 'FAILED: ...'), and gate results missing altogether."""
    bad = []
    for f in files:
        if not f.is_file():
            bad.append((f.name, "missing"))
            continue
        for r in csv.DictReader(open(f)):
            try:
                ok = np.isfinite(float(r["value"]))
            except ValueError:
                ok = False
            if not ok:
                bad.append((f.name, r["id"], r["corner"], r["value"][:80]))
    return bad


def test_a_crash_never_hides_behind_a_listed_row(tmp_path):
    """RING_PN stands on spec/unmet.csv, where the checker would take a 'FAILED: ...' value as
    UNMET (listed).  The gates of this issue must write a number at every corner: a crashed or
    unfinished run fails here.  Planted: a copy of each results file with one row turned into
    FAILED (first, middle, last) and a file removed are caught."""
    files = [RESULTS / next(g.results for g in check.GATES if g.target == t) for t in NUMERIC_GATES]
    assert _not_numeric(files) == []
    for f in files:
        with open(f, newline="") as fh:
            rows = list(csv.reader(fh))
        for i in (1, (len(rows) + 1) // 2, len(rows) - 1):
            cp = [list(r) for r in rows]
            cp[i][4] = "FAILED: planted test bug (a crashed run)"
            g = tmp_path / f"{f.stem}_{i}.csv"
            with open(g, "w", newline="") as fh:
                csv.writer(fh).writerows(cp)
            assert len(_not_numeric([g])) == 1, (f.name, i)
    assert _not_numeric([tmp_path / "gone.csv"]) == [("gone.csv", "missing")]
