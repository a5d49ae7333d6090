"""Mixed bench verdicts without a simulation (ringvco.mixbench): a value that is not a number,
an unchecked mux select or a truncated run is a named FAIL, never a pass. Pure Python, < 1 s."""
import math

import numpy as np
import pytest

from ringvco import mixbench as M


def _seg(**kw):
    s = dict(code=8, frame=0xC8, sen=(1e-9, 2e-9), f=2.0e9, f_ref=2.0e9, df=0.0, settle=1e-4,
             code_read=8, mux_read=0, aout=0.0, vbp=0.5)
    s.update(kw)
    return s


def test_clean_segment_passes():
    assert M.verdicts(dict(segments=[_seg()], vdd=1.2)) == []


@pytest.mark.parametrize("key", ["f_ref", "df", "settle", "aout"])
def test_nan_is_a_named_fail(key):
    bad = M.verdicts(dict(segments=[_seg(**{key: math.nan})], vdd=1.2))
    assert any("not a number" in b and key in b for b in bad), bad


def test_unprobed_mux_select_fails():
    # frame 0xF8: mux_sel 3 (vr), which deck_mix does not probe
    bad = M.verdicts(dict(segments=[_seg(frame=0xF8, mux_read=3)], vdd=1.2))
    assert any("mux select 3" in b for b in bad), bad


def test_truncated_run_is_not_measured():
    t_stop = M.schedule("short")["t_stop"]
    t = np.linspace(0, 0.5 * t_stop, 2000)
    w = {"time": t, "d1": np.sin(2 * np.pi * 2e9 * t)}
    with pytest.raises(M.MixBenchError, match="before the timeline"):
        M.measure_mix(w, "short", 1.2)


def test_empty_window_is_an_error():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(M.MixBenchError, match="no samples"):
        M._mean(t, np.zeros_like(t), 2e-9, 3e-9)
