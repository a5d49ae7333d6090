"""Tests of ringvco.phasenoise on synthetic edge sequences with known phase noise.

The generator ``write_case`` writes edge files (one time per line). Tests write them into
pytest's tmp_path; running this module as a script writes them into tests/cases/ instead
(``python tests/test_phasenoise.py``; white_fm.txt is ~6 MB: never commit the generated
files, only this generator).

Analytic references (f0 = 2.44 GHz, single-sided S_phi, L = S_phi/2):
* white FM, periods T0 + e_k, e_k ~ N(0, sigma_T): phase random walk with increments
  2*pi*f0*e_k -> S_phi(f) = 2*f0^3*sigma_T^2/f^2, L(f) = f0^3*sigma_T^2/f^2.
* white PM, edges k*T0 + x_k, x_k ~ N(0, sigma_t): phi white with variance
  (2*pi*f0*sigma_t)^2 spread over [0, f0/2] -> S_phi = 2*(2*pi*f0*sigma_t)^2/f0,
  L = (2*pi*f0*sigma_t)^2/f0 (flat).
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ringvco import phasenoise as pn
from ringvco.phasenoise import PhaseNoiseError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

F0 = 2.44e9
T0 = 1.0 / F0
N = 2 ** 18
L_FM_1MHZ = -95.0                      # target white-FM L(1 MHz) [dBc/Hz]
SIGMA_T = np.sqrt(10 ** (L_FM_1MHZ / 10) * 1e6 ** 2 / F0 ** 3)   # ~147 fs
SIGMA_PM = 100e-15                     # white-PM edge jitter [s]


# --------------------------------------------------------------------------- generator
def white_fm_edges(n=N, sigma_T=SIGMA_T, seed=1, t_start=3.3e-9):
    rng = np.random.default_rng(seed)
    periods = T0 + sigma_T * rng.standard_normal(n - 1)
    return t_start + np.concatenate(([0.0], np.cumsum(periods)))


def white_pm_edges(n=N, sigma_t=SIGMA_PM, seed=2, t_start=3.3e-9):
    rng = np.random.default_rng(seed)
    return t_start + np.arange(n) * T0 + sigma_t * rng.standard_normal(n)


def L_white_fm(df, sigma_T=SIGMA_T, f0=F0):
    return 10 * np.log10(f0 ** 3 * sigma_T ** 2 / df ** 2)


def L_white_pm(sigma_t=SIGMA_PM, f0=F0):
    return 10 * np.log10((2 * np.pi * f0 * sigma_t) ** 2 / f0)


def write_case(directory, name):
    """Write synthetic case `name` into `directory` (if missing); return its path."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{name}.txt"
    if path.exists():
        return path
    if name == "white_fm":
        lines = [repr(float(x)) for x in white_fm_edges()]
    elif name == "short":
        lines = [repr(float(x)) for x in white_fm_edges(n=40)]
    elif name == "nan":
        e = white_fm_edges(n=1024)
        lines = [repr(float(x)) for x in e]
        lines[500] = "nan"
    elif name == "nonmonotonic":
        e = white_fm_edges(n=1024)
        e[300], e[301] = e[301], e[300]
        lines = [repr(float(x)) for x in e]
    elif name == "garbage":
        lines = ["1e-9", "2e-9", "not-a-number"] + [f"{k}e-9" for k in range(3, 100)]
    else:
        raise ValueError(name)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def fm():
    return white_fm_edges()


@pytest.fixture(scope="module")
def pm():
    return white_pm_edges()


# --------------------------------------------------------------------------- basics
def test_excess_phase_and_f0(fm):
    f0 = pn.mean_frequency(fm)
    assert abs(f0 / F0 - 1) < 1e-5
    phi = pn.excess_phase(fm)
    assert phi.shape == fm.shape and np.all(np.isfinite(phi))
    # least-squares residual: zero mean, no linear trend
    k = np.arange(phi.size)
    assert abs(phi.mean()) < 1e-9 and abs(np.polyfit(k, phi, 1)[0]) < 1e-12
    # sign: a single late edge gives a negative phase
    e = np.arange(256) * T0
    e[100] += 1e-13
    assert pn.excess_phase(e, F0)[100] < 0


def test_psd_parseval_and_rbw(pm):
    f, s = pn.psd_welch(pm)
    phi = pn.excess_phase(pm)
    var_psd = np.sum(s) * (f[1] - f[0])
    assert abs(10 * np.log10(var_psd / phi.var())) < 0.2      # single-sided density
    assert pn.rbw(F0, 16384) == pytest.approx(1.5 * F0 / 16384, rel=1e-3)
    assert pn.default_nperseg(N) == N // 8


# --------------------------------------------------------------------------- white FM
def test_white_fm_both_methods_within_1dB(fm):
    ref = L_white_fm(1e6)
    lw = pn.L_at(fm, 1e6)
    lj = pn.L_from_jitter(fm, 1e6)
    assert abs(lw - ref) < 1.0, (lw, ref)
    assert abs(lj - ref) < 1.0, (lj, ref)
    # eq. (13) of "Conception et réalisation de circuits de génération de fréquence en technologie FDSOI 28nm" (Chapitre III, section 5.4)
    # would give ref - 3.01 dB: excluded by the Welch estimate
    assert abs(lw - (ref - 10 * np.log10(2))) > 2.0


@pytest.mark.parametrize("df", [3e6, 10e6, 100e6])
def test_white_fm_slope(fm, df):
    assert abs(pn.L_at(fm, df) - L_white_fm(df)) < 1.0


# --------------------------------------------------------------------------- white PM
@pytest.mark.parametrize("df", [10e6, 100e6])
def test_white_pm_welch_within_1dB(pm, df):
    assert abs(pn.L_at(pm, df) - L_white_pm()) < 1.0


def test_white_pm_jitter_method_invalid(pm):
    """The white-FM jitter relation assumes uncorrelated periods (random-walk phase).
    For white PM sigma_T^2 = 2 sigma_t^2 and L_jitter overestimates L by
    f0^2/(2 pi^2 df^2): +~35 dB at 10 MHz."""
    df = 10e6
    lj = pn.L_from_jitter(pm, df)
    assert lj - L_white_pm() > 20.0
    expected = 10 * np.log10(F0 ** 2 / (2 * np.pi ** 2 * df ** 2))
    assert abs((lj - L_white_pm()) - expected) < 0.5


# --------------------------------------------------------------------------- errors
def test_errors():
    with pytest.raises(PhaseNoiseError, match="too few"):
        pn.excess_phase(white_fm_edges(n=40))
    e = white_fm_edges(n=1024)
    e[10] = np.nan
    with pytest.raises(PhaseNoiseError, match="NaN"):
        pn.L_at(e, 1e9)
    e = white_fm_edges(n=1024)
    e[300], e[301] = e[301], e[300]
    with pytest.raises(PhaseNoiseError, match="not strictly increasing"):
        pn.L_from_jitter(e, 1e6)
    fm_short = white_fm_edges(n=4096)
    with pytest.raises(PhaseNoiseError, match="below the resolvable range"):
        pn.L_at(fm_short, 1e6)            # RBW = 1.5*f0/512 ~ 7 MHz
    with pytest.raises(PhaseNoiseError, match="above f0/2"):
        pn.L_at(fm_short, 2e9)
    with pytest.raises(PhaseNoiseError, match="positive"):
        pn.L_at(fm_short, -1.0)
    with pytest.raises(PhaseNoiseError, match="zero"):
        pn.L_from_jitter(np.arange(1024) * 1e-9, 1e6)
    with pytest.raises(PhaseNoiseError, match="noise-free"):
        pn.L_at(np.arange(2 ** 14) * T0, 1e9)


# --------------------------------------------------------------------------- CLI
def _cli(*args):
    return subprocess.run([sys.executable, "-m", "ringvco.phasenoise", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_good_file(tmp_path):
    r = _cli(write_case(tmp_path, "white_fm"), "--offset", "1e6")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.strip().splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("L_welch(1e+06 Hz) = ") and lines[0].endswith(" dBc/Hz")
    assert lines[1].startswith("L_jitter(1e+06 Hz) = ") and lines[1].endswith(" dBc/Hz")
    for line in lines:
        assert abs(float(line.split("=")[1].split()[0]) - L_FM_1MHZ) < 1.0



@pytest.mark.parametrize("name,msg", [("short", "too few"), ("nan", "NaN"),
                                      ("nonmonotonic", "not strictly increasing"),
                                      ("garbage", "cannot read")])
def test_cli_bad_files(tmp_path, name, msg):
    r = _cli(write_case(tmp_path, name))
    assert r.returncode == 1
    assert r.stdout == ""
    assert "error" in r.stderr and msg in r.stderr


def test_cli_missing_file(tmp_path):
    r = _cli(tmp_path / "does_not_exist.txt")
    assert r.returncode == 1 and "cannot read" in r.stderr


if __name__ == "__main__":
    for case in ("white_fm", "short", "nan", "nonmonotonic", "garbage"):
        print(write_case(CASES, case))
