"""Whole-core area estimate of the revision-3 core (ringvco.area3): the parser and the footprint
method against a hand computation on a small netlist written here, garbled inputs that must
raise (never a zero), the one-sided CORE_AREA verdict on both sides of its limit and at it,
the method against budget3.area on the committed bias candidates, and the real estimate of
build/netlist/bias3.spice under the limit.  No ngspice (1.4-1.5 s wall in the pytest runs of this
change on one core)."""
import math

import pytest

from conftest import ROOT  # noqa: F401  (sets PDK, sys.path)
from ringvco import area3 as A
from ringvco import budget3 as B

SMALL = """* area3 test netlist
.subckt top a b vdd vss
xa a b vdd vss leaf m=2
XM1 a b vss vss sg13_lv_nmos w=2u l=0.5u ng=2 m=3
.ends

.subckt leaf p q vdd vss
XMC vdd p vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
XR p q vss rhigh w=0.5e-6 l=13e-6 m=1 b=0
XC p vdd cap_cmim w={cw}e-6 l={cw}e-6 m=1
.ends
"""


def _write(tmp_path, text, name="n.spice"):
    p = tmp_path / name
    p.write_text(text)
    return p


def _hand(cw):
    """The small netlist by hand, kit rules of model3's comment: contact 0.16, contact to gate
    0.11, Activ around a contact 0.07, poly end cap 0.18, Activ space 0.21 (half on each side);
    ROUTING 2.0, CAP_ROUTING 1.2, resistor rows of <= 12 um segments with a 1.1 um head at a
    pitch W + 1.0, MIM margin 0.6 um."""
    # XM1: W 2 L 0.5 ng 2, m 3: x = 2 x 0.5 + 3 x 0.16 + 4 x 0.11 + 2 x 0.07 = 2.06, y = 1 + 0.36
    m1 = 3 * 2.0 * (2.06 + 0.21) * (1.36 + 0.21)                    # 21.3834
    # xa/XMC (m 2 from xa): a MOS capacitor (d = s = b = vdd): x = 2 + 0.48 + 0.44 + 0.14, y = 5.36
    mc = 2 * 1.2 * (3.06 + 0.21) * (5.36 + 0.21)                    # 43.71336
    # xa/XR (m 2): rhigh W 0.5 L 13: 2 segments: (13 + 2 x 1.1) x (0.5 + 1.0)
    r = 2 * (13 + 2 * 1.1) * (0.5 + 1.0)                            # 45.6
    mim = 2 * (cw + 1.2) ** 2                                       # plate + 0.6 um margin, m 2
    dev = m1 + mc + r
    return dev, mim, dev + max(0.0, mim - dev)


def test_constants_are_the_hand_computations():
    assert (A.ROUTING, A.CAP_ROUTING, A.RES_SEG, A.RES_PITCH_EXTRA, A.MIM_ENC) == (2.0, 1.2, (12.0, 1.1), 1.0, 0.6)
    assert math.isclose(A.footprint(2, 0.5, 2), (2.06 + 0.21) * (1.36 + 0.21))


@pytest.mark.parametrize("cw", [5.0, 12.0])     # MIM under the devices' area / MIM over it
def test_small_netlist_equals_hand_computation(tmp_path, cw):
    devs = A.read_devices(_write(tmp_path, SMALL.format(cw=f"{cw:g}")), top="top")
    assert len(devs) == 4                                   # device lines reached from top
    assert sum(d.m for d in devs) == 3 + 2 + 2 + 2          # instances: XM1 m 3, each leaf device x 2
    by = {d.path: d for d in devs}
    assert set(by) == {"XM1", "xa/XMC", "xa/XR", "xa/XC"}
    assert by["xa/XMC"].nodes == ("vdd", "a", "vdd", "vdd") and A.is_mos_cap(by["xa/XMC"])
    assert by["xa/XR"].nodes == ("a", "b", "vss") and not A.is_mos_cap(by["XM1"])
    assert math.isclose(by["xa/XR"].w, 0.5) and math.isclose(by["xa/XR"].l, 13.0)
    dev, mim, total = _hand(cw)
    b = A.bias_area(devs)
    assert math.isclose(b["device_area"], dev, rel_tol=1e-12)
    assert math.isclose(b["mim_footprint"], mim, rel_tol=1e-12)
    assert math.isclose(b["total"], total, rel_tol=1e-12)
    assert (b["mim_extra"] == 0.0) == (mim <= dev)
    assert math.isclose(sum(r["area"] for r in b["rows"].values()), total, rel_tol=1e-12)


def test_continuation_lines_and_suffixes(tmp_path):
    text = ".subckt top a vss\nXM1 a a vss vss sg13_lv_nmos\n+ w=0.002m l=500n ng=1 m=2\n.ends\n"
    (d,) = A.read_devices(_write(tmp_path, text), top="top")
    assert (d.w, d.l, d.m) == (pytest.approx(2.0), pytest.approx(0.5), 2)


# ------------------------------------------------------------------ garbled inputs raise
def test_missing_file_raises(tmp_path):
    with pytest.raises(A.NetlistMissing):
        A.read_devices(tmp_path / "absent.spice")


@pytest.mark.parametrize("text", ["", "\n\n", "* only a comment\n** sch_path: x\n"])
def test_empty_file_raises(tmp_path, text):
    with pytest.raises(A.NetlistEmpty):
        A.read_devices(_write(tmp_path, text), top="top")


def test_subckt_without_devices_raises(tmp_path):
    with pytest.raises(A.NetlistEmpty):
        A.read_devices(_write(tmp_path, ".subckt top a\n.ends\n"), top="top")


def test_device_without_w_raises(tmp_path):
    text = SMALL.format(cw="5").replace("XM1 a b vss vss sg13_lv_nmos w=2u", "XM1 a b vss vss sg13_lv_nmos")
    with pytest.raises(A.ParseError, match="no w="):
        A.read_devices(_write(tmp_path, text), top="top")


def test_unknown_model_raises(tmp_path):
    text = SMALL.format(cw="5").replace("sg13_lv_nmos", "sg13_xx_nmos")
    with pytest.raises(A.UnknownModel, match="sg13_xx_nmos"):
        A.read_devices(_write(tmp_path, text), top="top")


@pytest.mark.parametrize("bad, err", [
    ("w=2u", "w=2x"),                           # unreadable number
    ("ng=2 m=3", "ng=0 m=3"),                   # fingers < 1
    ("XM1 a b vss vss", "XM1 a b vss"),         # 3 nodes for a MOS
    ("xa a b vdd vss leaf", "xa a b vdd leaf"),  # pin count of a subckt instance
])
def test_garbled_lines_raise(tmp_path, bad, err):
    text = SMALL.format(cw="5").replace(bad, err, 1)
    assert text != SMALL.format(cw="5")
    with pytest.raises(A.ParseError):
        A.read_devices(_write(tmp_path, text), top="top")


def test_unreached_subckt_is_still_read(tmp_path):
    text = SMALL.format(cw="5") + ".subckt spare x\nXQ x x x x sg13_lv_nmos l=1u\n.ends\n"
    with pytest.raises(A.ParseError, match="no w="):
        A.read_devices(_write(tmp_path, text), top="top")


def test_main_fails_on_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(A, "NETLIST", tmp_path / "absent.spice")
    monkeypatch.setattr(A, "OUT", tmp_path / "area3.json")
    assert A.main() == 1
    assert "NetlistMissing" in capsys.readouterr().err
    assert not (tmp_path / "area3.json").exists()


# ------------------------------------------------------------------ verdict
def test_limit_is_read_from_the_spec():
    assert A.limit() == 3000.0


def test_within_limit_both_sides_and_equality():
    lim = A.limit()
    assert A.within_limit(2999.9, lim)
    assert not A.within_limit(3000.1, lim)
    assert A.within_limit(3000.0, lim)           # equality passes: margin 0 >= 0, as ringvco.check
    with pytest.raises(A.AreaError):
        A.within_limit(float("nan"), lim)


def test_guard_ring_formula():
    assert math.isclose(A.GUARD_SIDE, 2.3)
    assert math.isclose(A.guard_ring(2500.0), (50 + 4.6) ** 2 - 2500)


# ------------------------------------------------------------------ the method is budget3's
@pytest.mark.parametrize("key", list(B.CANDS))
def test_elem_area_agrees_with_budget3_area(key):
    cd = B.CANDS[key]
    _, el = B.subckt_elems(B.BIAS_DIR / cd["file"], cd["subckt"])
    if cd["tune"]:
        el = el + B.subckt_elems(B.BIAS_DIR / B.TUNE["file"], B.TUNE["subckt"])[1]
    s = {"mos": 0.0, "mos_cap": 0.0, "res": 0.0, "mim": 0.0}
    for e in el:
        c, a = A.elem_area(e)
        s[c] += a
    ref = B.area(key)
    for k in s:
        assert math.isclose(s[k], ref[k], rel_tol=1e-12, abs_tol=1e-12), (key, k, s[k], ref[k])


# ------------------------------------------------------------------ the real estimate
@pytest.fixture(scope="module")
def real():
    if not A.NETLIST.is_file():
        pytest.fail(f"{A.NETLIST} missing: netlist xschem/bias3.sch first (the estimate needs it)")
    return A.estimate()


def test_real_netlist_structure(real):
    assert real["devices"]["instances"] == 61    # vref 16, trim3 10 (a multi-finger device per leg), filt3 9, tune3 26
    assert real["mos_caps"] == [dict(path="xfilt/XMC", nodes=["vdd", "vbp", "vdd", "vdd"])]
    parts = {(r["cell"], r["part"]) for r in real["bias"]["rows"]}
    assert {("filt3", "MD (diode)"), ("filt3", "pseudo-resistor MR"), ("filt3", "MC (PMOS capacitor)"),
            ("filt3", "MIM CM"), ("filt3", "start path (SB, SBD, MBS, MPD)"), ("tune3", "OTA"), ("tune3", "R_t (rppd)"),
            ("tune3", "MV+MS1-4"), ("vref", ""), ("trim3", "")} == parts
    assert real["ring"]["area"] > 0 and real["counter"]["area"] > 0 and real["guard"]["area"] > 0


def test_real_estimate_is_under_core_area(real):
    assert real["within"], (
        f"revision-3 core estimate {real['total']:.1f} um2 over CORE_AREA's {real['limit']:g} um2 "
        f"(margin {real['margin']:+.1f}; bias {real['bias']['total']:.1f}, ring drawn {real['ring']['area']:.1f}, "
        f"start3 {real['counter']['area']:.1f} (outside), guard ring {real['guard']['area']:.1f})")


def test_counter_outside_the_core_is_reported_beside_the_total(real):
    """The design places the period counter in the register macro (area3.COUNTER_PLACE): the
    total leaves it out and the total with it inside the core is printed beside it, larger by
    at least the counter's own area."""
    assert "register" in real["counter_place"]
    assert real["total_with_counter"] >= real["total"] + real["counter"]["area"]
    assert real["within_with_counter"] == A.within_limit(real["total_with_counter"], real["limit"])
