"""ringvco.drift3 (the revision-3 leakage-offset and drift study): the analysis functions on
synthetic numbers, no ngspice.  The sign convention (vbp above vd = positive offset, a lower f
with the offset = negative effect, and the reverse), the meter-to-current convention, the code
searches, and that a missing or garbled run output raises DriftError instead of giving 0."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ringvco import drift3 as D  # noqa: E402


# ---------------------------------------------------------------- sign convention
def test_vbp_above_vd_is_a_positive_offset_and_a_negative_effect():
    off = D.offset(0.6490, 0.6395)
    assert off == pytest.approx(9.5e-3) and off > 0
    eff = D.f_effect(2.4437e9, 2.4700e9)        # f falls with the offset
    assert eff < 0
    assert D.hand_effect(-3.0, off * 1e3) < 0    # df/dvbp < 0 (MHz/mV) x positive offset


def test_vbp_below_vd_is_a_negative_offset_and_a_positive_effect():
    assert D.offset(0.6395, 0.6490) < 0
    assert D.f_effect(2.4700e9, 2.4437e9) > 0
    assert D.hand_effect(-3.0, D.offset(0.6395, 0.6490) * 1e3) > 0


def test_dfdv_is_a_central_difference():
    assert D.dfdv(2.430e9, 2.442e9, 2e-3) == pytest.approx(-3e9)
    with pytest.raises(D.DriftError):
        D.dfdv(2.43e9, 2.44e9, 0.0)


def test_meters_to_currents_into_vbp():
    # ngspice i(V) of a meter 'vm vbp x 0' is + when current leaves vbp into the element:
    # leakage flowing OUT of the gates into vbp reads negative
    m = dict(ring=-0.55e-9, mc=-1.34e-9, cm=0.0, sb=-0.2e-12, r=1.8902e-9, g=0.3e-9)
    c = D.split_currents(m)
    assert c["i_tails"] == pytest.approx(0.55e-9) and c["i_mc"] == pytest.approx(1.34e-9)
    assert c["i_r"] > 0 and abs(c["kcl_residual"]) < 1e-15
    rev = D.split_currents({k: -v for k, v in m.items()})
    assert rev["i_tails"] < 0 and rev["i_r"] < 0


def test_missing_meter_raises():
    with pytest.raises(D.DriftError, match="missing"):
        D.split_currents(dict(ring=-1e-9, mc=-1e-9, r=2e-9))
    with pytest.raises(D.DriftError):
        D.split_currents(dict(ring=float("nan"), mc=0, cm=0, sb=0, r=0, g=0))


def test_sign_sentence_names_the_sign():
    res = {"per_corner": {"tt": {"asis": {"offset": 9e-3}, "f_effect_mhz": -25.0},
                          "ss": {"asis": {"offset": 8e-3}, "f_effect_mhz": -20.0}}}
    s = D.sign_sentence(res)
    assert "positive (vbp above vd)" in s and "negative (the offset lowers f)" in s
    res["per_corner"]["ss"] = {"asis": {"offset": -1e-3}, "f_effect_mhz": 3.0}
    assert "mixed" in D.sign_sentence(res)


# ---------------------------------------------------------------- resistance
def test_resistance_from_a_sweep():
    dv = np.linspace(-2e-3, 2e-3, 5)
    assert D.resistance(dv, dv / 4.6e6 + 0.3e-9) == pytest.approx(4.6e6, rel=1e-9)
    with pytest.raises(D.DriftError):
        D.resistance(dv, -dv / 4.6e6)           # negative R: a sign error, not a result
    with pytest.raises(D.DriftError):
        D.resistance(dv, np.zeros(3))           # garbled: shapes differ


# ---------------------------------------------------------------- code searches
def lin(f0, step=110e6):
    return {c: f0 + step * c for c in range(16)}


def run_search(table, start, slope=100e6):
    known = {c: table[c] for c in start}
    for _ in range(16):
        nxt = D.propose(known, slope)
        if not nxt:
            return known
        known.update({c: table[c] for c in nxt})
    raise AssertionError("search did not end")


@pytest.mark.parametrize("f0,start", [(1900e6, [4, 5, 6]), (1900e6, [0]), (1900e6, [15]),
                                      (1500e6, [9, 10, 11]), (2500e6, [3])])
def test_search_finds_the_boundary_and_the_centring_code(f0, start):
    t = lin(f0)
    known = run_search(t, start)
    a = D.boundary(known)
    full = max((c for c in range(16) if t[c] <= D.TARGET), default=-1)
    assert a == full
    if 0 <= a < 15:
        assert D.centring_code(known) == min((a, a + 1), key=lambda c: abs(t[c] - D.TARGET))
    assert len(known) <= 8


def test_non_monotonic_runs_raise():
    with pytest.raises(D.DriftError, match="not increasing"):
        D.boundary({4: 2.45e9, 5: 2.40e9})


def test_unbracketed_centring_raises():
    with pytest.raises(D.DriftError):
        D.centring_code({4: 2.30e9, 5: 2.41e9})


def test_codes_reaching_the_target():
    mid = lin(1900e6)                           # f(code, 0.6 V)
    lo = {c: f - 170e6 for c, f in mid.items()}
    hi = {c: f + 170e6 for c, f in mid.items()}
    want = [c for c in range(16) if lo[c] <= D.TARGET <= hi[c]]
    kl = run_search(lo, [5])
    kh = run_search(hi, [5])
    assert D.reaching(kl, kh) == want == [4, 5, 6]
    with pytest.raises(D.DriftError):
        D.reaching({5: lo[5]}, {5: hi[5]})      # boundaries not shown by runs


# ---------------------------------------------------------------- run outputs
def write_tran(path, f=2.44e9, amp=0.3, vbp=0.649, vd=0.6395, t1=12e-9, cols=None):
    t = np.arange(0, t1 + 5e-12, 10e-12)
    d1 = amp * np.sin(2 * np.pi * f * t)
    data = {"time": t, "d1": d1, "v(vbp)": np.full_like(t, vbp), "v(vd)": np.full_like(t, vd)}
    for k in range(1, 5):
        data[f"v(vr{k})"] = np.full_like(t, 0.9)
    names = cols or list(data)
    lines = [" ".join(names)] + [" ".join(f"{data[n][i]:.9e}" for n in names) for i in range(len(t))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_tran_gives_f_and_the_signed_offset(tmp_path):
    r = D.read_tran(write_tran(tmp_path / "out.txt"))
    assert r["f"] == pytest.approx(2.44e9, rel=1e-3)
    assert r["offset"] == pytest.approx(9.5e-3) and r["vr1"] == pytest.approx(0.9)
    r2 = D.read_tran(write_tran(tmp_path / "o2.txt", vbp=0.6395, vd=0.649))
    assert r2["offset"] < 0


def test_missing_output_raises(tmp_path):
    with pytest.raises(D.DriftError, match="nothing_here"):
        D.read_tran(tmp_path / "nothing_here.txt", "nothing_here")
    with pytest.raises(D.DriftError):
        D.read_op(tmp_path / "nothing.txt")
    with pytest.raises(D.DriftError):
        D.read_res(tmp_path / "nothing.txt")


def test_garbled_output_raises(tmp_path):
    p = tmp_path / "out.txt"
    p.write_text("time d1 v(vbp) v(vd)\n0 0.1 0.6 garbage\n")
    with pytest.raises(D.DriftError):
        D.read_tran(p)
    p.write_text("")
    with pytest.raises(D.DriftError):
        D.read_tran(p)
    p.write_text("time d1 v(vbp)\n0 0.1 nan\n1e-11 0.2 0.6\n")
    with pytest.raises(D.DriftError):
        D.read_tran(p)


def test_no_oscillation_or_short_run_or_missing_column_raises(tmp_path):
    with pytest.raises(D.DriftError, match="no oscillation"):
        D.read_tran(write_tran(tmp_path / "a.txt", amp=0.0))
    with pytest.raises(D.DriftError, match="ends at"):
        D.read_tran(write_tran(tmp_path / "b.txt", t1=6e-9))
    with pytest.raises(D.DriftError, match="lacks"):
        D.read_tran(write_tran(tmp_path / "c.txt", cols=["time", "d1", "v(vbp)"]))


def test_read_op_convention_and_missing_meter(tmp_path):
    names = ["v(vbp)", "v(vd)"] + list(D.METERS.values())
    vals = [0.649, 0.6395, -0.55e-9, -1.34e-9, 0.0, -0.2e-12, 1.8902e-9, 0.3e-9]
    p = tmp_path / "op.txt"
    p.write_text(" ".join(names) + "\n" + " ".join(f"{v:.9e}" for v in vals) + "\n")
    r = D.read_op(p)
    assert r["offset"] > 0 and r["i_tails"] > 0 and r["i_r"] > 0
    assert r["r_eff"] == pytest.approx(9.5e-3 / 1.8902e-9)
    p.write_text(" ".join(names[:-1]) + "\n" + " ".join(f"{v:.9e}" for v in vals[:-1]) + "\n")
    with pytest.raises(D.DriftError, match="lacks"):
        D.read_op(p)


def test_read_res_sign(tmp_path):
    dv = np.linspace(-2e-3, 2e-3, 5)
    p = tmp_path / "r.txt"
    # i(VRX) enters the source's + node (the vbp end): the resistor's current is -i(VRX)
    p.write_text("v-sweep i(vrx)\n" + "\n".join(f"{v:.6e} {-(v / 5e6 + 1e-10):.9e}" for v in dv) + "\n")
    assert D.read_res(p) == pytest.approx(5e6)


# ---------------------------------------------------------------- netlist transforms
NET = """** sch_path: bias3.sch
.subckt bias3 vtune b0 b1 b2 b3 enb vbp vr1 vr2 vr3 vr4 vdd vss
xdac vbn vcas b0 b1 b2 b3 vd vdd vss trim3
xfilt enb vd vbp vdd vss filt3
.ends

.subckt filt3 enb vd vbp vdd vss
XMD vd vd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1
XMR1 vd vdd r1 vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XMR2 r1 vdd vbp vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XSB vd enb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMC vdd vbp vdd vdd sg13_lv_pmos w=200u l=2u ng=20 m=1
XCM vbp vdd cap_cmim w=36e-6 l=36e-6 m=1
.ends
"""


def test_bias_text_brings_out_vd_and_meters_every_vbp_terminal():
    plain = D.bias_text(NET)
    assert ".subckt bias3x vtune b0 b1 b2 b3 enb vbp vr1 vr2 vr3 vr4 vdd vss vd" in plain
    assert "xfilt enb vd vbp vdd vss filt3\n" in plain
    m = D.bias_text(NET, metered=True)
    assert "xfilt enb vd vbp vdd vss filt3m" in m
    for inst in ("xmr2", "xsb", "xmc", "xcm"):
        assert f"vm_{inst} vbp vbp_{inst} 0" in m
    assert "vm_gr vdd gr 0" in m and "XMR1 vd gr r1 vss" in m
    assert D.res_lines(NET) == ["XMR1 a vdd r1 0 sg13_lv_nmos w=0.15u l=40u ng=1 m=1",
                                "XMR2 r1 vdd b 0 sg13_lv_nmos w=0.15u l=40u ng=1 m=1"]


def test_netlist_not_in_the_expected_form_raises():
    with pytest.raises(D.DriftError):
        D.bias_text(NET.replace("XMR2 r1 vdd vbp", "XMQ r1 vdd vbp"), metered=True)
    with pytest.raises(D.DriftError):
        D.bias_text(NET.replace(".subckt bias3 ", ".subckt biasX "))
    with pytest.raises(D.DriftError):
        D.res_lines(NET.replace("XMR1", "XMZ1"))


def test_section_renders_a_synthetic_result():
    tr = dict(f=2.4437e9, f_prev=2.4430e9, offset=9.4e-3, vbp=0.649, vd=0.6396)
    op = dict(offset=8.9e-3, i_tails=0.4e-9, i_mc=1.35e-9, i_sb=0.0, i_cm=0.0, i_r=1.75e-9,
              i_rgate=0.3e-9, kcl_residual=0.0, r_eff=5.07e6)
    res = dict(date="2026-01-01T00:00:00", corners=["tt"], temps=[27.0], n_tran=3, n_dc=3, wall_s=1.0,
               ring_netlist="r", ring_sha256="0" * 64, bias_netlist="b", bias_sha256="1" * 64,
               vtune=0.6, target_mhz=2440.0, dv_vbp=2e-3, failed={},
               per_corner={"tt": dict(code=5, f_asis=2443.7, asis=tr, op_start=op, op_rails=op,
                                      r_small=4.6e6, f_short=2610.2, f_effect_mhz=-166.5,
                                      dfdvbp_mhz_per_mv=-18.3, hand_mhz=-172.0, hand_settled_mhz=-163.0,
                                      codes_run={"4": 2351.2, "5": 2443.7})},
               temp={"27": dict(code=5, tran=tr, op_rails=op, r_small=4.6e6, codes_2440=[4, 5, 6],
                                band_runs={"lo": {"5": 2280.0}, "hi": {"5": 2587.0}},
                                **{"f_0.3": 2280.0, "f_0.6": 2443.7, "f_0.9": 2587.0})})
    md = D.section(res, "python -m ringvco.drift3")
    assert md.startswith("## " + D.TITLE)
    assert "is positive (vbp above vd)" in md and "-166.5" in md and "4, 5, 6" in md
    assert "Not run:" in md and "Monte Carlo" in md and "python -m ringvco.drift3" in md
    assert "0.03 %" in md                      # f settling from f and f_prev


def test_dc_runs_of_one_point_run_once(monkeypatch, tmp_path):
    """Two keys naming one point (tt at 27 C is both a corner and a temperature point) give
    one ngspice run, not two runs racing in one folder."""
    seen = []

    def fake_run_many(jobs, label="", fail_fast=True):
        seen.extend(j[1] for j in jobs)
        return {j[1]: tmp_path for j in jobs}, {}

    monkeypatch.setattr(D, "run_many", fake_run_many)
    st = D.Study.__new__(D.Study)
    st.n_dc, st.failed = 0, {}
    out = st.run_dc([("a", "deck", "drift3_x"), ("b", "deck", "drift3_x")], "t", lambda p, n: 1.0)
    assert seen == ["drift3_x"] and out == {"a": 1.0, "b": 1.0} and st.n_dc == 1
    with pytest.raises(D.DriftError, match="two different decks"):
        st.run_dc([("a", "deck", "drift3_x"), ("b", "other", "drift3_x")], "t", lambda p, n: 1.0)


def test_section_warns_when_the_netlist_changed_since_the_run():
    res = dict(bias_netlist="build/netlist/bias3.spice", bias_sha256="a" * 64)
    assert D.netlist_note(res, "a" * 64) == ""
    assert "has changed" in D.netlist_note(res, "b" * 64)
    assert "missing" in D.netlist_note(res, None)
