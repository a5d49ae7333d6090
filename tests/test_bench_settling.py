"""The operating-point bench measures the static pushing only from settled frequencies.

Synthetic waveforms (no simulation): a ring whose frequency follows the bench's VDD steps.
Settled steps give the pushing exactly; a step still recovering at its end (the replica bias
loop's tail, as seen at ss with 15 ns steps) must not give a number.
"""
import numpy as np

from ringvco import benches as B
from ringvco.measure import PHASES

FORM = "short"


def _wave(f_of_t):
    F = B.FORMS[FORM]
    t = np.arange(0.0, F["t_op"] + 2 * F["t_push"], 1e-12)
    ph = 2 * np.pi * np.cumsum(f_of_t(t)) * 1e-12
    w = {"time": t, "d1": np.sin(ph), "idd": np.full_like(t, -1e-3)}
    for k, p in enumerate(PHASES):          # p1..p4, n1..n4 at 45 deg steps
        w[f"v({p})"] = 0.5 + 0.4 * np.sin(ph - np.pi / 4 * k)
    return w


def _steps(f0, push, tau):
    """f = f0 at the corner supply, f0 -/+ push*50 mV after the steps, approached with tau."""
    F = B.FORMS[FORM]
    t1, tp = F["t_op"], F["t_push"]

    def f(t):
        out = np.full_like(t, f0)
        for start, target, prev in ((t1, f0 - push * 0.05, f0), (t1 + tp, f0 + push * 0.05,
                                                                  f0 - push * 0.05)):
            m = t >= start
            out[m] = target + (prev - target) * np.exp(-(t[m] - start) / tau)
        return out
    return f


def test_settled_steps_give_the_static_pushing():
    m = B.measure_op(_wave(_steps(2.44e9, 0.8e9, 5e-9)), FORM)
    assert m["push_error"] is None
    assert abs(m["push"] - 0.8) < 0.01
    assert abs(m["f_op"] / 2.44e9 - 1) < 1e-3


def test_unsettled_step_gives_no_pushing():
    # tau 40 ns: the frequency still moves ~10 % of the step within the last 5 ns window
    m = B.measure_op(_wave(_steps(2.44e9, 0.8e9, 40e-9)), FORM)
    assert m["push"] is None
    assert "still moving" in m["push_error"]
    assert abs(m["f_op"] / 2.44e9 - 1) < 1e-3      # the other rows stand


def test_rows_at_2440_fail_without_a_centring_code():
    """Planted: an extracted-like ring whose top code stops at 1.95 GHz.  The op bench then runs
    at the nearest code; its current, pushing and phase error are not the rows' figures at
    2.44 GHz and must FAIL by name, not pass on a lower current."""
    from ringvco import check, spec
    f_top = [1.80e9, 1.87e9, 1.95e9]
    tu = dict(f=[f_top] * 16, centre=15, vt_c=0.6, centred=False)
    rows = [("CORE_IDD", "tt", "pex", "1.256"), ("CORE_PUSH", "tt", "pex", "0.036"),
            ("CORE_PHASE_NOM", "tt", "pex", "0.27"), ("CORE_START_RAMP", "tt", "pex", "72.6"),
            ("CORE_IDD", "ss", "pex", "1.0")]
    out = B.off_centre(rows, "tt", "pex", tu)
    got = {(r, cn): v for r, cn, _, v in out}
    for rid in B.AT_F_C:
        assert got[(rid, "tt")].startswith("FAILED: no trim code holds 2440 MHz"), got[(rid, "tt")]
    assert got[("CORE_START_RAMP", "tt")] == "72.6" and got[("CORE_IDD", "ss")] == "1.0"
    _, srows = spec.read(spec.SPEC_CSV)
    g = check.Gate("planted", "", "pex", {"adhoc": "short"}, ids=B.AT_F_C)
    lines = check.evaluate([g], "adhoc", srows, {(r, cn, s, "short"): v for r, cn, s, v in out}, {}, ["tt"])
    assert lines and all(ln["verdict"] == "FAIL" for ln in lines), lines
    # a centred corner is untouched
    assert B.off_centre(rows, "tt", "pex", dict(tu, centred=True)) == rows


def test_benches_at_2440_refuse_an_off_centre_point(tmp_path):
    """The mux bench (MUX_FSHIFT, at 2.44 GHz) refuses a corner whose centring point is only
    the nearest code; a centred corner still reads."""
    import json
    import pytest
    from ringvco import muxbench
    p = tmp_path / "bench_detail.json"
    p.write_text(json.dumps({"tt": dict(centre=15, vt_c=0.6, centred=False),
                             "ff": dict(centre=9, vt_c=0.55, centred=True)}))
    with pytest.raises(muxbench.MuxBenchError, match="no trim code holds 2440 MHz at tt"):
        muxbench.centring("tt", p)
    assert muxbench.centring("ff", p) == (9, 0.55)
