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
from ringvco.ngspice import SIM_DIR, run_many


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


FORM = dict(P.FORMS["short"], t_map=2e-6)


@pytest.fixture(scope="module")
def tt_map():
    """Noise map at tt (clean ring transient, crossing biases, .noise per class): the pn-short
    gate's own runs of this build, reused (same names, decks checked equal), not simulated
    again."""
    return P.noise_map(["tt"], FORM, verify=False, tag="", reuse=True)["tt"]


@pytest.fixture(scope="module")
def tt_verify(tt_map):
    """The two one-device trnoise transients (drain-referred and gate-referred injection) of the
    tests below, run together on two cores."""
    form, m = FORM, tt_map
    k, cl = next((k, v) for k, v in m["classes"].items() if k.startswith("n_in_"))
    g = cl["g"]
    c = C.load()["tt"]
    tr = P.trnoise_str(cl["sw"], cl["kf"], cl["a"], form["dt"])
    trg = P.trnoise_str(g["sw"], g["kf"], g["a"], form["dt"])
    d = run_many([(P.deck_verify(c, cl["dev"], cl["v"][0], tr, form["t_map"], form["dt"]),
                   "pn_test_map", ("tr.txt",)),
                  (P.deck_verify_gate(c, cl["dev"], cl["v"][g["j"]], trg, form["t_map"], form["dt"]),
                   "pn_test_mapg", ("tr.txt",))])
    return k, cl, d


def test_noise_vs_trnoise_one_device(tt_verify):
    k, cl, dirs = tt_verify
    d = dirs["pn_test_map"]
    bands = P.verify_psd(d, cl["f"], cl["s"], nperseg=2 ** 14)
    # bands whose own statistical spread allows a 1 dB check (sigma <= 0.35 dB; the
    # 10-30 MHz band of a 2 us record has sigma ~0.7 dB and is only reported)
    good = [b for b in bands if b["sigma_db"] <= 0.35]
    assert len(good) >= 3
    for b in good:
        assert abs(b["diff_db"]) < P.MAP_TOL_DB, bands
    # the class is really noisy at this bias (conducting at one of the two crossings)
    assert max(cl["ids"]) > 10e-6


def test_gate_sens_netlist_one_device_one_stage(tmp_path):
    """The df/dVg bench changes exactly one gate of one stage instance."""
    dut = P._dut()
    out = P.gate_sens_netlist(dut, "XMN1", 2e-3, tmp_path / "gs.spice")
    t = out.read_text()
    assert t.count(".subckt stage_gs") == 1 and t.count("VGSENS gsz_ inp dc 0.002") == 1
    ring = P._subckt(t, "ring")[1]
    assert sum(l.split()[-1] == "stage_gs" for l in ring.splitlines() if l.strip()) == 1
    gs = P._subckt(t, "stage_gs")[1]
    assert "XMN1 outn gsz_ vss vss" in gs
    assert P._subckt(t, "stage")[1] == P._subckt(dut.read_text(), "stage")[1]


def test_gate_referred_mapping_one_device(tt_verify):
    """Gate-referred mapping: .noise inoise (S_id/gm^2, conducting crossing) injected as a
    trnoise voltage in series with the gate of the same biased device gives the .noise drain
    density in the drain current (Welch, 2 us; bands with sigma <= 0.35 dB within 1 dB)."""
    k, cl, dirs = tt_verify
    g = cl["g"]
    d = dirs["pn_test_mapg"]
    dn = SIM_DIR / f"pn_nz_tt_{k}_{g['j']}"
    f_nz, s_nz = P.read_noise(dn)
    bands = P.verify_psd(d, f_nz, s_nz, nperseg=2 ** 14)
    good = [b for b in bands if b["sigma_db"] <= 0.35]
    assert len(good) >= 3
    for b in good:
        assert abs(b["diff_db"]) < P.MAP_TOL_DB, bands
    # gm from the .noise ratio is that of a conducting device (gm/Id between 2 and 30 /V)
    assert 2 < g["gm"] / max(cl["ids"]) < 30


def test_ci_form_sensitivity_step_moves_dfdvbp_less_than_2_percent():
    """The CI form of the phase-noise gate takes its sensitivity runs at 10 ps (FORMS['ci']
    sens_dt).  The dominant term's sensitivity, df/dv(vbp) at tt, from the gate's own CI run
    (build/results/pn_ci.json) against the same central difference at 5 ps: within 2 %
    (0.17 dB of L, whose row misses its limit by about 21 dB)."""
    import json
    from ringvco.ngspice import read_wrdata
    from ringvco.measure import frequency
    from ringvco.paths import BUILD, RESULTS
    s = RESULTS / "pn_ci.json"
    assert s.is_file(), f"{s} missing: run the pn-short gate at LEVEL=ci (make test does) first"
    ci = json.loads(s.read_text())["corners"]["tt"]["vbp"]["dfdv"]
    assert P.FORMS["ci"]["sens_dt"] == 2 * P.FORMS["short"]["sens_dt"]
    c = C.load()["tt"]
    code, vt = P.centring("tt")
    jobs = []
    for sg in (1, -1):
        nl = P.sens_netlist(P._dut(), sg * P.SENS_DV, BUILD / "pn" / f"vco_core_sens5_{sg}.spice")
        jobs.append((P.deck_sens(c, nl, code, vt, dt=P.FORMS["short"]["sens_dt"]), f"pn_sens5_{sg}", ("f.txt",)))
    d = run_many(jobs, label="sens 5 ps")
    f = {}
    for sg in (1, -1):
        w = read_wrdata(d[f"pn_sens5_{sg}"] / "f.txt")
        f[sg] = frequency(w["time"], w["d1"], w["time"][0], w["time"][-1])
    fine = (f[1] - f[-1]) / (2 * P.SENS_DV)
    print(f"df/dvbp at tt: 5 ps {fine / 1e9:.3f} GHz/V, 10 ps (CI gate) {ci / 1e9:.3f} GHz/V")
    assert abs(ci / fine - 1) < 0.02


def test_reuse_refuses_a_run_of_another_deck(tmp_path):
    """Reusing a gate's runs checks the deck: a run folder whose deck differs (or is missing) is
    a named failure, never read as the wanted run."""
    from ringvco.ngspice import SimError, reused
    with pytest.raises(SimError, match="no run of this deck"):
        reused([("* a deck no gate ran\n.end\n", "pn_nokit_never_run", ("x.txt",))])
    d = SIM_DIR / "pn_test_reuse_probe"
    d.mkdir(parents=True, exist_ok=True)
    (d / "deck.sp").write_text("* deck A\n.end\n")
    (d / "x.txt").write_text("1\n")
    assert reused([("* deck A\n.end\n", "pn_test_reuse_probe", ("x.txt",))])
    with pytest.raises(SimError, match="no run of this deck"):
        reused([("* deck B\n.end\n", "pn_test_reuse_probe", ("x.txt",))])
    (d / "x.txt").write_text("")
    with pytest.raises(SimError, match="outputs"):
        reused([("* deck A\n.end\n", "pn_test_reuse_probe", ("x.txt",))])
