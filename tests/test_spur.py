"""Spur forecast: a known single-phase error gives the analytic sideband; bad input is refused."""
import math

import numpy as np
import pytest

from ringvco.spur import phase_errors, spurs, worst_spur


def test_single_phase_offset_gives_analytic_spur():
    d = 1.0                                       # phase 3 (p4) late by 1 deg
    sp = np.full(8, 45.0)
    sp[2] += d
    sp[3] -= d
    e = phase_errors(sp)
    assert np.argmax(e) == 3
    # step s = 1: P = 8, phi = delta at n = 3 (mean removed) -> |X_m| = delta / 8 for m = 1..7
    for m, P, level in spurs(e, 1):
        assert P == 8
        assert level == pytest.approx(20 * math.log10(math.radians(d) / 8), abs=1e-9)
    # s = 4 (fraction 1/2): P = 2, picks phases 0 and 4 only, which carry -d/8 each -> no spur
    assert spurs(e, 4)[0][2] < -200


def test_worst_spur_of_ideal_phases_is_minus_infinity_and_bad_input_fails():
    assert worst_spur(np.full(8, 45.0))[0] == -math.inf
    with pytest.raises(ValueError):
        phase_errors([45.0] * 7)
    with pytest.raises(ValueError):
        phase_errors([45.0] * 7 + [float("nan")])
    with pytest.raises(ValueError):
        phase_errors([40.0] * 8)
