"""Divide-by-4 front-end study (ringvco.divstudy; docs/div4.md, "Fourth step"): the candidate
netlists keep each ring phase's load equal to PHASE_LOAD, and the bench-only wiring is where
the study says it is.  Netlist text only, no simulation (well under a second)."""
import re

from ringvco import divstudy
from ringvco.design import PHASE_LOAD


def _gates_on(net, text):
    """(type, W um, L um) of every MOS whose gate is `net`, inside div4x."""
    body = text.split(".subckt div4x", 1)[1]
    out = []
    for l in body.splitlines():
        t = l.split()
        if t and t[0].startswith("X") and len(t) > 5 and t[2] == net:
            w = float(re.search(r"w=([0-9.]+)u", l).group(1))
            ln = float(re.search(r"l=([0-9.]+)u", l).group(1))
            out.append((t[5].split("_")[-1][0], w, ln))
    return sorted(out)


def test_each_phase_sees_exactly_the_phase_load():
    want = sorted([("n", PHASE_LOAD["wn"], PHASE_LOAD["l"]), ("p", PHASE_LOAD["wp"], PHASE_LOAD["l"])])
    for p in (divstudy.HELPER, dict(divstudy.HELPER, helper=0)):
        text = divstudy.netlist(p)
        assert _gates_on("inp", text) == want
        assert _gates_on("inn", text) == want


def test_bench_wiring_scales_and_is_absent_at_zero():
    W, FW = divstudy.WIRE, divstudy.FF_WIRE     # the study's one copy of the wiring figures
    full = divstudy.netlist(divstudy.HELPER)
    assert re.search(rf"^CWclk clk vss {W['clk']:g}f$", full, re.M)
    assert re.search(rf"^CWx x vss {FW['x']:g}f$", full, re.M)          # flip-flop internal node
    quarter = divstudy.netlist(dict(divstudy.HELPER, ws=0.25))
    assert re.search(rf"^CWclk clk vss {W['clk'] * 0.25:g}f$", quarter, re.M)
    assert not re.search(r"^CW", divstudy.netlist(dict(divstudy.HELPER, ws=0.0)), re.M)
