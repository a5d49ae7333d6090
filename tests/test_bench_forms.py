"""The CI forms are shorter by count only, and what they change moves the figures by less than
1 %: the core's ci form (a window of codes found by locating runs, a 10 ps tuning step) and the
mux's ci form (10 ps, no Ron/settling runs).  Each is held against the 5 ps short form on the
real netlists at tt, from the gates' own CI results (make test runs the gates first)."""
import json

import numpy as np
import pytest

from ringvco import benches as B
from ringvco import corners as C
from ringvco import muxbench as M
from ringvco.ngspice import read_wrdata, run_many
from ringvco.paths import BUILD

TOL = 0.01


def test_window_around_the_nearest_code():
    f = {k: 1.9e9 + 0.1e9 * k for k in range(16)}           # 2.4 GHz at code 5, 2.5 at 6
    assert B.window(f, 5) == [3, 4, 5, 6, 7]
    f = {k: 2.0e9 + 0.02e9 * k for k in range(16)}          # top code nearest: shifted, not cut
    assert B.window(f, 5) == [11, 12, 13, 14, 15]
    f = {k: 2.5e9 + 0.05e9 * k for k in range(16)}          # bottom code nearest
    assert B.window(f, 5) == [0, 1, 2, 3, 4]
    f[0] = f[1] = None                                      # codes that did not oscillate
    assert B.window(f, 5) == [0, 1, 2, 3, 4]
    with pytest.raises(B.MeasureError, match="no trim code oscillates"):
        B.window({k: None for k in range(16)}, 5)


def test_ci_form_differs_from_short_only_by_count():
    ci, short = B.FORMS["ci"], B.FORMS["short"]
    assert {k: v for k, v in ci.items() if k not in ("dt", "window")} == \
        {k: v for k, v in short.items() if k != "dt"}
    assert ci["dt"] == 2 * short["dt"] and ci["window"] == 5
    assert M.FORMS["ci"]["dt"] == 2 * M.FORMS["short"]["dt"] and not M.FORMS["ci"]["settle"]


@pytest.fixture(scope="module")
def ci_detail():
    p = BUILD / "bench_detail.json"
    assert p.is_file(), "no build/bench_detail.json: run the sim gate (make test runs it) first"
    det = json.loads(p.read_text())
    assert det["tt"].get("form") == "ci", "build/bench_detail.json is not from the ci form"
    mux = BUILD / "amux_detail.json"
    assert mux.is_file(), "no build/amux_detail.json: run the mux-sim gate first"
    return det, json.loads(mux.read_text())


def test_ci_step_moves_the_figures_less_than_1_percent(ci_detail):
    """At tt: the centring code's tuning run and the mux's off run, at the short form's 5 ps,
    against the ci form's 10 ps results (frequency at the three Vtune points, current, the
    mux's node voltages and ring frequency)."""
    det, mux = ci_detail
    tu, c = det["tt"], C.load()["tt"]
    dut = BUILD / "netlist" / "vco_core.spice"
    from ringvco.amux import build_netlist
    jobs = [(B.deck_tune(c, dut, tu["centre"], "short"), "form5_tune_tt", ("tune.txt",)),
            (M.deck_core(c, dut, build_netlist(), tu["centre"], tu["vt_c"], 0, M.FORMS["short"]["dt"]),
             "form5_mux_tt", ("core.txt",))]
    d = run_many(jobs, label="forms")
    f5, i5, _ = B.measure_tune(d["form5_tune_tt"], "short")
    f10 = np.array(tu["f"][tu["centre"]])
    i10 = np.array(tu["i"][tu["centre"]])
    print(f"tt code {tu['centre']}: f 5 ps {np.round(f5 / 1e9, 4)} GHz, 10 ps {np.round(f10 / 1e9, 4)}; "
          f"I 5 ps {np.round(i5 * 1e3, 4)} mA, 10 ps {np.round(i10 * 1e3, 4)}")
    assert np.max(np.abs(f10 / f5 - 1)) < TOL
    assert np.max(np.abs(i10 / i5 - 1)) < TOL
    off5 = M.measure_core(d["form5_mux_tt"])
    off10 = mux["tt"]["off"]
    assert abs(off10["f"] / off5["f"] - 1) < TOL
    for k in M.NODES:
        assert abs(off10["node"][k] / off5["node"][k] - 1) < TOL / 10, k
    assert read_wrdata(d["form5_tune_tt"] / "tune.txt")["time"][-1] > 60e-9
