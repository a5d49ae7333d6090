"""The start-up and pushing gate of the revision-3 core (ringvco.core3start, issue 36): the
table's start-up criterion on known records (just inside and just past each tolerance, the
worse of the two counts in both orders, garbled records), the pushing arithmetic, the checker
on the three rows (just past each limit, one corner failing alone, garbled values), the
sequencer's netlist against design.START3, and the gate's figures recomputed from its own runs
by other means (FFT, falling edges)."""
from __future__ import annotations

import csv
import json
import re

import numpy as np
import pytest

from ringvco import check, core3start as S, spec
from ringvco.design import START3
from ringvco.measure import MeasureError
from ringvco.paths import BUILD, RESULTS

DT = 1e-12


def _record(periods, amps=None, t0=1e-9):
    """A differential record: one sine cycle per given period (s) with its amplitude, from t0;
    zero before t0.  Returns (t, x)."""
    amps = np.full(len(periods), 0.5) if amps is None else np.asarray(amps, float)
    edges = t0 + np.concatenate([[0.0], np.cumsum(periods)])
    t = np.arange(0.0, edges[-1], DT)
    x = np.zeros_like(t)
    for a, b, A in zip(edges[:-1], edges[1:], amps):
        m = (t >= a) & (t < b)
        x[m] = A * np.sin(2 * np.pi * (t[m] - a) / (b - a))
    return t, x


T0 = 1 / 2.44e9


# The count runs to the first rising crossing of the last in-tolerance stretch (as the table's
# criterion is applied since issue 3): a record that starts at once reads 1 period (the first
# rising crossing ends the first cycle); 30 deviant cycles read 30 of them.
@pytest.mark.parametrize("dev,expect", [(0.0099, 1), (0.0101, 30), (-0.0101, 30)])
def test_period_just_inside_and_just_past_one_percent(dev, expect):
    per = [T0 * (1 + dev)] * 30 + [T0] * 200
    t, x = _record(per)
    n = S.settle_count(t, x, 1e-9)
    assert n == pytest.approx(expect * (1 + dev), abs=0.05)


@pytest.mark.parametrize("dev,expect", [(0.049, 1), (0.051, 30), (-0.051, 30)])
def test_amplitude_just_inside_and_just_past_five_percent(dev, expect):
    amps = [0.5 * (1 + dev)] * 30 + [0.5] * 200
    t, x = _record([T0] * 230, amps)
    assert S.settle_count(t, x, 1e-9) == pytest.approx(expect, abs=0.05)


def test_a_slow_period_is_caught_from_both_sides():
    for sign in (+1, -1):
        per = [T0] * 40 + [T0 * (1 + sign * 0.0102)] + [T0] * 200
        t, x = _record(per)
        assert S.settle_count(t, x, 1e-9) == pytest.approx(41, abs=0.05)   # the slow one is the 41st


def test_offset_count_reached_or_a_lower_bound_past_the_limit():
    per = [T0 * 1.05] * 20 + [T0] * 300
    t, x = _record(per)
    f_end = 1 / T0
    inside = S.start_figures(t, x, 1e-9, f_end * (1 - 0.0099))
    assert inside["offset_reached"] and inside["value"] == pytest.approx(20 * 1.05, abs=0.1)
    past = S.start_figures(t, x, 1e-9, f_end * (1 - 0.0101))
    assert not past["offset_reached"]
    assert past["offset"] == pytest.approx((t[-1] - 1e-9) * f_end * (1 - 0.0101), rel=1e-6)
    assert past["value"] > 100 and past["value"] == past["offset"]
    assert float(S.start_row(past)) > 100


def test_the_row_is_the_worse_of_the_two_counts_in_both_orders():
    # from below: the band around a lower steady f is entered first (offset < hand-over)
    per = [T0 * (1 + 0.05 * np.exp(-k / 15)) for k in range(300)]
    t, x = _record(per)
    f_end = S.end_frequency(t, x, t_start=1e-9)
    lo = S.start_figures(t, x, 1e-9, f_end * 1.009)     # steady f above the record's end
    hi = S.start_figures(t, x, 1e-9, f_end / 1.009)     # below
    assert lo["offset"] > lo["handover"] and lo["value"] == lo["offset"]
    assert hi["offset"] < hi["handover"] and hi["value"] == hi["handover"]


@pytest.mark.parametrize("bad", ["flat", "nan", "short", "f0"])
def test_garbled_records_raise(bad):
    t, x = _record([T0] * 200)
    if bad == "flat":
        with pytest.raises(MeasureError, match="oscillate"):
            S.settle_count(t, np.zeros_like(x), 1e-9)
    elif bad == "nan":
        x[len(x) // 2] = np.nan
        with pytest.raises(MeasureError):
            S.settle_count(t, x, 1e-9)
    elif bad == "short":
        with pytest.raises(MeasureError):
            S.settle_count(t[:5], x[:5], 1e-9)
    else:
        with pytest.raises(S.StartError):
            S.start_figures(t, x, 1e-9, 0.0)


def test_a_record_that_never_settles_to_its_own_final_raises():
    per = [T0 * (1 + 0.03 * (k % 2)) for k in range(200)]   # +-1.5 % about the median
    t, x = _record(per)
    with pytest.raises(MeasureError, match="not within"):
        S.start_figures(t, x, 1e-9, 1 / T0)


def test_pushing_sign_and_both_orders():
    assert S.pushing(2.40e9, 2.50e9) == pytest.approx(1.0)
    assert S.pushing(2.50e9, 2.40e9) == pytest.approx(-1.0)
    for bad in (0.0, float("nan"), -1.0):
        with pytest.raises(S.StartError):
            S.pushing(bad, 2.4e9)


# ---------------------------------------------------------------- the checker on the three rows
STEPS = {"CORE_PUSH": 0.001, "CORE_START_RAMP": 0.01, "CORE_START_EVEN": 0.01}


def _run_check(tmp_path, capsys, rows, rid, corners):
    g = next(g for g in check.GATES if g.target == "core3-start")
    assert rid in g.ids and g.source == "rev3"
    f = tmp_path / "r.csv"
    f.write_text("id,corner,source,form,value\n" + "".join(
        f"{rid},{c},rev3,{g.form['ci']},{v}\n" for c, v in rows))
    rc = check.main(["--source", "rev3", "--corners", corners, "--ids", rid, "--unmet", "none",
                     "--results", str(f), "--report", str(tmp_path / "rep.md")])
    return rc, capsys.readouterr().out


@pytest.mark.parametrize("rid", list(STEPS))
@pytest.mark.parametrize("where,ok", [("at", True), ("inside", True), ("past", False)])
def test_rows_just_past_their_limits(tmp_path, capsys, rid, where, ok):
    row = {r["id"]: r for r in spec.read()[1]}[rid]
    assert row["min"] is None and row["max"] is not None
    v = row["max"] + {"at": 0, "inside": -1, "past": 1}[where] * STEPS[rid]
    rc, out = _run_check(tmp_path, capsys, [("ss", f"{v:.6g}")], rid, "ss")
    assert (rc == 0) == ok and re.search(rf"^{'PASS' if ok else 'FAIL'}\s+{rid}\s+ss", out, re.M), out


@pytest.mark.parametrize("rid", list(STEPS))
@pytest.mark.parametrize("bad", ["tt", "ss", "ff"])
def test_one_corner_past_while_the_others_pass(tmp_path, capsys, rid, bad):
    lim = {r["id"]: r for r in spec.read()[1]}[rid]["max"]
    rows = [(c, f"{lim + (1 if c == bad else -1) * STEPS[rid]:.6g}") for c in ("tt", "ss", "ff")]
    rc, out = _run_check(tmp_path, capsys, rows, rid, "tt,ss,ff")
    assert rc == 1
    for c in ("tt", "ss", "ff"):
        assert re.search(rf"^{'FAIL' if c == bad else 'PASS'}\s+{rid}\s+{c}", out, re.M), (c, out)


@pytest.mark.parametrize("value", ["abc", "FAILED: ngspice: no run", "", "nan"])
def test_garbled_or_failed_value_fails(tmp_path, capsys, value):
    rc, out = _run_check(tmp_path, capsys, [("tt", value)], "CORE_START_RAMP", "tt")
    assert rc == 1 and re.search(r"^FAIL\s+CORE_START_RAMP\s+tt", out, re.M), out


# ---------------------------------------------------------------- the sequencer as drawn
def test_sequencer_netlist_follows_the_design_table():
    f = BUILD / "netlist" / "start3.spice"
    if not f.is_file():
        pytest.fail(f"{f} missing: run `make netlist`")
    lines = [l.split() for l in f.read_text().splitlines() if l.startswith("X")]
    flops = {l[0]: l for l in lines if l[-1] == "sg13g2_dfrbp_1"}
    nd, nb = START3["done_bit"], START3["boost_bit"]
    assert sorted(flops) == sorted([f"XF{k}" for k in range(nd + 1)] + ["XFB"])
    for k in range(nd + 1):      # Q Q_N CLK D RESET_B: a toggle stage on the previous Q_N
        q, qn, clk, d, rst = flops[f"XF{k}"][1:6]
        assert (q, qn, d, rst) == (f"q{k}", f"qn{k}", f"qn{k}", "en")
        assert clk == ("ckg" if k == 0 else f"qn{k - 1}")
    assert flops["XFB"][3] == f"q{nb}" and flops["XFB"][4] == "vdd"
    gate = next(l for l in lines if l[-1] == "sg13g2_nor2_1")
    assert gate[1:4] == ["ckg", "ck", f"q{nd}"]
    inv = {l[1]: l[2] for l in lines if l[-1] == "sg13g2_inv_1"}
    assert inv == {"st": f"q{nd}", "stb": "st"}


# ---------------------------------------------------------------- the gate's figures, recomputed
def _gate_outputs():
    if not S.DETAIL.is_file() or not S.OUT.is_file():
        pytest.fail(f"{S.DETAIL} / {S.OUT} missing: run `make core3-start` first")
    return json.loads(S.DETAIL.read_text()), {(r["id"], r["corner"]): r["value"]
                                               for r in csv.DictReader(open(S.OUT))}


def _wave(path):
    names = path.read_text().split("\n", 1)[0].split()
    w = np.loadtxt(path, skiprows=1)
    return {n: w[:, i] for i, n in enumerate(names)}


def _fft_f(t, x, t0, t1):
    m = (t >= t0) & (t <= t1)
    dt = t[1] - t[0]
    sp = np.abs(np.fft.rfft((x[m] - x[m].mean()) * np.hanning(m.sum()), n=1 << 18))
    return np.fft.rfftfreq(1 << 18, dt)[np.argmax(sp)]


def test_pushing_recomputed_by_fft_from_the_gate_runs():
    det, res = _gate_outputs()
    for c in ("tt", "ss", "ff"):
        f = []
        for s in ("lo", "hi"):
            w = _wave(BUILD / "sim" / f"c3push_{c}_{s}" / "core.txt")
            f.append(_fft_f(w["time"], w["d1"], w["time"][-1] - 4e-9, w["time"][-1]))
        push = (f[1] - f[0]) / 0.1 / 1e9
        # the FFT bin of a 4 ns window is coarse (0.25 GHz / 2^18 zero padding interpolates):
        # within 0.15 GHz/V and the same sign catches a factor of 2 and a swapped sense
        assert np.sign(push) == np.sign(det["corners"][c]["push"])
        assert float(res["CORE_PUSH", c]) == pytest.approx(abs(push), abs=0.15), (c, push)


def test_start_counts_recomputed_on_falling_edges_from_the_gate_runs():
    """The hand-over count again, on falling zero crossings and per-half-cycle amplitudes (an
    independent reading of the same record): within 3 periods."""
    det, res = _gate_outputs()
    for c in ("tt", "ss", "ff"):
        for kind, rid in (("ramp", "CORE_START_RAMP"), ("even", "CORE_START_EVEN")):
            d = det["corners"][c][kind]
            assert "error" not in d, (c, kind, d)
            w = _wave(BUILD / "sim" / f"c3start_{c}_{kind}" / "start.txt")
            t, x = w["time"], -w["d1"]          # falling edges of d1 = rising edges of -d1
            t0 = S.START["tr"] if kind == "ramp" else S.START["ten_even"]
            n = S.settle_count(t, x, t0)
            assert n == pytest.approx(d["handover"], abs=3), (c, kind, n, d["handover"])
            assert float(res[rid, c]) == pytest.approx(max(d["handover"], d["offset"]), rel=1e-4)
            f_end = _fft_f(t, w["d1"], t[-1] - 0.2 * (t[-1] - t0), t[-1])
            assert f_end == pytest.approx(d["f_end"], rel=0.01)
