"""The hand model against independent ngspice runs at tt.

1. A device's transconductance: the model interpolates the extracted W = 1 um curve and
   scales by width; ngspice runs a 2-finger W = 2.4 um device at Vgs = 0.75 V, Vds = 0.6 V
   (a bias the extraction did not use).  Tolerance 15 % (Vds differs from the extraction's
   VDD, so channel-length modulation is part of the error).
2. The ring's stage speed and current: the model's f_speed(V_R) and i_ring(V_R) against a
   transient of the ring the model describes, fed from an ideal rail V_R = 0.9 V (bench
   source), at tt, ss and ff.  Tolerance 20 % on each (the project's hand-vs-simulation
   rule); the residuals are printed (-s).
"""
import numpy as np
import pytest

from ringvco import corners as C
from ringvco import devices as D
from ringvco import model as M
from ringvco.benches import ports_of
from ringvco.cells import build_netlist
from ringvco.measure import PHASES
from ringvco.ngspice import CONTROL_HEAD, read_wrdata, run

TT = C.load()["tt"]


def test_gm_against_ngspice():
    dev = D.extract(["tt"])["tt"]["n"]
    deck = f"""* gm check
{TT.lib_lines()}
VD d 0 0.6
VG g 0 0.75
XM d g 0 0 sg13_lv_nmos w=2.4u l={D.L_REF}u ng=2 m=1
.control
{CONTROL_HEAD}
dc vg 0.74 0.76 0.01
let id = -i(vd)
let gm = deriv(id)
wrdata gm.txt gm
.endc
.end
"""
    d = run(deck, "test_gm", ("gm.txt",))
    gm_sim = read_wrdata(d / "gm.txt")["gm"][1]
    gm_mod = dev.gm(0.75, 2.4)
    err = gm_mod / gm_sim - 1
    print(f"gm sim {gm_sim*1e3:.3f} mS, model {gm_mod*1e3:.3f} mS, error {err*100:+.1f} %")
    assert abs(err) < 0.15


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
def test_ring_speed_and_current_against_ngspice(cn):
    vr = 0.9
    corner = C.load()[cn]
    dev = D.extract([cn])[cn]
    ring = M.Ring(corner, dev)
    # the real xschem ring; its current sources are switched off (vbp = vdd) and the rail is
    # driven by an ideal bench source, so the ring runs at a known V_R
    dut = build_netlist()
    ports = {"vbp": "vdd", "vr": "vr", "vdd": "vdd", "vss": "0"}
    conn = " ".join(ports.get(p, p) for p in ports_of(dut, "ring"))
    loads = "".join(f"C{n} {n} 0 {M.DESIGN['c_load']}\n" for n in PHASES)
    deck = f"""* ring at fixed rail
{corner.lib_lines()}
.include {dut}
VR vr 0 {vr}
VDD vdd 0 {corner.vdd}
X1 {conn} ring
{loads}
.ic v(p1)=0 v(n1)={vr} v(p2)=0 v(n2)={vr}
.control
{CONTROL_HEAD}
tran 2p 12n uic
let d1 = v(p1)-v(n1)
let ir = -i(vr)
linearize
wrdata ring.txt d1 ir
.endc
.end
"""
    d = run(deck, f"test_ring_speed_{cn}", ("ring.txt",))
    w = read_wrdata(d / "ring.txt")
    t, x, ir = w["time"], w["d1"], w["ir"]
    m = t > 4e-9
    up = np.where((x[:-1] < 0) & (x[1:] >= 0) & m[:-1])[0]
    assert len(up) > 5, "ring did not oscillate"
    tc = t[up] - x[up] * (t[up + 1] - t[up]) / (x[up + 1] - x[up])
    f_sim = (len(tc) - 1) / (tc[-1] - tc[0])
    sel = (t >= tc[0]) & (t <= tc[-1])
    i_sim = np.trapezoid(ir[sel], t[sel]) / (tc[-1] - tc[0])
    f_mod, i_mod = ring.f_speed(vr), ring.i_ring(vr)
    print(f"{cn} V_R={vr} V: f sim {f_sim/1e9:.3f} GHz model {f_mod/1e9:.3f} GHz ({(f_mod/f_sim-1)*100:+.0f} %); "
          f"I sim {i_sim*1e3:.3f} mA model {i_mod*1e3:.3f} mA ({(i_mod/i_sim-1)*100:+.0f} %)")
    assert abs(f_mod / f_sim - 1) < 0.20
    assert abs(i_mod / i_sim - 1) < 0.20


def test_model_fails_loudly_when_band_unreachable():
    """A ring too heavily loaded to reach 2.44 GHz must raise with the reason, not return NaN."""
    dev = D.extract(["ss"])["ss"]
    slow = dict(M.DESIGN, c_load=200e-15)
    with pytest.raises(M.ModelError, match="outside the ring's range"):
        M.predict(C.load()["ss"], dev, slow)
