"""Monte Carlo by device group (ringvco.mcgroups): the netlist rewrite leaves mismatch on
exactly the group's instances.  Netlist text only, no simulation (about a second)."""
import re

import pytest

from ringvco import mcgroups
from ringvco.cells import build_netlist


@pytest.fixture(scope="module")
def net():
    return build_netlist().read_text()


def _on(text):
    """Instances (subckt, name) whose mismatch stays on."""
    out, sub = set(), None
    for ln in text.splitlines():
        if ln.lower().startswith(".subckt"):
            sub = ln.split()[1]
        m = mcgroups.DEVICE.match(ln)
        if m and "mm_ok=0" not in ln:
            out.add((sub, m.group(1).upper()))
    return out


def test_each_group_keeps_only_its_devices(net):
    assert _on(mcgroups.restrict(net, "ff_p")) == {("stage", "XMP3"), ("stage", "XMP4")}
    assert _on(mcgroups.restrict(net, "latch")) == {("stage", n) for n in mcgroups.GROUPS["latch"]}
    bias = _on(mcgroups.restrict(net, "bias"))
    assert bias and not any(s == "stage" and n in mcgroups.STAGE_DEVICES for s, n in bias)
    assert _on(mcgroups.restrict(net, "all")) == _on(net)


def test_bad_group_and_unhandled_device_fail(net):
    with pytest.raises(ValueError, match="matches no instance"):
        mcgroups.restrict(net, "ff_q")
    planted = net.replace(".ends", "XC1 a b cap_cmim w=5e-6 l=5e-6 m=1\n.ends", 1)
    assert re.search(r"cap_cmim", planted)
    with pytest.raises(ValueError, match="not handled"):
        mcgroups.restrict(planted, "main_n")
