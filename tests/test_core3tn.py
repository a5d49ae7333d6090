"""The study ringvco.core3tn (one transient-noise run of the whole revision-3 core): its deck
writer, its density scaling and its input checks.  Fast, no ngspice.

- The deck of each record holds exactly one bias noise source (a trrandom current source into
  a 1 ohm resistor in records b and c, 0 A in record a) and four VCCS of gain 1/4 from its node
  into vr1..vr4, one each; no trrandom VOLTAGE source (in ngspice 45 one freezes the ring's
  trrandom current sources, see the module); one thread, `setseed` before `tran`, no trnoise.
- Density scaling, convention ONE-SIDED (S1 over f >= 0, as `.noise` prints it): trrandom(2 NT 0
  NA 0) has S1 = 2 NA^2 NT, two-sided S2 = S1 / 2 = NA^2 NT.  NA computed here by hand, checked
  against ringvco.pnbench.white_str (the ring's per-finger sources) and against the one-sided
  Welch density of a held Gaussian sequence drawn here.
- A missing or garbled input (no core3_pn.json, no centring point, a non-positive S_bias, no
  ring classes, a centring point that differs between the two files) raises Core3TNError.
"""
import json
import re

import numpy as np
import pytest
from scipy import signal

from ringvco import core3tn as T
from ringvco import pnbench as P

NT = 10e-12
S1 = 5.8e-22                      # A^2/Hz one-sided, the size of core3_pn.json's tt S_bias


def _lines(text):
    """The element lines of a deck (comments and the .control block left out)."""
    net = text[:text.index(".control")]
    return [l.split() for l in net.splitlines() if l.strip() and not l.lstrip().startswith("*")]


@pytest.mark.parametrize("mode", ["a", "b", "c"])
def test_deck_one_bias_source_four_vccs(mode):
    d = T.deck(mode, S1, NT)
    ls = _lines(d)
    srcs = [f for f in ls if f[0].upper().startswith("INB")]
    assert len(srcs) == 1
    assert srcs[0][1] == "0"
    node = srcs[0][2]
    res = [f for f in ls if f[0].upper().startswith("R")]
    assert len(res) == 1 and sorted(res[0][1:3]) == sorted([node, "0"]) and float(res[0][3]) == 1.0
    tr = [f for f in ls if "trrandom" in " ".join(f).lower()]
    assert len(tr) == (0 if mode == "a" else 1)
    if mode != "a":
        assert tr[0] == srcs[0]
    assert not [f for f in ls if f[0].upper().startswith("V") and "trrandom" in " ".join(f).lower()]
    g = [f for f in ls if f[0].upper().startswith("G")]
    assert len(g) == 4
    assert sorted(f[2] for f in g) == ["vr1", "vr2", "vr3", "vr4"]
    for f in g:
        assert f[1] == "0" and f[3] == node and f[4] == "0"
        assert float(f[5]) == pytest.approx(0.25, abs=0)
    assert sum(float(f[5]) for f in g) == pytest.approx(1.0, abs=0)
    assert "trnoise" not in d.lower()
    ctl = d[d.index(".control"):]
    assert "set num_threads=1" in ctl
    assert ctl.index("setseed") < ctl.index("tran ")


def test_deck_na_matches_density():
    f = [l.split() for l in T.deck("c", S1, NT).splitlines() if l.startswith("INB")][0]
    assert f[5] == "trrandom(2", f
    nt, td, na, off = float(f[6]), float(f[7]), float(f[8]), float(f[9].rstrip(")"))
    assert (nt, td, off) == (NT, 0.0, 0.0)
    assert 2 * na * na * nt == pytest.approx(S1, rel=1e-5)


def test_unknown_record():
    with pytest.raises(T.Core3TNError):
        T.deck("d", S1, NT)


def test_scaling_conventions():
    na = np.sqrt(S1 / (2 * NT))                  # one-sided: S1 = 2 NA^2 NT
    assert T.na_one_sided(S1, NT) == pytest.approx(na, rel=1e-12)
    assert T.na_two_sided(S1 / 2, NT) == pytest.approx(na, rel=1e-12)    # S2 = NA^2 NT
    assert T.one_sided_of(na, NT) == pytest.approx(S1, rel=1e-12)
    # pnbench.white_str: the ring's sources, "single-sided density k^2 S_w"
    for s in (S1, 6.4e-24, 2.1e-25):
        ws = P.white_str(s, NT)
        na_ws = float(re.fullmatch(r"trrandom\(2 (\S+) 0 (\S+) 0\)", ws).group(2))
        assert T.na_one_sided(s, NT) == pytest.approx(na_ws, rel=1e-4)
    for bad in (0.0, -1e-22, float("nan")):
        with pytest.raises(T.Core3TNError):
            T.na_one_sided(bad, NT)


def test_scaling_against_welch():
    """A Gaussian of rms NA, a new sample every NT: its one-sided Welch density at f << 1/NT is
    2 NA^2 NT (held samples, the hold's sinc^2 is below 1 % under 0.05/NT)."""
    rng = np.random.default_rng(7)
    na = T.na_one_sided(S1, NT)
    x = na * rng.standard_normal(2 ** 18)
    f, s = signal.welch(x, fs=1 / NT, nperseg=2 ** 10)
    band = (f > 0) & (f < 0.05 / NT)
    assert np.mean(s[band]) == pytest.approx(S1, rel=0.03)


# ---------------------------------------------------------------- inputs
def _files(tmp_path, detail=True, core=True, ring=True, **over):
    cen = dict(code=4, vtune=0.6575, f=2.44e9, vbp=0.65, vr=[0.9] * 4)
    cp = dict(code=4, vtune=0.6575, S_bias=5.8e-22, dfdi=1.79e12, L_bias=-90.3, L_ring=-87.9, L_core=-85.9)
    rp = dict(classes={"p_tail": dict(sw=4.7e-24)}, L_white=-91.0, L_white_err_db=1.1, L_flicker=-90.9,
              vbp=0.664, f0=2.44e9)
    cen.update(over.get("cen", {}))
    cp.update(over.get("cp", {}))
    rp.update(over.get("rp", {}))
    p = {k: tmp_path / f"{k}.json" for k in ("detail", "core", "ring")}
    if detail:
        p["detail"].write_text(json.dumps(dict(corners=dict(tt=dict(centre=cen)))))
    if core:
        p["core"].write_text(json.dumps(dict(corners=dict(tt=cp))))
    if ring:
        p["ring"].write_text(json.dumps(dict(corners=dict(tt=rp))))
    return dict(detail=p["detail"], core_pn=p["core"], ring_pn=p["ring"])


def test_inputs_good(tmp_path):
    i = T.inputs("tt", **_files(tmp_path))
    assert i["code"] == 4 and i["S_bias"] == 5.8e-22 and i["dens"] == {"p_tail": 4.7e-24}


@pytest.mark.parametrize("case", ["no_core_pn", "no_detail", "no_ring", "garbled_core_pn", "no_centre",
                                  "centre_error", "s_bias_zero", "s_bias_text", "no_classes",
                                  "other_code", "no_corner"])
def test_inputs_bad(tmp_path, case):
    kw = {}
    if case == "no_core_pn":
        fs = _files(tmp_path, core=False)
    elif case == "no_detail":
        fs = _files(tmp_path, detail=False)
    elif case == "no_ring":
        fs = _files(tmp_path, ring=False)
    elif case == "garbled_core_pn":
        fs = _files(tmp_path)
        fs["core_pn"].write_text('{"corners": {"tt": {"S_bias": 5.8e-2')
    elif case == "no_centre":
        fs = _files(tmp_path)
        fs["detail"].write_text(json.dumps(dict(corners=dict(tt=dict(points=[])))))
    elif case == "centre_error":
        fs = _files(tmp_path, cen=dict(error="not settled"))
    elif case == "s_bias_zero":
        fs = _files(tmp_path, cp=dict(S_bias=0.0))
    elif case == "s_bias_text":
        fs = _files(tmp_path, cp=dict(S_bias="n/a"))
    elif case == "no_classes":
        fs = _files(tmp_path, rp=dict(classes={}))
    elif case == "other_code":
        fs = _files(tmp_path, cp=dict(code=5))
    else:
        fs = _files(tmp_path)
        kw = dict(corner="ss")
    with pytest.raises(T.Core3TNError):
        T.inputs(kw.get("corner", "tt"), **fs)


def test_sum_error():
    """dbsum_err: two equal parts of 1 dB each give 1/sqrt(2) dB; a negligible part adds nothing."""
    assert T.dbsum(-90.0, -90.0) == pytest.approx(-90.0 + 10 * np.log10(2), abs=1e-9)
    assert T.dbsum_err(-90.0, 1.0, -90.0, 1.0) == pytest.approx(1 / np.sqrt(2), rel=1e-9)
    assert T.dbsum_err(-90.0, 1.0, -150.0, 5.0) == pytest.approx(1.0, rel=1e-5)
