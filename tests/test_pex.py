"""Parasitic extraction of vco_core (ringvco.pex): the extracted netlist keeps the schematic's
ports, carries one copy of each capacitance, and loads the 8 phase nodes equally; a broken
extraction (a port lost) stops with the reason.  About 10 s after the layout exists (it is
built here if test_layout has not built it)."""
import re

import pytest

from ringvco import pex
from ringvco.measure import PHASES


@pytest.fixture(scope="module")
def extracted():
    out = pex.extract("vco_core")
    return out, out.read_text()


def test_ports_match_schematic(extracted):
    _, text = extracted
    sch = pex.schematic_netlist("vco_core").read_text()
    assert sorted(pex._ports(text, "vco_core")) == sorted(pex._ports(sch, "vco_core"))


def test_one_copy_of_each_capacitance(extracted):
    out, text = extracted
    caps = [l.split() for l in text.splitlines() if l[:1] and l[0] in "Cc"]
    assert caps, "no capacitance extracted"
    assert pex.duplicate_caps(text) == []
    assert all(pex._value(c[3]) > 0 for c in caps)
    # planted: Magic's raw output (before post-processing) still holds the second copies
    assert len(pex.duplicate_caps((out.parent / "vco_core_rc_raw.spice").read_text())) > 100
    # and resistors remain (an RC netlist, not C only)
    assert sum(1 for l in text.splitlines() if l[:1] and l[0] in "Rr") > 100


SPREAD_MAX = 0.05      # phase-node capacitance within +-5 % of the mean (matched routing)


def test_phase_nodes_equally_loaded(extracted):
    _, text = extracted
    caps = pex.node_caps(text, PHASES)
    assert all(caps[p] > 1e-15 for p in PHASES), caps
    assert pex.phase_load_spread(text) <= SPREAD_MAX, {k: round(c * 1e15, 2) for k, c in caps.items()}
    # planted: 5 fF more on p3 (an unmatched route) fails the check
    planted = text.replace("\n.ends", "\nCPLANT p3 vss 5f\n.ends", 1)
    assert pex.phase_load_spread(planted) > SPREAD_MAX


def test_lost_port_fails_loudly(extracted):
    out, _ = extracted
    raw = (out.parent / "vco_core_rc_raw.spice").read_text()
    broken = re.sub(r"^(\.subckt\s+vco_core_flat\s+.*)\bvtune\b", r"\1vtune_lost", raw, count=1, flags=re.M)
    assert broken != raw
    sch = pex.schematic_netlist("vco_core").read_text()
    with pytest.raises(pex.PexError, match="vtune"):
        pex.postprocess(broken, "vco_core", pex._ports(sch, "vco_core"))


def test_extraction_is_deterministic(extracted):
    """Two extractions of the same layout give the same netlist, byte for byte (Magic runs with
    address-space randomisation off, ringvco.layout.magic_cmd; with it on, the device order
    changed every run and with it ngspice's pivoting and convergence)."""
    out, text = extracted
    assert pex.extract("vco_core").read_text() == text


def test_no_node_without_a_dc_path(extracted):
    """Every node of the extracted core reaches a port through resistors, MOS channels or
    junctions (the dummies' floating nets are tied by 1 TOhm); a planted node reached only
    through a capacitor and a gate is found."""
    _, text = extracted
    ports = pex._ports(text, "vco_core")
    assert pex.dc_floating_nodes(text, ports) == []
    assert sum(l.startswith("RFLOAT") for l in text.splitlines()) > 0
    planted = text.replace("\n.ends", "\nCFL p1 nfloat 1f\nXFL vss nfloat vss vss sg13_lv_nmos w=1u l=0.13u\n.ends", 1)
    assert pex.dc_floating_nodes(planted, ports) == ["nfloat"]


def test_ngspice_singular_matrix_only_when_unresolved():
    from ringvco.ngspice import fatal_errors
    ok = "Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\n"
    assert fatal_errors(ok) == []
    assert fatal_errors("Warning: singular matrix:  check node x\n") != []
    assert fatal_errors(ok + "Warning: singular matrix:  check node y\n") != []
    assert fatal_errors(ok + "Error: timestep too small\n") != []


def test_div4_extraction():
    """div4 (with its two tspc_div2, flattened): the schematic's ports and device count
    (12 own + 2 x 9 flip-flop MOS + the coupling cap), one copy of each capacitance.  Uses
    the layout test_layout_periphery built (built here if missing); about 1 s."""
    out = pex.extract("div4")
    text = out.read_text()
    sch = pex.schematic_netlist("div4").read_text()
    assert pex._ports(text, "div4") == pex._ports(sch, "div4")
    devs = [l.split() for l in text.splitlines() if l[:1] in ("X", "x")]
    assert sum("cap_cmim" in d for d in devs) == 1
    assert sum(d[5] in ("sg13_lv_nmos", "sg13_lv_pmos") for d in devs if len(d) > 5) == 30
    assert pex.duplicate_caps(text) == []


def test_amux_extraction():
    """amux (flattened): the schematic's ports in the schematic's order (the mux bench
    instances it positionally), its 33 MOS, one copy of each capacitance.  Uses the layout
    test_layout_amux built (built here if missing); about 1 s."""
    out = pex.extract("amux")
    text = out.read_text()
    sch = pex.schematic_netlist("amux").read_text()
    assert pex._ports(text, "amux") == pex._ports(sch, "amux")
    devs = [l.split() for l in text.splitlines() if l[:1] in ("X", "x")]
    assert sum(d[5] in ("sg13_lv_nmos", "sg13_lv_pmos") for d in devs if len(d) > 5) == 33
    assert pex.duplicate_caps(text) == []


def test_ring_floorplans_caps():
    """Ring cell alone, capacitance-only extraction of both floorplans: the bus over the
    stages loads each phase node less than the bus below them (measured 23.8 against 29.1 fF
    effective, docs/pex.md "Bus over the stages") and keeps the 8 totals within 2 %.
    About 15 s (two ring builds and extractions)."""
    row, over = pex.ring_caps("row"), pex.ring_caps("over")
    mean = lambda o, k: sum(v[k] for v in o["fF"].values()) / 8
    assert mean(over, "effective") < mean(row, "effective") - 4.0
    assert over["spread_total_rel"] <= 0.02, over


def test_core_area_two_ways():
    """CORE_AREA from the GDS by KLayout (the area gate, source layout) and from the cell Magic
    extracts (the pex gate): the same box within 1 % (measured 7109.4 vs 7099.3 um2: the GDS box,
    88.58 x 80.26 um, is 0.03 um wider on every side than Magic's cell box, 88.52 x 80.20 um).
    Catches a factor of 2 or swapped axes in either reading.  Needs the gates' results (make test
    runs them first)."""
    import csv
    import json
    from ringvco.paths import BUILD, RESULTS
    lay = {r["id"]: float(r["value"]) for r in csv.DictReader(open(RESULTS / "layout.csv"))}["CORE_AREA"]
    mag = json.loads((BUILD / "pex" / "vco_core_bbox.json").read_text())
    x0, y0, x1, y1 = mag["bbox_um"]
    assert mag["area_um2"] == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-3)
    assert abs(mag["area_um2"] / lay - 1) < 0.01, (mag, lay)


# ---- extracted devices: pre_layout=0 plus the gate-to-contact fringe (docs/pex.md, "Extracted
# devices and the kit's pre_layout switch")
def test_every_extracted_mos_at_pre_layout_0_with_its_two_fringe_capacitors(extracted):
    """Every kit MOS line of the extracted core carries pre_layout=0 once, and two CGC capacitors
    (gate-source, gate-drain) of gate_contact_ff(w, l) hang on its own terminals; the raw Magic
    netlist has none of either."""
    out, text = extracted
    mos = [l.split() for l in text.splitlines()
           if l[:1] in ("X", "x") and len(l.split()) > 5 and l.split()[5] in pex.MOS_MODELS]
    assert mos and all(t.count("pre_layout=0") == 1 for t in mos)
    gc = {t[0]: t for t in (l.split() for l in text.splitlines()) if t and t[0].startswith(pex.GC_PREFIX)}
    assert len(gc) == 2 * len(mos)
    for i, t in enumerate(mos):
        c = pex.gate_contact_ff(pex._size_um(t, "w"), pex._size_um(t, "l"))
        s_, d_ = gc[f"{pex.GC_PREFIX}{2 * i}"], gc[f"{pex.GC_PREFIX}{2 * i + 1}"]
        assert (s_[1], s_[2]) == (t[2], t[3]) and (d_[1], d_[2]) == (t[2], t[1])
        assert pex._value(s_[3]) == pytest.approx(c * 1e-15, rel=1e-3)
        assert pex._value(d_[3]) == pytest.approx(c * 1e-15, rel=1e-3)
    raw = (out.parent / "vco_core_rc_raw.spice").read_text()
    assert "pre_layout" not in raw and not re.search(rf"^{pex.GC_PREFIX}\d", raw, re.M)


@pytest.mark.parametrize("w,l,aF", [(1.25, 0.13, 54.4), (1.9, 0.13, 91.6), (0.87, 0.15, 36.9), (8.0, 0.5, 561.6)])
def test_gate_contact_hand_count(w, l, aF):
    """The hand count per side, recomputed here term by term from the stack (k_eff of the liner
    and oxide in series; per contact: gate sidewall to contact sidewall + the gate top's fringe;
    the gate top to the metal1 over the column; less Magic's 6 aF/um), and the figure the
    study printed (docs/pex.md table: main n 62 aF hand less 6.85 Magic, main p 103 less 10.9)."""
    import math
    st, e0 = pex.GC_STACK, pex.EPS0_FF_UM
    s = st["s_gate_cont"]
    k = s / (st["t_liner"] / st["k_liner"] + (s - st["t_liner"]) / st["k_ox"])
    n_c = math.floor((w - 0.14 - 0.16) / 0.34 + 1e-9) + 1
    per_c = k * e0 * 0.16 / s * (0.16 + s) + 2 * 4.1 * e0 / math.pi * math.log(1 + l / 2 / s) * (0.16 + s)
    m1 = 2 * 4.1 * e0 / math.pi * math.log(1 + l / 2 / (1.04 - 0.16)) * (w - 0.14)
    mine = n_c * per_c + m1 - 0.006 * w
    assert pex.gate_contact_ff(w, l) == pytest.approx(mine, rel=1e-6)
    assert pex.gate_contact_ff(w, l) * 1e3 == pytest.approx(aF, abs=0.6)
    # a factor of 2 (both sides counted into one capacitor, or the Magic share added) fails
    assert not 0.9 * aF <= 2 * pex.gate_contact_ff(w, l) * 1e3 <= 1.1 * aF


def test_device_lines_the_post_processing_cannot_read_stop_it(extracted):
    """A copy of Magic's raw netlist with one MOS line already at pre_layout=1, or without its
    w=, stops the post-processing naming the line; the unedited copy (control) goes through."""
    out, _ = extracted
    raw = (out.parent / "vco_core_rc_raw.spice").read_text()
    sch = pex._ports(pex.schematic_netlist("vco_core").read_text(), "vco_core")
    pex.postprocess("* TEST CONTROL: unedited copy\n" + raw, "vco_core", sch)
    line = next(l for l in raw.splitlines() if " sg13_lv_nmos " in l)
    bad = raw.replace(line, line + " pre_layout=1", 1)
    with pytest.raises(pex.PexError, match="pre_layout"):
        pex.postprocess("* DELIBERATE TEST BUG: a device already at pre_layout=1\n" + bad, "vco_core", sch)
    bad = raw.replace(line, re.sub(r"\bw=\S+", "", line), 1)
    with pytest.raises(pex.PexError, match="w="):
        pex.postprocess("* DELIBERATE TEST BUG: a device without its width\n" + bad, "vco_core", sch)
    # a second copy on a sub-node is still caught: only the CGC names are exempt
    assert pex.duplicate_caps("C9 p1.t3 vss 1f\nCGC0 p1.t3 n1.t2 1f\n") == ["C9 p1.t3 vss 1f"]


def test_capacitors_in_one_order_whatever_magic_wrote(extracted):
    """A copy of Magic's raw netlist with its capacitor lines reversed in order and each one's two
    nodes swapped (what a build in another folder gave) post-processes to the same netlist, byte
    for byte; the control (the raw netlist itself) too, and a value moved in its 4th digit does not."""
    out, _ = extracted
    raw = (out.parent / "vco_core_rc_raw.spice").read_text()
    sch = pex._ports(pex.schematic_netlist("vco_core").read_text(), "vco_core")
    ref, _ = pex.postprocess(raw, "vco_core", sch)
    lines = raw.splitlines()
    idx = [i for i, l in enumerate(lines) if l[:1] in ("C", "c") and len(l.split()) >= 4]
    caps = [lines[i].split() for i in idx]
    moved = list(lines)
    for i, t in zip(idx, reversed(caps)):
        moved[i] = " ".join([t[0], t[2], t[1]] + t[3:])
    again, _ = pex.postprocess("\n".join(moved) + "\n", "vco_core", sch)
    assert again == ref
    j = next(i for i, t in zip(idx, caps) if pex._value(t[3]) > 1e-15
             and not pex.SUBNODE.search(t[1]) and not pex.SUBNODE.search(t[2]))
    t = lines[j].split()
    bumped = list(lines)
    bumped[j] = " ".join(t[:3] + [f"{pex._value(t[3]) * 1.001 * 1e15:.6g}f"] + t[4:])
    other, _ = pex.postprocess("\n".join(bumped) + "\n", "vco_core", sch)
    assert other != ref
