"""White-FM phase noise from the accumulated jitter of an edge record (ringvco.jitter), on
synthetic edge records (no ngspice, fixed seeds).

Record: t_k = k T + sum_{j<=k} w_j + e_k, T = 1 / 2.44 GHz, w white FM of sigma_w per period
(sigma_w = 330 fs: L(1 MHz) = f0^3 sigma_w^2 / df^2 = -88 dBc/Hz), e white PM of sigma_e =
107 fs per edge (the non-accumulating edge noise of the ring's single-ended edges), 20000
periods.  From the model:
- accumulated jitter var(N) = 2 sigma_e^2 + N sigma_w^2: the fit's slope is the white FM alone;
- single periods: var = sigma_w^2 + 2 sigma_e^2, so the period-jitter figure reads high by
  10 log10((sigma_w^2 + 2 sigma_e^2) / sigma_w^2) = 0.83 dB here;
- adjacent periods P_k = T + w_k + e_k - e_{k-1}: Cov(P_k, P_{k+1}) = -sigma_e^2, so
  rho1 = -sigma_e^2 / (sigma_w^2 + 2 sigma_e^2) = -0.087 here.
"""
import numpy as np
import pytest

from ringvco import jitter as J

F0 = 2.44e9
T = 1 / F0
L_TRUE = -88.0
SIGMA_W = np.sqrt(10 ** (L_TRUE / 10) * 1e12 / F0 ** 3)      # 330 fs
SIGMA_E = 107e-15
M = 20000
# 0.3 dB: the fit's standard error at 20000 periods is about 0.12 dB (its own L_err_db, held
# below 0.15 here; the scatter of L over 40 synthetic records of this length was 0.12-0.13 dB),
# so 0.3 dB is about 2.5 standard errors, and a routine that takes the white PM as white FM
# (0.83 dB high) fails it.
TOL_DB = 0.3


def record(seed, m=M, sigma_w=SIGMA_W, sigma_e=SIGMA_E):
    rng = np.random.default_rng(seed)
    w = rng.normal(0.0, sigma_w, m)
    e = rng.normal(0.0, sigma_e, m + 1)
    return np.arange(m + 1) * T + np.concatenate([[0.0], np.cumsum(w)]) + e


@pytest.fixture(scope="module")
def fits():
    """white_fm of one 20000-period record (seed 11) without and with the white PM: the same
    white-FM draws (w is drawn before e), so the two differ by the PM alone."""
    return {se: J.white_fm(record(11, sigma_e=se)) for se in (0.0, SIGMA_E)}


def test_model_numbers():
    assert SIGMA_W == pytest.approx(330.3e-15, rel=1e-3)
    assert 10 * np.log10(F0 ** 3 * SIGMA_W ** 2 / 1e12) == pytest.approx(-88.0, abs=1e-9)


@pytest.mark.parametrize("sigma_e", [0.0, SIGMA_E], ids=["white_fm_only", "with_white_pm"])
def test_white_fm_recovers_the_known_l_and_the_period_figure_reads_the_pm_too(fits, sigma_e):
    r = fits[sigma_e]
    assert r["n"] == M and r["n_min"] == 3 and r["n_max"] == M // 4
    # the walk moves the record's mean period by sigma_w / (sqrt(M) T) = 5.7e-6 (one sigma)
    assert r["f0"] == pytest.approx(F0, rel=3e-5)
    assert r["L_err_db"] < 0.15, r["L_err_db"]
    assert abs(r["L"] - L_TRUE) <= TOL_DB, r
    # the intercept is the white PM, 2 sigma_e^2, within 3 of its standard errors
    assert abs(r["a"] - 2 * sigma_e ** 2) <= 3 * r["se_a"], (r["a"], 2 * sigma_e ** 2, r["se_a"])
    # the period-jitter figure of the same record: high by the white PM's share
    excess = 10 * np.log10((SIGMA_W ** 2 + 2 * sigma_e ** 2) / SIGMA_W ** 2)
    assert abs(r["L_period"] - (L_TRUE + excess)) <= TOL_DB, (r["L_period"], excess)
    # rho1 from the model; the sample lag-1 correlation of 20000 periods scatters by about
    # 1 / sqrt(20000) = 0.007, held within 0.03
    rho = -sigma_e ** 2 / (SIGMA_W ** 2 + 2 * sigma_e ** 2)
    assert abs(r["rho1"] - rho) <= 0.03, (r["rho1"], rho)


def test_which_part_each_routine_measures(fits):
    """With white PM the period figure exceeds the accumulated-jitter figure by the PM's share
    (0.83 dB) and rho1 is clearly negative; without it they agree and rho1 is near 0.  Adding
    the PM to the same white-FM draws moves the accumulated-jitter figure by far less than the
    period figure."""
    pm, fm = fits[SIGMA_E], fits[0.0]
    excess = 10 * np.log10((SIGMA_W ** 2 + 2 * SIGMA_E ** 2) / SIGMA_W ** 2)
    assert excess == pytest.approx(0.827, abs=0.001)
    assert pm["L_period"] - pm["L"] == pytest.approx(excess, abs=TOL_DB)
    assert abs(fm["L_period"] - fm["L"]) <= TOL_DB
    assert pm["rho1"] < -0.06 and abs(fm["rho1"]) < 0.03
    assert pm["L_period"] - fm["L_period"] == pytest.approx(excess, abs=0.05)
    assert abs(pm["L"] - fm["L"]) < 0.2


def test_short_record_uncertainty_is_the_scatter():
    """At the ring's record length (242 periods, n_min 3, n_max 60) the fit's L_err_db is the
    scatter of L over 30 records within 30 % (the scatter of 30 draws is itself known to about
    13 %): the uncertainty RING_PN reports is not a guess.  Both about 1.1 dB."""
    ls, errs = [], []
    for s in range(30):
        r = J.white_fm(record(100 + s, m=242), n_min=3, n_max=60)
        ls.append(r["L"])
        errs.append(r["L_err_db"])
    sd, err = float(np.std(ls, ddof=1)), float(np.mean(errs))
    assert 0.7 <= sd / err <= 1.3, (sd, err)
    assert 0.8 <= err <= 1.5, err


def test_accumulated_variance_follows_the_model():
    t = record(13)
    ns, v = J.accumulated(t, [1, 10, 100, 1000])
    assert list(ns) == [1, 10, 100, 1000]
    for n, x in zip(ns, v):
        r = n / M
        exp = 2 * SIGMA_E ** 2 * (1 + r * r) + SIGMA_W ** 2 * n * (1 - r)
        # overlapping estimate: relative scatter about sqrt(4 N / (3 M)); 4 of those
        assert abs(x / exp - 1) <= 4 * np.sqrt(4 * n / (3 * M)) + 0.02, (n, x, exp)


def test_crossings_and_differential_edges():
    t = np.linspace(0, 9.95e-9, 9951)
    f = 1e9
    vp = 0.6 + 0.4 * np.sin(2 * np.pi * f * t)
    vn = 0.6 - 0.4 * np.sin(2 * np.pi * f * t)
    e = J.diff_edges(t, vp, vn)
    # rising zero crossings of 0.8 sin: k / f for k = 1..9 (t = 0 is not a crossing: starts at 0)
    assert e == pytest.approx(np.arange(1, 10) / f, abs=1e-15)
    fall = J.crossings(t, vp - vn, 0.0, rising=False)
    assert fall == pytest.approx((np.arange(0, 10) + 0.5) / f, abs=1e-15)
    with pytest.raises(J.JitterError):
        J.diff_edges(t, vp, vn[:-1])


# ----------------------------------------------------------------- the verdict at the limit
def _scaled(t, target):
    """The record with its deviations from k T scaled so that white_fm's L lands on target
    (L scales as 20 log10 of the deviations: two steps reach it to 1e-4 dB)."""
    k = np.arange(t.size)
    for _ in range(2):
        s = 10 ** ((target - J.white_fm(t)["L"]) / 20)
        t = k * T + s * (t - k * T)
    return t


@pytest.mark.parametrize("step,expect", [(-0.01, "pass"), (0.01, "fail")], ids=["just_inside", "just_past"])
def test_estimate_just_inside_passes_just_past_fails(step, expect):
    """One step = 0.01 dB (the results' resolution): an estimate at -88.01 against the maximum
    -88 passes, at -87.99 fails."""
    t = _scaled(record(14, m=2000), -88.0 + step)
    L = J.white_fm(t)["L"]
    assert L == pytest.approx(-88.0 + step, abs=1e-3)
    assert J.verdict(L, -88.0) == expect


def test_verdict_at_the_limit_and_garbled():
    assert J.verdict(-88.0, -88.0) == "pass"
    assert J.verdict(-88.0 + 1e-9, -88.0) == "fail"
    for bad in (float("nan"), float("inf")):
        with pytest.raises(J.JitterError):
            J.verdict(bad, -88.0)


# ----------------------------------------------------------------- garbled input
def _shuffled():
    t = record(15, m=500)
    np.random.default_rng(15).shuffle(t)
    return t


@pytest.mark.parametrize("edges", [
    np.array([]),
    np.where(np.arange(501) == 250, np.nan, record(16, m=500)),
    _shuffled(),
    record(17, m=4),                     # 5 edges
], ids=["empty", "nan", "shuffled", "five_edges"])
def test_garbled_input_raises(edges):
    with pytest.raises(J.JitterError):
        J.white_fm(edges)
    with pytest.raises(J.JitterError, match="record p2-n2"):
        J.combine([record(18, m=500), edges], names=["p1-n1", "p2-n2"])


def test_falling_accumulated_jitter_raises_not_a_number():
    """Edges whose accumulated jitter falls over the fit range (a periodic edge error of 20
    periods, fitted over N = 10..20, where sin^2(pi N / 20) falls from 1 to 0) give a negative
    slope: JitterError, not an L."""
    k = np.arange(2001)
    t = k * T + 2e-12 * np.sin(2 * np.pi * k / 20) + np.concatenate(
        [[0.0], np.cumsum(np.random.default_rng(19).normal(0, 1e-15, 2000))])
    with pytest.raises(J.JitterError, match="not positive"):
        J.white_fm(t, n_min=10, n_max=20)


def test_n_range_too_long_for_the_record_raises():
    with pytest.raises(J.JitterError, match="unusable"):
        J.white_fm(record(20, m=100), n_min=3, n_max=60)


# ----------------------------------------------------------------- power mean, both orders
def test_power_mean_of_unequal_phases_in_both_orders():
    a = record(21, m=2000, sigma_w=SIGMA_W * 10 ** (-2 / 20))     # about -90 dBc/Hz
    b = record(22, m=2000, sigma_w=SIGMA_W * 10 ** (2 / 20))      # about -86 dBc/Hz
    la, lb = J.white_fm(a)["L"], J.white_fm(b)["L"]
    assert lb - la > 2.0
    mean = 10 * np.log10((10 ** (la / 10) + 10 ** (lb / 10)) / 2)
    ab, ba = J.combine([a, b]), J.combine([b, a])
    assert ab["L"] == pytest.approx(mean, abs=1e-9)
    assert ba["L"] == pytest.approx(mean, abs=1e-9)
    assert [p["L"] for p in ab["pairs"]] == pytest.approx([la, lb], abs=1e-12)
    assert [p["L"] for p in ba["pairs"]] == pytest.approx([lb, la], abs=1e-12)
    # not the max, not the min, not the mean of the dB values
    for x in (ab["L"], ba["L"]):
        assert min(la, lb) + 0.5 < x < max(la, lb) - 0.5
        assert abs(x - (la + lb) / 2) > 0.1
    assert J.power_mean([-90.0, -86.0]) == J.power_mean([-86.0, -90.0]) == pytest.approx(
        10 * np.log10((1e-9 + 10 ** -8.6) / 2), abs=1e-12)
    with pytest.raises(J.JitterError):
        J.power_mean([])
    with pytest.raises(J.JitterError):
        J.combine([])
