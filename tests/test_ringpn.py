"""The revision-3 ring's own phase-noise floor, RING_PN (issue 24; ringvco.ringpn, `make ring-pn`).

- The row is recomputed from the gate's detail and its raw records: the flicker terms from the
  class data (n (df/dVg)^2 K_f / f^a / 2 f^2), the white term from the noisy record's
  differential crossings (p_k - n_k) by a second crossing routine and a second accumulated-
  jitter fit written here (not ringvco.jitter's), the total as their power sum; the single-ended
  period-jitter figure reported beside it (L_white_se) by the old second routine.
- The tail's quasi-static sensitivity is held by an independent simulation: the per-finger
  df/dVg (stage 1's 12 fingers stepped) times the 48 fingers must equal df/dvbp (the ideal vbp
  stepped): a wrong finger count or step fails it.
- The white source of the tail and of the largest switching class, as the gate writes it: a
  transient of the biased finger with its source reproduces the density it was sized for, and
  that density is the finger's `.noise` density; two runs of one seed give one record.
- Inputs removed or garbled fail: a finger of a size the schematic does not have, a netlist
  without its subcircuit, the centring file or the deck missing, a results row unreadable.
The nominal results come from the gates `make ring-pex ring-pn` (run before pytest by make test).
"""
import csv
import json
import re

import numpy as np
import pytest

from ringvco import check, ringbench, ringpn
from ringvco import corners as C
from ringvco import pnbench as P
from ringvco.paths import BUILD, RESULTS

K_BOLTZ = 1.380649e-23


def _detail():
    f = ringpn.RES_JSON
    if not f.is_file():
        pytest.fail(f"{f} missing: run `make ring-pn` first")
    d = json.loads(f.read_text())
    for c in ("tt", "ss", "ff"):
        if "L_ring" not in d["corners"].get(c, {}):
            pytest.fail(f"{f}: no RING_PN estimate at {c}: {d['corners'].get(c)}")
    return d


def _rows():
    return {(r["id"], r["corner"]): r["value"] for r in csv.DictReader(open(ringpn.RES_CSV))}


def _edges(path):
    """Rising mid-level crossings of every phase, by a routine of this test (not the gate's)."""
    a = np.loadtxt(path, skiprows=1)
    names = open(path).readline().split()
    t = a[:, 0]
    out = {}
    for i, n in enumerate(names[1:], 1):
        v = a[:, i]
        lvl = 0.5 * (np.percentile(v, 99) + np.percentile(v, 1))
        k = np.nonzero((v[:-1] < lvl) & (v[1:] >= lvl))[0]
        tc = t[k] + (lvl - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        out[n] = tc[1:]
    return out


def test_row_is_the_power_sum_of_its_parts_recomputed():
    d, rows = _detail(), _rows()
    for c in ("tt", "ss", "ff"):
        x = d["corners"][c]
        parts = {}
        for k, cl in x["classes"].items():
            g = cl["g"]
            parts[k] = cl["n"] * cl["dfdvg"] ** 2 * g["kf"] / 1e6 ** g["a"] / (2 * 1e12)
            assert 10 * np.log10(parts[k]) == pytest.approx(x["L_flicker_parts"][k], abs=0.01)
        lf = 10 * np.log10(sum(parts.values()))
        assert lf == pytest.approx(x["L_flicker"], abs=0.01)
        tot = 10 * np.log10(10 ** (x["L_white"] / 10) + 10 ** (lf / 10))
        assert float(rows["RING_PN", c]) == pytest.approx(tot, abs=0.01), c
        # the total is the larger part plus at most 3 dB (min taken for max, or a part dropped, fails)
        assert max(x["L_white"], lf) <= tot <= max(x["L_white"], lf) + 3.02


def _diff_edges(path):
    """Rising zero crossings of v(pk) - v(nk), k = 1..4, by a routine of this test."""
    a = np.loadtxt(path, skiprows=1)
    names = open(path).readline().split()
    t = a[:, 0]
    out = []
    for k in range(1, 5):
        v = a[:, names.index(f"v(p{k})")] - a[:, names.index(f"v(n{k})")]
        i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
        out.append(t[i] + (0 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return out


def _var_cov(n1, n2, k1, k2, sw2, se2):
    """Covariance of the overlapping mean squares of D(N1) and D(N2) (K1, K2 terms) for a random
    walk of sw2 per period plus white edge noise se2, D_k(N) = t_{k+N} - t_k: for Gaussian terms
    (2 / K1 K2) sum over lags d of (pairs at lag d) Cov(D_0(N1), D_d(N2))^2.  The walk's part of
    that covariance is the overlap of the two windows (a convolution of two boxcars), the edges'
    part +-se2 where the windows share an end; the pair count a convolution of two boxcars too."""
    d = np.arange(-n2, n1 + 1)
    ov = np.zeros(d.size)
    ov[1:-1] = np.convolve(np.ones(n1), np.ones(n2))          # lags -n2+1 .. n1-1
    e = np.zeros(d.size)
    for lag, sgn in ((0, 1), (n1 - n2, 1), (n1, -1), (-n2, -1)):
        e[lag + n2] += sgn
    cnt = np.convolve(np.ones(k2), np.ones(k1))[d + k1 - 1]
    return 2 * np.sum(cnt * (sw2 * ov + se2 * e) ** 2) / (k1 * k2)


def _white_fm_here(e, n_min, n_max, f_off=1e6):
    """L(f_off) of one edge record from var(N) = a + c N, fitted as the gate's docstring
    (ringvco.ringpn item 4, ringvco.jitter.white_fm) states it, by this test's own code: mean
    square of t_{k+N} - t_k - N T_mean over overlapping k; regressors 1 + r^2 - 2 r / K and
    N (1 - r) (r = N / M, K = M - N + 1: the centring by the record's own mean period);
    generalised least squares with the model covariance at the current fit (edge variance in
    the model max(a / 2, 0.01 c)), from a = 0, c = the period variance, until it settles."""
    m = e.size - 1
    tm = (e[-1] - e[0]) / m
    ns = np.arange(n_min, n_max + 1)
    v = np.array([np.mean((e[n:] - e[:-n] - n * tm) ** 2) for n in ns])
    r, k = ns / m, m - ns + 1
    x = np.column_stack([1 + r ** 2 - 2 * r / k, ns * (1 - r)])
    a, cn = 0.0, np.var(np.diff(e), ddof=1)
    for _ in range(300):
        se2 = max(a / 2, 0.01 * cn)
        s = np.zeros((ns.size, ns.size))
        for i in range(ns.size):
            for j in range(i, ns.size):
                s[i, j] = s[j, i] = _var_cov(int(ns[i]), int(ns[j]), int(k[i]), int(k[j]), cn, se2)
        si_x = np.linalg.solve(s, x)
        a2, c2 = np.linalg.solve(x.T @ si_x, si_x.T @ v)
        done = abs(c2 - cn) < 1e-8 * cn and abs(a2 - a) < 1e-8 * cn
        a, cn = a2, c2
        if done:
            break
    else:
        pytest.fail("the test's own fit did not settle")
    assert cn > 0
    return 10 * np.log10(cn / tm ** 3 / f_off ** 2)


def test_white_term_from_the_raw_record_by_a_second_routine():
    """L_white from the noisy record: differential crossings (p_k - n_k) by this test's own
    routine, this test's own accumulated-jitter fit over the gate's N range (3 .. 60 of about
    242 periods), L = f0^2 c / df^2, power mean over the 4 pairs: within 0.005 dB of the gate
    (both fits iterate to one fixed point; on synthetic records they agree to 1e-6 dB).
    L_white_se (reported beside, not judged): single-ended rising edges of the 8 phases, period
    jitter, L = f0^3 sigma_T^2 / df^2, power mean: within 0.2 dB.  Both rho1 within 0.01."""
    d = _detail()
    for c in ("tt", "ss", "ff"):
        x = d["corners"][c]
        run = BUILD / "sim" / f"rpn_pex_ring_{c}_k1_s1" / "ring.txt"
        assert run.is_file(), f"{run} missing: the gate's noisy record"
        assert (x["n_min"], x["n_max"]) == (ringpn.N_MIN, ringpn.N_MAX) == (3, 60)
        des = _diff_edges(run)
        assert len(des) == 4 and all(230 <= e.size <= 250 for e in des), [e.size for e in des]
        lw = [_white_fm_here(e, x["n_min"], x["n_max"]) for e in des]
        l_white = 10 * np.log10(np.mean(10 ** (np.array(lw) / 10)))
        assert l_white == pytest.approx(x["L_white"], abs=0.005), (c, lw)
        rho = np.mean([np.corrcoef(np.diff(e)[:-1], np.diff(e)[1:])[0, 1] for e in des])
        assert rho == pytest.approx(x["rho1"], abs=0.01), c
        es = _edges(run)
        assert len(es) == 8
        ls, rs = [], []
        for e in es.values():
            per = np.diff(e)
            f0 = 1 / per.mean()
            ls.append(f0 ** 3 * per.var() / 1e12)
            rs.append(np.corrcoef(per[:-1], per[1:])[0, 1])
        l_se = 10 * np.log10(np.mean(ls))
        assert l_se == pytest.approx(x["L_white_se"], abs=0.2), c
        assert np.mean(rs) == pytest.approx(x["rho1_se"], abs=0.01), c
        assert 1 / np.mean(np.diff(es["v(p1)"])) == pytest.approx(2.44e9, rel=0.01)
        assert 1 / np.mean(np.diff(des[0])) == pytest.approx(2.44e9, rel=0.01)


def test_tail_finger_sensitivity_times_its_count_is_the_common_gate_sensitivity():
    """Independent runs: 48 x df/dVg of one tail finger (stage 1's 12 fingers stepped by +-5 mV,
    divided by 12) equals df/dvbp (the ideal vbp stepped by +-2 mV) within 15 % at every corner.
    Halving or doubling the finger count or the step's divisor fails it."""
    d = _detail()
    for c in ("tt", "ss", "ff"):
        x = d["corners"][c]
        cl = x["classes"]["p_tail"]
        assert cl["n"] == 48
        ratio = cl["n"] * cl["dfdvg"] / x["dfdvbp"]
        assert ratio == pytest.approx(1.0, abs=0.15), (c, ratio)
        assert not 0.85 <= 2 * ratio <= 1.15 and not 0.85 <= 0.5 * ratio <= 1.15


@pytest.mark.parametrize("cls", ["p_tail", "p_ff"])
def test_white_source_reproduces_its_density_and_its_draws(cls, tmp_path):
    """The source the gate writes for one finger of the class (its line in the gate's noisy copy
    of the extracted ring, tt), alone on the finger at its bias with a noiseless model:
    - two runs of the same deck give the same record byte for byte (setseed fixes trrandom's
      draws; ngspice 45 does not fix trnoise's, docs/phase_noise.md "Revision 3: the ring's own
      floor");
    - the Welch PSD of the drain current is within 1 dB (+ 2 sigma of the band mean) of the white
      density S_w it was sized for, in each band from 10 MHz to 10 GHz (ringvco.pnbench.verify_psd);
    - that S_w (+ the fitted flicker) is the finger's own `.noise` density, averaged over the
      class's bias points as the gate averages it, within 1 dB from 10 MHz to 2 GHz.  Above that
      the tail's own `.noise` rises over its white fit (+1.8 dB at 5 GHz), which a flat source does
      not carry: docs/phase_noise.md "Revision 3: the ring's own floor" bounds what that leaves out."""
    det = _detail()["corners"]["tt"]
    d = det["classes"][cls]
    c = C.load()["tt"]
    dut = ringbench.DUTS["pex"]
    fgs = ringpn.fingers(dut, ringpn.schematic_classes(ringbench.DUTS["schematic"]))
    fg = next(f for f in fgs if f["name"] == d["finger"])
    dev = ringpn._dev(fg)
    nt = 10e-12
    dens = {k: v["sw"] for k, v in det["classes"].items()}
    txt = ringpn.noisy_netlist(dut, fgs, dens, nt, tmp_path / "noisy.spice").read_text()
    m = re.search(rf"^INZ_{re.escape(fg['name'])} \S+ \S+ dc 0 (trrandom\(2 .*\))$", txt, re.M)
    assert m, f"no trrandom source for finger {fg['name']} in the gate's noisy copy"
    tr = m.group(1)
    jobs = [(P.deck_noise(c, dev, v), f"rpn_test_nz_{cls}_{j}", ("nz.txt",)) for j, v in enumerate(d["bias"])]
    jobs += [(P.deck_verify(c, dev, d["bias"][0], tr, 2e-6, nt), f"rpn_test_map_{cls}_{r}", ("tr.txt",))
             for r in (1, 2)]
    rd = P.run_many(jobs, label="map")
    rec = [(rd[f"rpn_test_map_{cls}_{r}"] / "tr.txt").read_bytes() for r in (1, 2)]
    assert len(rec[0]) > 100_000 and rec[0] == rec[1], "two runs of one seeded deck gave two records"
    sp = [P.read_noise(rd[f"rpn_test_nz_{cls}_{j}"]) for j in range(len(d["bias"]))]
    f, s = sp[0][0], np.mean([x[1] for x in sp], axis=0)
    bands = P.verify_psd(rd[f"rpn_test_map_{cls}_1"], f, np.full_like(f, d["sw"]))
    assert len(bands) >= 5 and bands[-1]["band"][1] >= 1e10
    for b in bands:
        assert abs(b["diff_db"]) <= P.MAP_TOL_DB + 2 * b["sigma_db"], b
    # 1 dB + 2 sigma is under 1.5 dB from 100 MHz up: a source at half or twice the density fails
    assert all(P.MAP_TOL_DB + 2 * b["sigma_db"] < 1.5 for b in bands if b["band"][0] >= 1e8)
    sel = (f >= 1e7) & (f <= 2e9)
    fit = d["sw"] + d["kf"] / f[sel] ** d["a"]
    err = 10 * np.log10(s[sel] / fit)
    assert np.max(np.abs(err)) <= P.MAP_TOL_DB, (cls, float(np.max(np.abs(err))))


def test_unknown_finger_size_stops_the_gate_and_the_control_classifies(tmp_path):
    """A copy of the extracted netlist with one finger's width moved to 1.23 um (no such device in
    the stage3 schematic) stops the gate naming it; the control (copied the same way, unedited)
    gives 128 fingers in 7 classes."""
    src = ringbench.DUTS["pex"]
    classes = ringpn.schematic_classes(ringbench.DUTS["schematic"])
    ok = tmp_path / "ring3_ok.spice"
    ok.write_text("* TEST CONTROL: unedited copy of the extracted ring3\n" + src.read_text())
    fgs = ringpn.fingers(ok, classes)
    assert len(fgs) == 128
    assert {f["cls"] for f in fgs} == {"n_main", "p_main", "n_ff", "p_ff", "n_latch", "p_latch", "p_tail"}
    bad = tmp_path / "ring3_bad.spice"
    text, n = re.subn(r"^(X0 .*\bw=)[0-9.]+u", r"\g<1>1.23u", src.read_text(), count=1, flags=re.M)
    assert n == 1
    bad.write_text("* DELIBERATE TEST BUG: finger X0's width moved to 1.23 um\n" + text)
    with pytest.raises(ringpn.RingPNError, match="X0"):
        ringpn.fingers(bad, classes)


def test_noisy_copy_has_one_source_per_finger_at_its_class_density(tmp_path):
    d = _detail()["corners"]["tt"]
    dut = ringbench.DUTS["pex"]
    fgs = ringpn.fingers(dut, ringpn.schematic_classes(ringbench.DUTS["schematic"]))
    dens = {k: v["sw"] for k, v in d["classes"].items()}
    out = ringpn.noisy_netlist(dut, fgs, dens, 10e-12, tmp_path / "n.spice")
    txt = out.read_text()
    src = re.findall(r"^INZ_(\S+) \S+ \S+ dc 0 trrandom\(2 (\S+) 0 ([0-9.eE+-]+) 0\)$", txt, re.M)
    assert len(src) == 128
    assert "trnoise" not in txt.lower()
    by = {f["name"]: f["cls"] for f in fgs}
    for name, nt, na in src:
        assert float(nt) == pytest.approx(10e-12, rel=1e-6)
        assert float(na) == pytest.approx(np.sqrt(dens[by[name]] / (2 * 10e-12)), rel=1e-4)
    body = re.search(r"^\.subckt ring3 .*?^\.ends", txt, re.M | re.S).group(0)
    assert body.count("INZ_") == 128                 # inside the subcircuit
    bare = tmp_path / "bare.spice"
    bare.write_text("* DELIBERATE TEST BUG: the netlist without its .subckt ring3\n"
                    + re.sub(r"^\.subckt ring3 .*?^\.ends\s*$", "", txt, flags=re.M | re.S))
    with pytest.raises(ringpn.RingPNError, match="subckt ring3"):
        ringpn.noisy_netlist(bare, fgs, dens, 10e-12, tmp_path / "x.spice")


def test_missing_centring_fails_the_row_not_passes(tmp_path, monkeypatch, capsys):
    """Without the centring file of `make ring-pex` every corner's row is FAILED, and the
    checker fails on it (no row is skipped or passed)."""
    monkeypatch.setitem(ringpn.DETAIL, "pex", tmp_path / "missing.json")
    out = tmp_path / "r.csv"
    rows, _ = ringpn.run("pex", ("tt", "ss", "ff"), out=out, out_json=tmp_path / "r.json")
    assert [r[3][:7] for r in rows] == ["FAILED:"] * 3
    rc = check.main(["--source", "pex", "--corners", "tt,ss,ff", "--ids", "RING_PN", "--unmet", "none",
                     "--results", str(out), "--report", str(tmp_path / "rep.md")])
    o = capsys.readouterr().out
    assert rc == 1 and len(re.findall(r"^FAIL\S*\s+RING_PN", o, re.M)) == 3, o


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ringpn, "DECK_PN", tmp_path / "tb_ring3_pn.sp")
    with pytest.raises(ringpn.RingPNError, match="missing"):
        ringpn.noise_job("x", C.load()["tt"], ringbench.DUTS["pex"], 0.6, ringpn.FORM, 1)


@pytest.mark.parametrize("value", ["", "nan", "-88.0.1", "FAILED: no record"])
def test_garbled_results_row_fails(tmp_path, capsys, value):
    f = tmp_path / "r.csv"
    f.write_text(f"id,corner,source,form,value\nRING_PN,tt,pex,short,{value}\n")
    rc = check.main(["--source", "pex", "--corners", "tt", "--ids", "RING_PN", "--unmet", "none",
                     "--results", str(f), "--report", str(tmp_path / "rep.md")])
    out = capsys.readouterr().out
    assert rc == 1 and re.search(r"^FAIL\S*(\s*\([^)]*\))?\s+RING_PN\s+tt", out, re.M), out


@pytest.mark.parametrize("bad", ["tt", "ss", "ff"])
def test_one_corner_past_the_limit_fails_alone(tmp_path, capsys, bad):
    """RING_PN at -88.50 at two corners and -87.99 (0.01 dB past the max) at one: the checker fails
    exactly that corner and passes the other two."""
    f = tmp_path / "r.csv"
    f.write_text("id,corner,source,form,value\n" + "".join(
        f"RING_PN,{c},pex,short,{-87.99 if c == bad else -88.5}\n" for c in ("tt", "ss", "ff")))
    rc = check.main(["--source", "pex", "--corners", "tt,ss,ff", "--ids", "RING_PN", "--unmet", "none",
                     "--results", str(f), "--report", str(tmp_path / "rep.md")])
    out = capsys.readouterr().out
    assert rc == 1
    for c in ("tt", "ss", "ff"):
        assert re.search(rf"^{'FAIL' if c == bad else 'PASS'}\s+RING_PN\s+{c}\b", out, re.M), (c, out)
