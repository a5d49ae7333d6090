"""The revision-3 hand model (ringvco.model3) against a short ngspice transient of the schematic ring.

The xschem ring3 (netlisted from design.CORE3) runs with an ideal tail gate vbp, the divider-input
inverter on every phase (own supply), optionally an ideal wire capacitor from every phase node to
ground, from a kick (.ic v(p1)=0 v(n1)=0.7 VDD).  Measured over the second half of a 6 ns run: the
frequency of p1-n1 and the ring's current from vdd (the four tails).  The model's frequency at the
SAME current (Ring3.freq_i) must be within 25 %; printed (-s) with the model's own operating point at
that vbp (rail, current).

Cases: tt (27 C, 1.20 V) at vbp 0.55 V without wire (the brief's check), and ss (125 C, 1.08 V) with
the tail full on (vbp = design.VBP_MIN) and 15 fF of wire per node: the point that sets the wiring
budget (constraint (a), ss top >= 2.604 GHz).  The model's kit extraction (6 small ngspice runs,
cached in build/sim/model3_cache) and two transients, on 2 processes: about 10 s cold.
"""
import pytest

from ringvco import corners as C
from ringvco import model3 as M3
from ringvco.design import VBP_MIN
from ringvco.measure import frequency, mean_current
from ringvco.ngspice import read_wrdata, run_many

T_STOP, DT = 6e-9, 2e-12
CASES = [("tt", 0.55, 0.0), ("ss", VBP_MIN, 15e-15)]
TOL = 0.25


def _name(cn, vbp, cw):
    return f"model3_test_{cn}_vbp{vbp:g}_w{cw*1e15:g}"


@pytest.fixture(scope="module")
def sims():
    allc = C.load()
    par = M3.extract(sorted({c for c, _, _ in CASES}))
    dut = M3.ring3_netlist()
    jobs = [(M3.ring3_deck(allc[cn], dut, vbp, T_STOP, DT, cw), _name(cn, vbp, cw), ("ring.txt",))
            for cn, vbp, cw in CASES]
    dirs = run_many(jobs, label="model3 test")
    out = {}
    for cn, vbp, cw in CASES:
        w = read_wrdata(dirs[_name(cn, vbp, cw)] / "ring.txt")
        t = w["time"]
        a, b = T_STOP / 2, T_STOP
        out[(cn, vbp, cw)] = dict(f=frequency(t, w["d1"], a, b), i=mean_current(t, w["idd"], a, b),
                                  vr=float(w["v(vr1)"][t >= a].mean()),
                                  ring=M3.Ring3(allc[cn], par[cn], cw))
    return out


@pytest.mark.parametrize("case", CASES, ids=[f"{c}-vbp{v:g}-wire{w*1e15:g}fF" for c, v, w in CASES])
def test_frequency_at_the_simulated_current(sims, case):
    s = sims[case]
    r = s["ring"]
    f_mod = r.freq_i(s["i"])
    op = r.op_vbp(case[1])
    c = r.c
    print(f"\n{c.name} ({c.temp_c:g} C, {c.vdd:.2f} V), vbp {case[1]:g} V, wire {case[2]*1e15:g} fF/node: "
          f"sim f {s['f']/1e9:.3f} GHz at I {s['i']*1e3:.3f} mA (rail vr1 mean {s['vr']:.3f} V); "
          f"model at that current {f_mod/1e9:.3f} GHz ({(f_mod/s['f']-1)*100:+.1f} %); "
          f"model at that vbp: {op['f']/1e9:.3f} GHz, {op['i']*1e3:.3f} mA, V_R {op['vr']:.3f} V")
    assert abs(f_mod / s["f"] - 1) < TOL


def test_ss_top_against_budget(sims):
    """The ss top with the tail full on: the model's own operating point (no current taken from the
    simulation) within 25 % of the simulated frequency."""
    s = sims[CASES[1]]
    op = s["ring"].op_vbp(VBP_MIN)
    print(f"\nss top at {CASES[1][2]*1e15:g} fF: sim {s['f']/1e9:.3f} GHz, model {op['f']/1e9:.3f} GHz "
          f"({(op['f']/s['f']-1)*100:+.1f} %)")
    assert abs(op["f"] / s["f"] - 1) < TOL
