"""Phase noise of an oscillator from its rising-edge times.

Input: the rising-edge times t_k (seconds, k = 0..N-1) of ONE oscillator phase, e.g. from
a transient-noise simulation. Two estimates of the SSB phase noise L(df) are provided:

* ``L_at`` -- spectral: Welch PSD of the excess phase (valid for any noise shape that the
  record resolves: white PM, white FM, flicker FM ...).
* ``L_from_jitter`` -- from the period jitter sigma_T with the white-FM (1/f^2) relation.
  Valid ONLY when the period errors are uncorrelated (white FM, random-walk phase). It is
  wrong for white PM (edge jitter not accumulating: successive periods are then
  anti-correlated) and it ignores flicker (1/f^3) noise.

Conventions
-----------
Excess phase (``excess_phase``): the ideal edges are t_fit_k = a + k/f0, a least-squares
line of t_k vs k (f0 = 1/slope unless given; if f0 is given only the offset a is fitted).
    phi_k = -2*pi*f0*(t_k - t_fit_k)          [rad]
Sign: a late edge is a lagging phase, hence the minus sign (the PSD does not depend on it).
phi_k is regarded as uniformly sampled at the mean period T0 = 1/f0 (sampling rate f0, so
the highest resolvable offset is f0/2).

PSD (``psd_welch``): S_phi(f) is the SINGLE-SIDED PSD in rad^2/Hz, integral over
[0, f0/2] = var(phi). scipy.signal.welch with window 'hann', 50 % overlap,
detrend='linear' per segment, scaling='density'. Default segment length: the largest
power of two <= N/8 (about 15 overlapping segments averaged). The resolution bandwidth is
    RBW = ENBW_hann * f0 / nperseg = 1.5 * f0 / nperseg   [Hz]
(ENBW of the window in bins, times the bin width 1/segment duration).

SSB phase noise (small-angle): L(f) = S_phi(f) / 2, in dBc/Hz 10*log10(S_phi/2).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy import signal

MIN_EDGES = 64
#: relative half width of the fit band of L_at: offset/DECADE_HALF .. offset*DECADE_HALF
DECADE_HALF = np.sqrt(10.0)
#: minimum offset resolvable by L_at, in units of RBW
MIN_RBW_MULT = 3.0
#: minimum number of PSD bins used in the log-log fit of L_at
MIN_FIT_BINS = 4


class PhaseNoiseError(ValueError):
    """Raised with a reason whenever a phase-noise estimate cannot be made."""


# --------------------------------------------------------------------------- helpers
def _check_edges(edges, min_edges: int = MIN_EDGES, err=None) -> np.ndarray:
    """Edge times as a 1-D, finite, strictly increasing array of at least min_edges, else the
    error class `err` (PhaseNoiseError by default; ringvco.jitter passes its own) with a reason."""
    err = err or PhaseNoiseError
    try:
        t = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as exc:
        raise err(f"edges are not numeric: {exc}") from None
    if t.ndim != 1:
        raise err(f"edges must be a 1-D sequence, got shape {t.shape}")
    if t.size < min_edges:
        raise err(f"too few edges: {t.size} < {min_edges}")
    bad = ~np.isfinite(t)
    if bad.any():
        raise err(f"edges contain {int(bad.sum())} NaN/inf value(s), "
                  f"first at index {int(np.argmax(bad))}")
    d = np.diff(t)
    if (d <= 0).any():
        i = int(np.argmax(d <= 0))
        raise err(f"edges are not strictly increasing: t[{i + 1}]={t[i + 1]!r} "
                  f"<= t[{i}]={t[i]!r}")
    return t


def _check_f0(f0) -> float:
    f0 = float(f0)
    if not np.isfinite(f0) or f0 <= 0:
        raise PhaseNoiseError(f"f0 must be a positive finite frequency, got {f0!r}")
    return f0


def _fit_line(t: np.ndarray, f0: float | None):
    """Least-squares ideal edges t_fit_k = a + k/f0; returns (f0, t_fit)."""
    k = np.arange(t.size, dtype=float)
    # fit relative to t[0] to keep precision for long records
    tr = t - t[0]
    if f0 is None:
        slope, a = np.polyfit(k, tr, 1)
        if not slope > 0:
            raise PhaseNoiseError(f"fitted mean period {slope!r} is not positive")
        f0 = 1.0 / slope
    else:
        f0 = _check_f0(f0)
        a = float(np.mean(tr - k / f0))
    return f0, t[0] + a + k / f0


def _rounding_floor(t: np.ndarray) -> float:
    """Time deviations below this are float64 rounding of the edge times, not noise."""
    return 16.0 * np.finfo(float).eps * float(np.max(np.abs(t)))


def mean_frequency(edges) -> float:
    """Mean frequency f0 = 1/slope of the least-squares line t_k vs k [Hz]."""
    return _fit_line(_check_edges(edges), None)[0]


# --------------------------------------------------------------------------- API
def excess_phase(edges, f0=None) -> np.ndarray:
    """Excess phase phi_k = -2*pi*f0*(t_k - t_fit_k) [rad] at each edge.

    t_fit_k = a + k/f0 is the least-squares line through (k, t_k); f0 is its inverse slope
    unless given (then only a is fitted). The sequence is uniformly sampled at T0 = 1/f0.
    A late edge gives a negative phase.
    """
    t = _check_edges(edges)
    f0, t_fit = _fit_line(t, f0)
    return -2.0 * np.pi * f0 * ((t - t[0]) - (t_fit - t[0]))


def default_nperseg(n: int) -> int:
    """Largest power of two <= n/8 (>= 8): ~15 half-overlapping Hann segments."""
    return max(8, 1 << int(np.floor(np.log2(max(n // 8, 1)))))


def rbw(f0: float, nperseg: int) -> float:
    """Resolution bandwidth of the Welch estimate: ENBW(hann) [bins] * f0 / nperseg."""
    w = signal.get_window("hann", nperseg)
    enbw_bins = nperseg * np.sum(w ** 2) / np.sum(w) ** 2   # 1.5 for hann
    return enbw_bins * f0 / nperseg


def psd_welch(edges, f0=None, nperseg=None):
    """Single-sided PSD S_phi(f) [rad^2/Hz] of the excess phase; returns (f, S_phi).

    Welch: sampling rate f0, window 'hann', 50 % overlap, detrend 'linear' per segment,
    density scaling, segment length ``nperseg`` (default ``default_nperseg(N)``).
    RBW = 1.5*f0/nperseg. L(f) = 10*log10(S_phi/2) dBc/Hz.
    """
    t = _check_edges(edges)
    f0, _ = _fit_line(t, f0)
    phi = excess_phase(t, f0)
    n = phi.size
    if nperseg is None:
        nperseg = default_nperseg(n)
    nperseg = int(nperseg)
    if not 8 <= nperseg <= n:
        raise PhaseNoiseError(f"nperseg={nperseg} must be within [8, {n}]")
    if np.max(np.abs(phi)) / (2 * np.pi * f0) < _rounding_floor(t):
        raise PhaseNoiseError("edges are noise-free to float64 precision: PSD undefined")
    f, s = signal.welch(phi, fs=f0, window="hann", nperseg=nperseg,
                        noverlap=nperseg // 2, detrend="linear",
                        return_onesided=True, scaling="density")
    if not np.all(np.isfinite(s)):
        raise PhaseNoiseError("Welch PSD is not finite")
    return f, s


def L_at(edges, offset, f0=None, nperseg=None) -> float:
    """SSB phase noise L(offset) [dBc/Hz] from the Welch PSD of the excess phase.

    Method: the PSD bins in the decade centred (geometrically) on the offset,
    [offset/sqrt(10), offset*sqrt(10)], clipped to [3*RBW, f0/2], are fitted with a power
    law S = A*(f/offset)^b: the slope b by least squares on log S vs log f, then A as the
    LINEAR mean of S_i*(f_i/offset)^-b (avoids the bias of averaging logarithms of the
    chi-square distributed bins). L = 10*log10(A/2). A power law is exact for the
    1/f^2, 1/f^3 and flat regions and uses many more bins than a +-10 % band.

    Raises PhaseNoiseError if the offset is below 3*RBW or above f0/2, or if fewer than
    MIN_FIT_BINS bins are available.
    """
    t = _check_edges(edges)
    offset = float(offset)
    if not np.isfinite(offset) or offset <= 0:
        raise PhaseNoiseError(f"offset must be a positive frequency, got {offset!r}")
    f0, _ = _fit_line(t, f0)
    n_seg = default_nperseg(t.size) if nperseg is None else int(nperseg)
    bw = rbw(f0, n_seg)
    lo, hi = MIN_RBW_MULT * bw, f0 / 2
    if offset < lo:
        raise PhaseNoiseError(
            f"offset {offset:g} Hz below the resolvable range: 3*RBW = {lo:g} Hz "
            f"(RBW = {bw:g} Hz with {t.size} edges, nperseg={n_seg}); record more edges")
    if offset > hi:
        raise PhaseNoiseError(f"offset {offset:g} Hz above f0/2 = {hi:g} Hz")
    f, s = psd_welch(t, f0, n_seg)
    m = (f >= max(lo, offset / DECADE_HALF)) & (f <= min(hi, offset * DECADE_HALF)) & (s > 0)
    if m.sum() < MIN_FIT_BINS:
        raise PhaseNoiseError(f"only {int(m.sum())} PSD bins around {offset:g} Hz "
                              f"(need {MIN_FIT_BINS}); record more edges")
    x = np.log(f[m] / offset)
    b = np.polyfit(x, np.log(s[m]), 1)[0]
    a = np.mean(s[m] * np.exp(-b * x))
    return float(10.0 * np.log10(a / 2.0))


def L_from_jitter(edges, offset, f0=None) -> float:
    """L(offset) [dBc/Hz] from the period jitter, white-FM relation (no flicker, no PM).

        L(df) = 10*log10( f0^3 * sigma_T^2 / df^2 ),   sigma_T = std(t_{k+1} - t_k)

    Derivation: with uncorrelated period errors e_k (var sigma_T^2) the phase is a random
    walk, phi_k - phi_{k-1} = -2*pi*f0*e_k, increments white with single-sided PSD
    2*(2*pi*f0*sigma_T)^2/f0; dividing by |1 - exp(-j*2*pi*f/f0)|^2 ~ (2*pi*f/f0)^2 gives
    S_phi(f) = 2*f0^3*sigma_T^2/f^2 (single-sided), so L = S_phi/2 = f0^3*sigma_T^2/f^2.

    Relation to Fonseca, "Conception et réalisation de circuits de génération de fréquence
    en technologie FDSOI 28nm", eq. (11) (Chapitre II, section 4) and eq. (13) (Chapitre III,
    section 5.4): J^2 = 2*L*dF^2/Fosc^3, i.e.
    L = J^2*Fosc^3/(2*dF^2). For the same jitter his L is a factor 2 (3 dB) LOWER than
    this one. J^2*f0^3/df^2 is the TWO-sided phase PSD (= L itself, since L = S_phi/2 with
    S_phi single-sided); his extra 1/2 treats it as the single-sided S_phi and halves it
    again (the factor 2 is counted twice). The synthetic white-FM test (known sigma_T,
    Welch PSD) confirms this module's factor within 1 dB and excludes the 3 dB lower one.

    Invalid for white PM: there the periods are differences of independent edge errors,
    sigma_T^2 = 2*sigma_t^2 with anti-correlated successive periods, and this relation
    overestimates L by ~f0^2/(2*pi^2*df^2) (tens of dB).
    """
    t = _check_edges(edges)
    offset = float(offset)
    if not np.isfinite(offset) or offset <= 0:
        raise PhaseNoiseError(f"offset must be a positive frequency, got {offset!r}")
    f0, _ = _fit_line(t, f0)
    if offset > f0 / 2:
        raise PhaseNoiseError(f"offset {offset:g} Hz above f0/2 = {f0 / 2:g} Hz")
    periods = np.diff(t)
    sigma = float(np.std(periods, ddof=1))
    if not sigma > _rounding_floor(t):
        raise PhaseNoiseError("period jitter is zero: L undefined (noise-free edges?)")
    return float(10.0 * np.log10(f0 ** 3 * sigma ** 2 / offset ** 2))


# --------------------------------------------------------------------------- CLI
def read_edges(path) -> np.ndarray:
    """One edge time [s] per line ('#' comments allowed); validated."""
    p = Path(path)
    try:
        t = np.loadtxt(p, dtype=float, ndmin=1)
    except (OSError, ValueError) as exc:
        raise PhaseNoiseError(f"cannot read edges from {p}: {exc}") from None
    if t.ndim != 1:
        raise PhaseNoiseError(f"{p}: expected one edge time per line, got shape {t.shape}")
    return _check_edges(t)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ringvco.phasenoise",
                                 description="SSB phase noise from rising-edge times.")
    ap.add_argument("edges_file", help="text file, one rising-edge time [s] per line")
    ap.add_argument("--offset", type=float, default=1e6, help="offset frequency [Hz]")
    args = ap.parse_args(argv)
    try:
        t = read_edges(args.edges_file)
        lw = L_at(t, args.offset)
        lj = L_from_jitter(t, args.offset)
    except PhaseNoiseError as exc:
        print(f"phasenoise: error: {exc}", file=sys.stderr)
        return 1
    print(f"L_welch({args.offset:g} Hz) = {lw:.2f} dBc/Hz")
    print(f"L_jitter({args.offset:g} Hz) = {lj:.2f} dBc/Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
