"""Measurements on ring waveforms (numpy arrays from ngspice wrdata).

Every function raises MeasureError with the reason when the waveform does not allow the
measurement (no oscillation, too few cycles); nothing returns NaN silently.
"""
from __future__ import annotations

import numpy as np

PHASES = ["p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4"]
SPACING = 360.0 / len(PHASES)   # ideal phase spacing [deg]: 45 for the 8 phases


class MeasureError(RuntimeError):
    pass


def crossings(t, x, level=0.0, rising=True):
    """Times where x crosses `level` (linear interpolation)."""
    y = x - level
    idx = np.where((y[:-1] < 0) & (y[1:] >= 0))[0] if rising else np.where((y[:-1] > 0) & (y[1:] <= 0))[0]
    return t[idx] - y[idx] * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def frequency(t, x, t0, t1, min_cycles=2, min_amp=0.05):
    """Mean frequency of differential signal x in [t0, t1] from rising zero crossings (at least
    min_cycles whole periods: 2 keeps the extracted ring at 0.7 GHz measurable in a 5 ns window)."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 10:
        raise MeasureError(f"window {t0*1e9:.2f}-{t1*1e9:.2f} ns has no samples")
    amp = (x[m].max() - x[m].min()) / 2
    if amp < min_amp:
        raise MeasureError(f"no oscillation in {t0*1e9:.2f}-{t1*1e9:.2f} ns "
                           f"(differential amplitude {amp*1e3:.1f} mV)")
    c = crossings(t[m], x[m])
    if len(c) < min_cycles + 1:
        raise MeasureError(f"only {len(c)} crossings in {t0*1e9:.2f}-{t1*1e9:.2f} ns")
    return (len(c) - 1) / (c[-1] - c[0])


def mean_current(t, i, t0, t1):
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))


def startup_periods(t, x, t_start, amp_tol=0.05, per_tol=0.01, tail=0.2, min_amp=0.1):
    """Periods from t_start (supply settled / release) until every later cycle has an
    amplitude within amp_tol and a period within per_tol of the final values (last `tail`
    fraction of the run).  Raises if the ring never oscillates or never settles."""
    t_end = t[-1]
    tf0 = t_end - tail * (t_end - t_start)
    m = t >= tf0
    a_fin = (x[m].max() - x[m].min()) / 2
    if a_fin < min_amp:
        raise MeasureError(f"did not oscillate (final differential amplitude {a_fin*1e3:.1f} mV)")
    c = crossings(t, x)
    c = c[c > t_start]
    if len(c) < 8:
        raise MeasureError(f"only {len(c)} cycles after release: did not start")
    per = np.diff(c)
    T_fin = np.median(per[c[1:] > tf0]) if np.any(c[1:] > tf0) else per[-1]
    amps = np.array([(x[(t >= a) & (t < b)].max() - x[(t >= a) & (t < b)].min()) / 2
                     for a, b in zip(c[:-1], c[1:])])
    ok = (np.abs(per / T_fin - 1) <= per_tol) & (np.abs(amps / a_fin - 1) <= amp_tol)
    bad = np.where(~ok)[0]
    k = 0 if len(bad) == 0 else bad[-1] + 1
    if k >= len(per) - 2:
        raise MeasureError("oscillation did not settle within the run")
    return float((c[k] - t_start) / T_fin)


def phase_spacing(t, waves: dict, t0, t1):
    """Spacing (deg) between successive phases p1..p4,n1..n4,p1 from rising crossings of each
    single-ended node at its own mid-level, averaged over the cycles in [t0, t1].
    Returns (spacings[8], order_ok)."""
    m = (t >= t0) & (t <= t1)
    tt = t[m]
    cr = {}
    for ph in PHASES:
        v = waves[ph][m]
        lo, hi = v.min(), v.max()
        if hi - lo < 0.1:
            raise MeasureError(f"phase {ph} does not swing ({(hi-lo)*1e3:.0f} mV)")
        cr[ph] = crossings(tt, v, (hi + lo) / 2)
    ref = cr["p1"]
    if len(ref) < 4:
        raise MeasureError("fewer than 4 cycles for phase spacing")
    T = np.median(np.diff(ref))
    sp = []
    order_ok = True
    for i, ph in enumerate(PHASES):
        nxt = PHASES[(i + 1) % 8]
        d = []
        for tc in cr[ph][:-1]:
            later = cr[nxt][cr[nxt] > tc]
            if len(later):
                d.append(later[0] - tc)
        d = np.array(d)
        sp.append(float(np.mean(d) / T * 360))
    sp = np.array(sp)
    if abs(sp.sum() - 360) > 1.0 or np.any(sp <= 0) or np.any(sp >= 90):
        order_ok = False
    return sp, order_ok
