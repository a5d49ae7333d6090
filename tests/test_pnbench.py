"""Noise mapping of ringvco.pnbench: `.noise` density of a biased ring device vs the PSD of
its trnoise source in a transient of the same biased device (Welch), within MAP_TOL_DB.

Short: one device class (the main NMOS of the stage, as the xschem netlist sizes it) at
tt, biased at its representative oscillation bias (the clean ring transient), 2 us record.
"""
from __future__ import annotations

import numpy as np
import pytest

from ringvco import corners as C
from ringvco import pnbench as P
from ringvco.ngspice import run_many


def test_trnoise_mapping_formula():
    # white: S = 2 NA^2 NT; 1/f (a = 1): S = NAMP^2/(pi f)
    na, nt, a, namp = P.trnoise_args(sw=4e-24, kf=1e-16, a=1.0, nt=1e-11)
    assert 2 * na ** 2 * nt == pytest.approx(4e-24)
    assert namp ** 2 / np.pi == pytest.approx(1e-16)
    na3, _, _, namp3 = P.trnoise_args(4e-24, 1e-16, 1.0, 1e-11, k=3.0)
    assert na3 == pytest.approx(3 * na) and namp3 == pytest.approx(3 * namp)


def test_fit_noise_recovers_model():
    f = np.logspace(3, 11, 161)
    s = 5e-24 + 2e-16 / f ** 1.1
    sw, kf, a, err = P.fit_noise(f, s)
    assert sw == pytest.approx(5e-24, rel=0.02) and a == pytest.approx(1.1, abs=0.02)
    assert err < 0.1


def test_noise_vs_trnoise_one_device():
    form = dict(P.FORMS["short"], t_map=2e-6)
    m = P.noise_map(["tt"], form, verify=False, tag="_test")["tt"]
    k, cl = next((k, v) for k, v in m["classes"].items() if k.startswith("n_in_"))
    c = C.load()["tt"]
    tr = P.trnoise_str(cl["sw"], cl["kf"], cl["a"], form["dt"])
    d = run_many([(P.deck_verify(c, cl["dev"], cl["v"][0], tr, form["t_map"], form["dt"]),
                   "pn_test_map", ("tr.txt",))], n=1)["pn_test_map"]
    bands = P.verify_psd(d, cl["f"], cl["s"], nperseg=2 ** 14)
    # bands whose own statistical spread allows a 1 dB check (sigma <= 0.35 dB; the
    # 10-30 MHz band of a 2 us record has sigma ~0.7 dB and is only reported)
    good = [b for b in bands if b["sigma_db"] <= 0.35]
    assert len(good) >= 3
    for b in good:
        assert abs(b["diff_db"]) < P.MAP_TOL_DB, bands
    # the class is really noisy at this bias (conducting at one of the two crossings)
    assert max(cl["ids"]) > 10e-6
