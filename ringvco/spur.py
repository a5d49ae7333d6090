"""Fractional-spur forecast from measured phase errors (phase-switching divider, phase 2).

    python -m ringvco.spur [build/mc_detail.json]

Method ("Conception et réalisation de circuits de génération de fréquence en technologie FDSOI 28nm", Chapitre II,
section 5, Etude de génération des spurious, with its annexes 9 and 10): the eight
phases with their measured mismatch are re-ordered in the sequence in which a phase-switching
fractional divider selects them, repeated, and Fourier-transformed.

- Phase k (k = 0..7, order p1, p2, p3, p4, n1, n2, n3, n4) sits at 45 k + e_k degrees of the
  VCO period; e_k is the cumulative sum of the measured spacing errors (e_0 = 0), with its
  mean removed (a common delay does not modulate anything).
- A divider stepping s phases per reference cycle (fractional part s/8, s = 1..7) picks phase
  (n s) mod 8 at cycle n. Its output edge is displaced by e_k/360 VCO periods, i.e. a phase
  error of e_k (in VCO radians) at the VCO output once the loop has multiplied it by N.
  The sequence has period P = 8 / gcd(s, 8).
- A periodic phase modulation phi_n with DFT X_m = (1/P) sum phi_n exp(-j 2 pi m n / P)
  gives, in the small-angle limit, a sideband of |X_m| relative to the carrier at offset
  m f_ref / P: spur = 20 log10 |X_m| dBc.
- This is the in-band (worst) level: it ignores the loop's low-pass transfer, which only
  attenuates spurs beyond the loop bandwidth. It is a forecast for the divider of phase 2, not
  a row of this tile's table.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np

from .paths import BUILD


def phase_errors(spacing_deg) -> np.ndarray:
    """8 spacings (deg, p1->p2, ..., n4->p1) -> position errors e_k (deg), mean removed."""
    sp = np.asarray(spacing_deg, float)
    if sp.shape != (8,) or not np.all(np.isfinite(sp)):
        raise ValueError(f"need 8 finite spacings, got {sp!r}")
    if abs(sp.sum() - 360.0) > 1.0:
        raise ValueError(f"spacings sum to {sp.sum():.2f} deg, not 360")
    e = np.concatenate([[0.0], np.cumsum(sp[:-1] - 45.0)])
    return e - e.mean()


def spurs(e_deg, s: int) -> list[tuple[int, int, float]]:
    """Spurs of step s: [(m, P, dBc)] for m = 1..P-1 (offset m f_ref / P)."""
    e = np.radians(np.asarray(e_deg, float))
    P = 8 // math.gcd(s, 8)
    phi = e[(np.arange(P) * s) % 8]
    X = np.fft.fft(phi) / P
    out = []
    for m in range(1, P):
        a = abs(X[m])
        out.append((m, P, 20 * math.log10(a) if a > 0 else -math.inf))
    return out


def worst_spur(spacing_deg) -> tuple[float, int, int, int]:
    """Largest spur over every fractional step s = 1..7: (dBc, s, m, P)."""
    e = phase_errors(spacing_deg)
    best = (-math.inf, 0, 0, 0)
    for s in range(1, 8):
        for m, P, l in spurs(e, s):
            if l > best[0]:
                best = (l, s, m, P)
    return best


def from_mc(detail: Path) -> dict:
    """Worst spur of every Monte Carlo run in an mc detail file -> per-corner statistics."""
    if not detail.is_file():
        raise SystemExit(f"ERROR: {detail} not found: run `make mc` (or the CI MC) first")
    res = json.loads(detail.read_text())
    out = {}
    for c, st in res.items():
        if "runs" not in st:
            raise SystemExit(f"ERROR: corner {c} in {detail} has no runs ({st.get('failures')})")
        w = np.array([worst_spur(r["spacing"])[0] for r in st["runs"]])
        out[c] = dict(runs=len(w), median=float(np.median(w)), p99=float(np.percentile(w, 99)),
                      worst=float(w.max()))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    detail = Path(argv[0]) if argv else BUILD / "mc_detail.json"
    for c, s in from_mc(detail).items():
        print(f"{c}: worst in-band fractional spur over s=1..7, {s['runs']} MC runs: "
              f"median {s['median']:.1f} dBc, p99 {s['p99']:.1f} dBc, worst {s['worst']:.1f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
