"""White-FM phase noise from the growth of the accumulated jitter of an edge record.

Model of the edge times (k = 0 .. M, M periods):

    t_k = k T + sum_{j<=k} w_j + e_k

w_j: white frequency noise (a random walk of the edges, variance sigma_w^2 per period);
e_k: white phase noise of each edge (edge noise that does not accumulate, variance sigma_e^2).
The jitter accumulated over N periods, D_k(N) = t_{k+N} - t_k - N T, then has

    var D(N) = 2 sigma_e^2 + N sigma_w^2   =   a + c_N N

(intercept a = 2 sigma_e^2: the white-PM part; slope c_N = sigma_w^2 per period).  The edges are
a random walk of variance c tau after a delay tau, c = c_N / T = sigma_w^2 f0 [s^2/s], and the
single-sideband phase noise of that walk is

    L(df) = f0^2 c / df^2 = f0^3 sigma_w^2 / df^2          (white FM, 1/f^2)

The period-jitter conversion L = f0^3 sigma_T^2 / df^2 (ringvco.phasenoise.L_from_jitter) uses the
variance of single periods, sigma_T^2 = sigma_w^2 + 2 sigma_e^2: it counts the white-PM part as
if it were white FM and reads high by 10 log10(1 + 2 sigma_e^2 / sigma_w^2).  Its adjacent
periods are then anti-correlated, rho1 = -sigma_e^2 / (sigma_w^2 + 2 sigma_e^2).  `white_fm`
returns both figures and rho1, so a record shows which part each routine measures.

Functions: `crossings` (linear interpolation), `diff_edges` (rising zero crossings of vp - vn),
`accumulated` (var D(N) over overlapping k), `white_fm` (the fit and L), `combine` (several
differential pairs of one oscillator, power mean), `power_mean`, `verdict` (L against a maximum).
Every input that cannot be analysed raises JitterError with the reason; no function returns a
number for it.
"""
from __future__ import annotations

import numpy as np

#: fewest whole periods a record must hold
MIN_PERIODS = 20
#: fewest distinct N in the fit
MIN_POINTS = 3
#: the fit uses every integer N in [n_min, n_max] up to this many N (the ring's 3 .. 60: 58 N) ...
MAX_POINTS = 64
#: ... and above it a geometric grid of about this many N (on a synthetic record of 20000
#: periods, N = 3 .. 5000, grids of 24, 32, 48 and 61 N gave one L_err_db, 0.118 dB, and L within
#: 0.001 dB; the covariance's cost grows as the square of the count)
GEOM_POINTS = 24
#: the fit's iteration stops when a and c_N change by less than this fraction of c_N
TOL = 1e-6
#: floor of sigma_e^2 in the weight model, as a fraction of c_N (see _se2)
SE2_FLOOR = 0.01
#: dB per unit relative error of a power (10 log10 e)
DB_PER_REL = 10.0 / np.log(10.0)


class JitterError(ValueError):
    """Raised with a reason whenever an edge record cannot be analysed."""


# --------------------------------------------------------------------------- edges
def crossings(t, v, level=0.0, rising=True) -> np.ndarray:
    """Times where v crosses `level` (rising: from below to at-or-above; falling: the reverse),
    by linear interpolation between the two samples around the crossing.  t must be strictly
    increasing and both arrays finite and of one length."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise JitterError(f"time and value arrays must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise JitterError(f"{t.size} samples: no crossing can be found")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise JitterError("non-finite samples in the waveform")
    if np.any(np.diff(t) <= 0):
        raise JitterError("time axis is not strictly increasing")
    y = v - float(level)
    if rising:
        i = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        i = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    return t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def diff_edges(t, vp, vn) -> np.ndarray:
    """Rising zero crossings of the differential signal vp - vn (edge times [s])."""
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if vp.shape != vn.shape:
        raise JitterError(f"vp and vn differ in length: {vp.shape} and {vn.shape}")
    return crossings(t, vp - vn, 0.0, True)


def _check(edges) -> np.ndarray:
    """The edge checks of ringvco.phasenoise (numeric, 1-D, finite, strictly increasing), with
    this module's minimum of MIN_PERIODS periods and its own error class."""
    from .phasenoise import _check_edges
    return _check_edges(edges, MIN_PERIODS + 1, JitterError)


# --------------------------------------------------------------------------- accumulated jitter
def accumulated(edges, n_list):
    """(N, var): for each N of n_list the variance over k (overlapping, k = 0 .. M - N) of
    D_k(N) = t_{k+N} - t_k - N T_mean, T_mean = (t_M - t_0) / M the record's mean period.
    The mean square is taken about 0: the centring is N T_mean, not the sample mean of D(N).
    Its expectation under the module's model is (white_fm's regressors)

        E var(N) = 2 sigma_e^2 (1 + r^2 - 2 r / K) + sigma_w^2 N (1 - r),   r = N / M, K = M - N + 1

    (the record's own mean period takes up part of the walk: a fraction N / M of it at lag N)."""
    t = _check(edges)
    m = t.size - 1
    ns = np.asarray(n_list, dtype=int).ravel()
    if ns.size == 0:
        raise JitterError("no N given")
    if ns.min() < 1 or ns.max() > m - 1:
        raise JitterError(f"N must be within [1, {m - 1}] for {m} periods, got {ns.min()} .. {ns.max()}")
    tm = (t[-1] - t[0]) / m
    tr = t - t[0]
    out = np.empty(ns.size)
    for i, n in enumerate(ns):
        d = (tr[n:] - tr[:-n]) - n * tm
        out[i] = float(np.mean(d * d))
    return ns, out


def _regressors(ns, m):
    """Columns (intercept a, slope c_N) of E var(N), see `accumulated`."""
    ns = np.asarray(ns, dtype=float)
    r = ns / m
    k = m - ns + 1
    return np.column_stack([1.0 + r * r - 2.0 * r / k, ns * (1.0 - r)])


def _lag_cov(n1, n2, k1, k2, sw2, se2):
    """Cov(var(N1), var(N2)) of the overlapping estimates for Gaussian w and e (the centring by
    the record's mean period left out): (2 / (K1 K2)) sum_{k,l} Cov(D_k(N1), D_l(N2))^2, summed
    over the lag d = l - k with its count of (k, l) pairs.  n2, k2 may be arrays (one row of the
    matrix at once); the lag runs over [-max n2, n1], the terms outside [-n2, n1] are zero."""
    n2 = np.atleast_1d(np.asarray(n2))[:, None]
    k2 = np.atleast_1d(np.asarray(k2))[:, None]
    d = np.arange(-int(n2.max()), n1 + 1)[None, :]
    ov = np.clip(np.minimum(n1, d + n2) - np.maximum(0, d), 0, None)
    e = ((d == 0).astype(float) + (d == n1 - n2) - (d == n1) - (d == -n2))
    cv = sw2 * ov + se2 * e
    cnt = np.clip(np.minimum(k1, k2 - d) - np.maximum(0, -d), 0, None)
    return 2.0 * np.sum(cnt * cv * cv, axis=1) / (k1 * k2[:, 0])


def _cov(ns, m, sw2, se2):
    """The model covariance matrix of the estimates var(N), N in ns (see _lag_cov)."""
    ns = np.asarray(ns, dtype=int)
    ks = m - ns + 1
    n = ns.size
    s = np.zeros((n, n))
    for i in range(n):
        s[i, i:] = _lag_cov(int(ns[i]), ns[i:], int(ks[i]), ks[i:], sw2, se2)
        s[i:, i] = s[i, i:]
    return s


def _se2(a, cn):
    """sigma_e^2 of the weight model: a / 2, floored at SE2_FLOOR c_N.  The covariance of the
    var(N) of a pure random walk is nearly singular, so without a floor a fitted a that wanders
    about 0 would switch the weights and the iteration could cycle.  The floor shapes only the
    weights, not the model of E var(N) that is fitted; it is not an estimate."""
    return max(a / 2, SE2_FLOOR * cn)


def _gls(x, v, s):
    """Generalised least squares of v on the columns of x with covariance s: (beta, cov(beta),
    chi^2 of the residuals).  Whitened by the Cholesky factor of s scaled to unit diagonal."""
    d = np.sqrt(np.diag(s))
    try:
        ch = np.linalg.cholesky(s / np.outer(d, d))
    except np.linalg.LinAlgError as exc:
        raise JitterError(f"covariance of the var(N) not positive definite: {exc}") from None
    xw = np.linalg.solve(ch, x / d[:, None])
    vw = np.linalg.solve(ch, v / d)
    beta, *_ = np.linalg.lstsq(xw, vw, rcond=None)
    r = vw - xw @ beta
    return beta, np.linalg.inv(xw.T @ xw), float(r @ r)


def n_grid(n_min, n_max) -> np.ndarray:
    """The N of the fit: every integer in [n_min, n_max] when that is at most MAX_POINTS N, else
    a geometric grid of about GEOM_POINTS distinct integers from n_min to n_max."""
    if n_max - n_min + 1 <= MAX_POINTS:
        return np.arange(n_min, n_max + 1)
    return np.unique(np.round(np.geomspace(n_min, n_max, GEOM_POINTS)).astype(int))


# --------------------------------------------------------------------------- the estimate
def white_fm(edges, f_off=1e6, n_min=3, n_max=None, max_iter=200):
    """White-FM L(f_off) [dBc/Hz] from the growth of the accumulated jitter of one edge record.

    Fit: var(N) = a + c_N N over N in [n_min, n_max] (n_max default: a quarter of the record's
    periods; every integer N, or on long records a geometric grid, see n_grid), with
    the regressors corrected for the centring by the record's own mean period (`accumulated`).
    Weights: generalised least squares, weight matrix S^-1, S the covariance of the estimates
    var(N) under the model for Gaussian noise at the current fit (sigma_w^2 = c_N,
    sigma_e^2 = max(a / 2, SE2_FLOOR c_N), see _se2), each element a lag sum (`_lag_cov`).
    The overlapping estimates at neighbouring N are strongly correlated and Var(var(N)) grows
    about as N^3 / K, so a diagonal weighting would waste most of the record (on synthetic
    records of 20000 and of 242 periods, n_min = 3, it gave a 1.4-1.9 x larger scatter of L
    than this fit); S^-1 weighs the DIFFERENCES of neighbouring var(N), which carry the growth.
    Start at a = 0, c_N = the period variance; iterate until a and c_N change by less than
    TOL c_N (else JitterError).
    Standard error of c_N: sqrt of (X' S^-1 X)^-1 at the final fit (model-based: it holds when
    the record follows white FM + white PM; chi2_dof, the whitened residuals' chi^2 per degree
    of freedom, shows how far it does: 0.97 on synthetic records of 20000 periods that follow the
    model, 0.76-0.87 at 242 periods, where the fitted parameters take a larger share).  L_err_db = 10 log10(e) se(c) / c
    (first order).  On short records L (in dB) is low on average (the log of a noisy power, and
    the fit's own skew): by about 0.2 dB over 300 synthetic records of 242 periods, n_min = 3
    (white FM, with and without white PM), where L_err_db is about 1.1 dB.

    Returns dict: f0 [Hz], T [s], n (periods), n_min, n_max, n_points, a [s^2] (white-PM
    intercept, 2 sigma_e^2; may come out slightly negative on a record without white PM), se_a,
    sigma_e [s] (sqrt(max(a, 0) / 2)), c_n [s^2 per period], c [s^2/s] (= c_n / T), L [dBc/Hz]
    = 10 log10(f0^2 c / f_off^2), L_err_db, sigma_T [s] (single periods), L_period [dBc/Hz] =
    10 log10(f0^3 sigma_T^2 / f_off^2) (the period-jitter figure, for comparison), rho1
    (adjacent-period correlation), chi2_dof, iterations.
    Raises JitterError: fewer than MIN_PERIODS periods, non-finite or non-monotonic edges, an
    N range with fewer than MIN_POINTS values, a slope that is not positive and finite, or a fit
    that does not settle."""
    t = _check(edges)
    f_off = float(f_off)
    if not np.isfinite(f_off) or f_off <= 0:
        raise JitterError(f"offset must be a positive frequency, got {f_off!r}")
    m = t.size - 1
    T = (t[-1] - t[0]) / m
    f0 = 1.0 / T
    if n_max is None:
        n_max = m // 4
    n_min, n_max = int(n_min), int(n_max)
    if n_min < 1 or n_max > m // 2 or n_max - n_min + 1 < MIN_POINTS:
        raise JitterError(f"N range [{n_min}, {n_max}] unusable for {m} periods (need n_min >= 1, "
                          f"n_max <= {m // 2}, at least {MIN_POINTS} values)")
    per = np.diff(t)
    var_t = float(np.var(per, ddof=1))
    if not (np.isfinite(var_t) and var_t > (16 * np.finfo(float).eps * float(np.max(np.abs(t)))) ** 2):
        raise JitterError("period jitter is zero to float64 precision: noise-free edges")
    ns = n_grid(n_min, n_max)
    ns, v = accumulated(t, ns)
    x = _regressors(ns, m)
    a, cn = 0.0, var_t
    for it in range(max_iter):
        (a_new, cn_new), _, _ = _gls(x, v, _cov(ns, m, cn, _se2(a, cn)))
        if not (np.isfinite(cn_new) and cn_new > 0):
            raise JitterError(f"accumulated-jitter slope {cn_new!r} s^2/period is not positive: no "
                              f"white-FM growth over N = {n_min} .. {n_max}")
        done = abs(cn_new - cn) <= TOL * cn and abs(a_new - a) <= TOL * cn
        a, cn = float(a_new), float(cn_new)
        if done:
            break
    else:
        raise JitterError(f"the fit did not settle in {max_iter} iterations (c_N {cn!r}, a {a!r})")
    _, vc, chi2 = _gls(x, v, _cov(ns, m, cn, _se2(a, cn)))
    se_c = float(np.sqrt(vc[1, 1]))
    c = cn / T
    rho = float(np.corrcoef(per[:-1], per[1:])[0, 1])
    return dict(f0=f0, T=T, n=m, n_min=n_min, n_max=n_max, n_points=int(ns.size), a=a,
                sigma_e=float(np.sqrt(max(a, 0.0) / 2)), se_a=float(np.sqrt(vc[0, 0])),
                c_n=cn, c=c, se_c=se_c / T,
                L=float(10 * np.log10(f0 ** 2 * c / f_off ** 2)),
                L_err_db=float(DB_PER_REL * se_c / cn),
                sigma_T=float(np.sqrt(var_t)),
                L_period=float(10 * np.log10(f0 ** 3 * var_t / f_off ** 2)),
                rho1=rho, chi2_dof=chi2 / max(ns.size - 2, 1), iterations=it + 1, f_off=f_off)


def power_mean(ls) -> float:
    """10 log10 of the mean of the linear powers 10^(L/10) (dB values in, dB out)."""
    x = np.asarray(list(ls), dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise JitterError(f"power mean of {x.tolist()!r}: empty or non-finite")
    return float(10 * np.log10(np.mean(10 ** (x / 10))))


def combine(edge_sets, f_off=1e6, n_min=3, n_max=None, names=None):
    """white_fm of each edge record (e.g. the 4 differential pairs p1-n1 .. p4-n4 of one ring)
    and their power mean.

    The 4 differential pairs of one ring are NOT independent records: they are the same ring's
    phase, delayed by a quarter of a period from pair to pair, so the white-FM walk they carry is
    one walk.  Averaging them narrows nothing statistically (L_err_db is the mean of the pairs'
    own uncertainties, not divided by sqrt(4)); it removes the phase-to-phase scatter of the edge
    noise (the white-PM part and the crossing's sampling differ per pair).

    Returns dict: L (power mean of the pairs' L), L_period (power mean of their period-jitter
    figures), rho1 (mean), L_err_db (mean), f0 (mean), a and c (means), n (fewest periods),
    n_min, n_max, and `pairs`: the white_fm dict of each record, in the order given.
    Raises JitterError if any record cannot be analysed, naming it: "record <i>" (its index), or
    "record <names[i]>" when names are given."""
    es = list(edge_sets)
    if not es:
        raise JitterError("no edge records to combine")
    names = list(range(len(es))) if names is None else list(names)
    if len(names) != len(es):
        raise JitterError(f"{len(names)} names for {len(es)} records")
    fits = []
    for i, e in enumerate(es):
        try:
            fits.append(white_fm(e, f_off, n_min, n_max))
        except JitterError as exc:
            raise JitterError(f"record {names[i]}: {exc}") from None
    return dict(L=power_mean(f["L"] for f in fits),
                L_period=power_mean(f["L_period"] for f in fits),
                rho1=float(np.mean([f["rho1"] for f in fits])),
                L_err_db=float(np.mean([f["L_err_db"] for f in fits])),
                f0=float(np.mean([f["f0"] for f in fits])),
                a=float(np.mean([f["a"] for f in fits])), c=float(np.mean([f["c"] for f in fits])),
                n=min(f["n"] for f in fits), n_min=fits[0]["n_min"], n_max=fits[0]["n_max"],
                pairs=fits)


def verdict(L, limit) -> str:
    """'pass' when L <= limit (a maximum, dBc/Hz), else 'fail'; non-finite inputs raise."""
    L, limit = float(L), float(limit)
    if not (np.isfinite(L) and np.isfinite(limit)):
        raise JitterError(f"verdict of L = {L!r} against {limit!r}: non-finite")
    return "pass" if L <= limit else "fail"
