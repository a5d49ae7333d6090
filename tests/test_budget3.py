"""Revision-3 bias noise budget (ringvco.budget3): the hand model against the quasi-static
simulation for the chosen candidate at tt (extracted ring3, its bias netlist's `.noise`),
within budget3.AGREE_DB; a copy of the model's inputs moved just past that tolerance must fail;
a `.noise` output without its data and a missing candidate netlist must fail, not pass.

One simulation per session (about 1 minute on one core): the ring's quasi-static runs, the
candidate's centring, DC point, single-element runs and `.noise`."""
import copy
import io
import shutil

import pytest

from conftest import ROOT  # noqa: F401  (sets PDK, sys.path)
from ringvco import budget3 as B


@pytest.fixture(scope="module")
def res():
    return B.sim((B.CHOSEN,), ("tt",), tag="b3test", write=False)


def test_model_agrees_with_simulation(res):
    lm, ls, ok = B.agreement(res, B.CHOSEN, "tt")
    assert ok, f"model {lm:.2f} vs simulation {ls:.2f} dBc/Hz: more than {B.AGREE_DB} dB apart"
    out = io.StringIO()
    B.table(res, (B.CHOSEN,), out=out)
    text = out.getvalue()
    assert "L_bias model" in text and "rhigh R" in text and "ring floor" in text


def _moved_inputs(res, target_db):
    """Deliberate test bug: a copy of the model's inputs with the ring's df/dI scaled so that
    the model's L lands target_db from the simulated figure (the product is not touched)."""
    r2 = copy.deepcopy(res)
    lm, ls, _ = B.agreement(r2, B.CHOSEN, "tt")
    shift = (ls + target_db) - lm
    r2["sens"]["tt"]["dfdi"] *= 10 ** (shift / 20)
    return r2


@pytest.mark.parametrize("target", [3.1, -3.1])
def test_just_past_tolerance_fails(res, target):
    r2 = _moved_inputs(res, target)
    lm, ls, ok = B.agreement(r2, B.CHOSEN, "tt")
    assert abs((lm - ls) - target) < 0.01
    assert not ok, f"a {target:+.1f} dB disagreement passed the {B.AGREE_DB} dB check"
    # and just inside passes
    r3 = _moved_inputs(res, 2.9 if target > 0 else -2.9)
    assert B.agreement(r3, B.CHOSEN, "tt")[2]


def test_noise_output_without_data_fails(res, tmp_path):
    src = res["cands"][B.CHOSEN]["tt"]["nz_dir"]
    d = tmp_path / "nz"
    shutil.copytree(src, d)
    assert B.density_at(d, "nz_fm.txt") > 0
    hdr = (d / "nz_fm.txt").read_text().splitlines()[0]
    (d / "nz_fm.txt").write_text(hdr + "\n")                    # header only
    with pytest.raises(B.BudgetError):
        B.density_at(d, "nz_fm.txt")
    (d / "nz_fm.txt").write_text(hdr + "\n 1.0e+06 nan\n 1.1e+06\n")   # garbled
    with pytest.raises(B.BudgetError):
        B.density_at(d, "nz_fm.txt")
    (d / "nz_fm.txt").unlink()
    with pytest.raises(B.BudgetError):
        B.density_at(d, "nz_fm.txt")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    for f in B.BIAS_DIR.glob("*.sp"):
        shutil.copy(f, tmp_path / f.name)
    (tmp_path / B.CANDS[B.CHOSEN]["file"]).unlink()
    monkeypatch.setattr(B, "BIAS_DIR", tmp_path)
    c = B.C.load()["tt"]
    with pytest.raises(B.BudgetError):
        B.bench_deck(c, B.CHOSEN, 20e-6, 0.95)
    # a netlist whose subckt holds no element
    (tmp_path / B.CANDS[B.CHOSEN]["file"]).write_text(
        f".subckt {B.CANDS[B.CHOSEN]['subckt']} vdd vss vd vbp enb\n.ends\n")
    with pytest.raises(B.BudgetError):
        B.bench_deck(c, B.CHOSEN, 20e-6, 0.95)
