"""The core's xschem schematics and symbols, written from ringvco.design.CORE.

    python -m ringvco.cells        # rewrite xschem/*.sch, *.sym and netlist vco_core

Hierarchy: vco_core -> {vref, trimdac, vtoi, repbias, ring -> 4 x stage}.  Only kit devices
(sg13_lv_nmos, sg13_lv_pmos, rhigh); no ideal element.
"""
from __future__ import annotations

import sys
from pathlib import Path

from .design import BIAS3 as B3, CORE as D, CORE3 as D3, START3 as D_START, ff_widths, latch_widths
from .paths import BUILD
from .xschem import Schematic, netlist

NSYM, PSYM, RSYM = "sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/sg13_lv_pmos.sym", "sg13g2_pr/rhigh.sym"
PPDSYM, MIMSYM = "sg13g2_pr/rppd.sym", "sg13g2_pr/cap_cmim.sym"


def _f(x):
    return f"{x:.4g}u"


def nmos(s, name, d, g, src, b, w, l, ng=1, m=1):
    s.add(NSYM, f"name={name} l={_f(l)} w={_f(w)} ng={ng} m={m} model=sg13_lv_nmos spiceprefix=X",
          dict(D=d, G=g, S=src, B=b))


def pmos(s, name, d, g, src, b, w, l, ng=1, m=1):
    s.add(PSYM, f"name={name} l={_f(l)} w={_f(w)} ng={ng} m={m} model=sg13_lv_pmos spiceprefix=X",
          dict(D=d, G=g, S=src, B=b))


def rhigh(s, name, p, m_, w, l, body="vss"):
    s.add(RSYM, f"name={name} w={w:g}e-6 l={l:g}e-6 model=rhigh body={body} spiceprefix=X b=0 m=1",
          dict(P=p, M=m_))


def rppd(s, name, p, m_, w, l, body="vss"):
    s.add(PPDSYM, f"name={name} w={w:g}e-6 l={l:g}e-6 model=rppd body={body} spiceprefix=X b=0 m=1",
          dict(P=p, M=m_))


def cmim(s, name, top, bot, w, l):
    s.add(MIMSYM, f"name={name} w={w:g}e-6 l={l:g}e-6 model=cap_cmim spiceprefix=X m=1",
          dict(c0=top, c1=bot))


def inv(s, name, out, inp, wn, wp, L, top="vr"):
    nmos(s, f"MN{name}", out, inp, "vss", "vss", wn, L)
    pmos(s, f"MP{name}", out, inp, top, top, wp, L)


def stage():
    s = Schematic("stage", ports=[("inp", "in"), ("inn", "in"), ("skp", "in"), ("skn", "in"),
                                  ("vbp", "in"), ("outp", "out"), ("outn", "out"),
                                  ("vr", "inout"), ("vdd", "inout"), ("vss", "inout")])
    s.comment("Delay stage: main inverters (inp->outn, inn->outp), negative-skew feed-forward "
              "inverters from two stages back (skp->outn, skn->outp), cross-coupled latch; "
              "PMOS current source MSRC (gate vbp) feeds the ring rail vr")
    L, wn, wp, k, q = D["L"], D["wn"], D["wp"], D["ff"], D["latch"]
    pmos(s, "MSRC", "vr", "vbp", "vdd", "vdd", D["wsrc"], D["lsrc"], D["ngsrc"])
    inv(s, "1", "outn", "inp", wn, wp, L)
    inv(s, "2", "outp", "inn", wn, wp, L)
    lf, (wfn, wfp) = D["lff"], ff_widths()  # feed-forward at its own L (design.ff_widths)
    inv(s, "3", "outn", "skp", wfn, wfp, lf)
    inv(s, "4", "outp", "skn", wfn, wfp, lf)
    ll, (wln, wlp) = D["llatch"], latch_widths()   # latch at its own L (design.latch_widths)
    inv(s, "5", "outn", "outp", wln, wlp, ll)
    inv(s, "6", "outp", "outn", wln, wlp, ll)
    return s


def ring_conn() -> list[dict]:
    """Stage port -> ring net of each of the 4 stages: inputs from the stage before (main) and
    two before (feed-forward), wrap-around crossed (p and n swap from stage 4 to stage 1)."""
    P, N = ["p1", "p2", "p3", "p4"], ["n1", "n2", "n3", "n4"]

    def src(j):
        return (P[j], N[j]) if j >= 0 else (N[j + 4], P[j + 4])
    out = []
    for i in range(4):
        a, b = src(i - 1), src(i - 2)
        out.append(dict(inp=a[0], inn=a[1], skp=b[0], skn=b[1], outp=P[i], outn=N[i]))
    return out


def ring():
    P, N = ["p1", "p2", "p3", "p4"], ["n1", "n2", "n3", "n4"]
    s = Schematic("ring", ports=[("vbp", "in")] + [(x, "out") for x in P + N]
                  + [("vr", "inout"), ("vdd", "inout"), ("vss", "inout")])
    s.comment("4 differential stages, wrap-around crossed; rail decoupling MOS capacitor MCR. "
              "Exactly p/n symmetric: no even-mode breaker (a one-sided breaker skewed the "
              "phases by up to 1.1 deg); mismatch and noise leave the even mode")

    for i, conn in enumerate(ring_conn()):
        s.add("stage.sym", f"name=x{i+1}", dict(conn, vbp="vbp", vr="vr", vdd="vdd", vss="vss"))
    nmos(s, "MCR", "vss", "vr", "vss", "vss", D["wcr"], D["lcr"], D["ngcr"])
    return s


def stage3():
    """Revision-3 stage (design.CORE3): as stage() but with its own tail MT feeding its own
    rail vr, every PMOS bulk at vdd; main and feed-forward devices with nf fingers."""
    s = Schematic("stage3", ports=[("inp", "in"), ("inn", "in"), ("skp", "in"), ("skn", "in"),
                                   ("vbp", "in"), ("outp", "out"), ("outn", "out"),
                                   ("vr", "inout"), ("vdd", "inout"), ("vss", "inout")])
    s.comment("Revision-3 delay stage: main inverters (inp->outn, inn->outp), negative-skew "
              "feed-forward inverters from two stages back (skp->outn, skn->outp), cross-coupled "
              "latch; its own PMOS tail MT (gate vbp) feeds this stage's rail vr; PMOS bulks at vdd")
    nf = D3["nf"]

    def inv3(name, out, inp, wnf, wpf, L, ng):
        nmos(s, f"MN{name}", out, inp, "vss", "vss", wnf * ng, L, ng)
        pmos(s, f"MP{name}", out, inp, "vr", "vdd", wpf * ng, L, ng)
    pmos(s, "MT", "vr", "vbp", "vdd", "vdd", D3["wt_f"] * D3["ngt"], D3["lt"], D3["ngt"])
    inv3("1", "outn", "inp", D3["wn_f"], D3["wp_f"], D3["L"], nf)
    inv3("2", "outp", "inn", D3["wn_f"], D3["wp_f"], D3["L"], nf)
    inv3("3", "outn", "skp", D3["wfn_f"], D3["wfp_f"], D3["lff"], nf)
    inv3("4", "outp", "skn", D3["wfn_f"], D3["wfp_f"], D3["lff"], nf)
    inv3("5", "outn", "outp", D3["wln"], D3["wlp"], D3["ll"], 1)
    inv3("6", "outp", "outn", D3["wln"], D3["wlp"], D3["ll"], 1)
    return s


RING3_PORTS = (["vbp"] + ["p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4"]
               + ["vr1", "vr2", "vr3", "vr4", "vdd", "vss"])


def ring3():
    P, N = ["p1", "p2", "p3", "p4"], ["n1", "n2", "n3", "n4"]
    s = Schematic("ring3", ports=[("vbp", "in")] + [(x, "out") for x in P + N]
                  + [(f"vr{i}", "inout") for i in range(1, 5)]
                  + [("vdd", "inout"), ("vss", "inout")])
    s.comment("Revision-3 ring: 4 stage3, wrap-around crossed; a tail per stage, each stage's "
              "rail vr<i> its own (a port, for the bias and test access); no even-mode breaker")

    for i, conn in enumerate(ring_conn()):
        s.add("stage3.sym", f"name=x{i+1}", dict(conn, vbp="vbp", vr=f"vr{i+1}", vdd="vdd", vss="vss"))
    return s


def vref():
    s = Schematic("vref", ports=[("vbn", "out"), ("vbpr", "out"), ("y", "out"),
                                 ("vdd", "inout"), ("vss", "inout")])
    s.comment("Self-biased reference I = Vgs(MR1)/R_ref (rhigh), start-up MS1-MS3, "
              "supply-pushing compensation (VDD-Vgs)/R_c subtracted 1:ncm from the DAC diode")
    nmos(s, "MR1", "y", "x", "vss", "vss", D["wr1"], D["lr1"])
    nmos(s, "MR2", "vbpr", "y", "x", "vss", D["wr2"], D["lr2"])
    rhigh(s, "RREF", "x", "vss", D["rw"], D["rref_l"])
    pmos(s, "MP1", "vbpr", "vbpr", "vdd", "vdd", D["wpr"], D["lpr"])
    pmos(s, "MP2", "y", "vbpr", "vdd", "vdd", D["wpr"], D["lpr"])
    pmos(s, "MP3", "vbn", "vbpr", "vdd", "vdd", D["wpr"], D["lpr"])
    nmos(s, "MND", "vbn", "vbn", "vss", "vss", D["wnd"], D["lu"])
    rhigh(s, "RC", "vdd", "nc", D["rw"], D["rc_l"])
    nmos(s, "MNC1", "nc", "nc", "vss", "vss", D["wnc"], D["lu"], 1, D["ncm"])
    nmos(s, "MNC2", "vbn", "nc", "vss", "vss", D["wnc"], D["lu"])
    pmos(s, "MS3", "s", "vss", "vdd", "vdd", 0.3, 3.0)
    nmos(s, "MS2", "s", "y", "vss", "vss", 0.5, 0.5)
    nmos(s, "MS1", "vbpr", "s", "vss", "vss", 1.0, 0.5)
    return s


def trimdac():
    s = Schematic("trimdac", ports=[("vbn", "in"), ("vcas", "in"), ("b0", "in"), ("b1", "in"),
                                    ("b2", "in"), ("b3", "in"), ("iout", "out"),
                                    ("vdd", "inout"), ("vss", "inout")])
    s.comment("4-bit binary current DAC: base leg (nbase units, always on) + legs 1,2,4,8 units "
              "with series NMOS switches driven by the bits, common cascode MCAS")
    nmos(s, "MCAS", "iout", "vcas", "ic", "vss", D["wcas"], D["lcas"])
    nmos(s, "MB", "ic", "vbn", "vss", "vss", D["wu"], D["lu"], 1, D["nbase"])
    for b in range(4):
        m = 2 ** b
        nmos(s, f"ML{b}", f"d{b}", "vbn", "vss", "vss", D["wu"], D["lu"], 1, m)
        nmos(s, f"MSW{b}", "ic", f"b{b}", f"d{b}", "vss", D["wsw"], 0.13, 1, m)
    return s


def vtoi():
    s = Schematic("vtoi", ports=[("vtune", "in"), ("vbpr", "in"), ("iout", "out"),
                                 ("vdd", "inout"), ("vss", "inout")])
    s.comment("Vtune-to-current: divider Vtune/2, PMOS-input OTA forces it across R_t through "
              "MT: I = Vtune/(2 R_t); MOS compensation capacitor MCC")
    rhigh(s, "RD1", "vtune", "vh", D["rw"], D["rdiv_l"])
    rhigh(s, "RD2", "vh", "vss", D["rw"], D["rdiv_l"])
    pmos(s, "MTL", "tail", "vbpr", "vdd", "vdd", D["wtail"], D["lpr"])
    pmos(s, "MPA", "da", "vh", "tail", "vdd", D["wota_p"], D["lota"])
    pmos(s, "MPB", "og", "st", "tail", "vdd", D["wota_p"], D["lota"])
    nmos(s, "MNA", "da", "da", "vss", "vss", D["wota_n"], D["lota"])
    nmos(s, "MNB", "og", "da", "vss", "vss", D["wota_n"], D["lota"])
    nmos(s, "MCC", "vss", "og", "vss", "vss", D["wcc"], D["lcc"])
    nmos(s, "MT", "iout", "og", "st", "vss", D["wmt"], D["lmt"])
    rhigh(s, "RT", "st", "vss", D["rw"], D["rt_l"])
    return s


def repbias():
    s = Schematic("repbias", ports=[("vbn", "in"), ("vr", "in"), ("vbp", "inout"), ("x", "out"),
                                    ("vdd", "inout"), ("vss", "inout")])
    s.comment("Replica bias (regulated-cascode diode): MREF (gate vbp) and cascode MC carry the "
              "reference current sunk at vbp by the trim DAC and the V-to-I; the OTA drives MC's "
              "gate so that MREF's drain x equals the ring rail vr. MREF and the ring sources then "
              "share Vgs and Vds: the ring current is 16 x the reference at any VDD")
    pmos(s, "MREF", "x", "vbp", "vdd", "vdd", D["wref"], D["lsrc"], D["ngref"])
    pmos(s, "MC", "vbp", "gc", "x", "vdd", D["wcas_r"], 0.13, D["ngref"])
    # 5T OTA: diode side input vr, output side input x -> gc falls when x > vr (x follows gc)
    nmos(s, "MIA", "da", "vr", "tl", "vss", D["wrin"], D["lrin"])
    nmos(s, "MIB", "gc", "x", "tl", "vss", D["wrin"], D["lrin"])
    pmos(s, "MLA", "da", "da", "vdd", "vdd", D["wrld"], D["lrld"])
    pmos(s, "MLB", "gc", "da", "vdd", "vdd", D["wrld"], D["lrld"])
    nmos(s, "MTL", "tl", "vbn", "vss", "vss", D["wrtl"], D["lrtl"])
    return s


def vco_core():
    P, N = ["p1", "p2", "p3", "p4"], ["n1", "n2", "n3", "n4"]
    s = Schematic("vco_core", ports=[("vtune", "in"), ("b0", "in"), ("b1", "in"), ("b2", "in"),
                                     ("b3", "in")] + [(x, "out") for x in P + N]
                  + [("vbp", "out"), ("x", "out"), ("vr", "out"),
                     ("vdd", "inout"), ("vss", "inout")])
    s.comment("Ring VCO core: reference, trim DAC and V-to-I sinking at vbp, replica bias, "
              "ring. Test ports: vbp (ring source gate), x (reference drain), vr (ring rail)")
    s.add("vref.sym", "name=xref", dict(vbn="vbn", vbpr="vbpr", y="vcas", vdd="vdd", vss="vss"))
    s.add("trimdac.sym", "name=xdac", dict(vbn="vbn", vcas="vcas", b0="b0", b1="b1", b2="b2",
                                           b3="b3", iout="vbp", vdd="vdd", vss="vss"))
    s.add("vtoi.sym", "name=xv2i", dict(vtune="vtune", vbpr="vbpr", iout="vbp", vdd="vdd", vss="vss"))
    s.add("repbias.sym", "name=xrep", dict(vbn="vbn", x="x", vr="vr", vbp="vbp", vdd="vdd", vss="vss"))
    s.add("ring.sym", "name=xring", dict(vbp="vbp", vr="vr", vdd="vdd", vss="vss",
                                         **{x: x for x in P + N}))
    return s


# ---------------------------------------------------------------- core revision 3: the bias
def trim3():
    """4-bit binary current DAC of the revision-3 bias (design.BIAS3): base leg (nbase units,
    always on) + legs of 1, 2, 4, 8 units with series NMOS switches, common cascode MCAS."""
    s = Schematic("trim3", ports=[("vbn", "in"), ("vcas", "in"), ("b0", "in"), ("b1", "in"),
                                  ("b2", "in"), ("b3", "in"), ("iout", "out"),
                                  ("vdd", "inout"), ("vss", "inout")])
    s.comment("Revision-3 coarse trim: 4-bit binary current DAC sinking from the diode node; "
              "unit = vref's vbn mirror; base nbase units + 1, 2, 4, 8 switched units")
    nmos(s, "MCAS", "iout", "vcas", "ic", "vss", B3["wcas"], B3["lcas"])
    nb = B3["nbase"]
    nmos(s, "MB", "ic", "vbn", "vss", "vss", B3["wu"] * nb, B3["lu"], nb)     # one finger per unit
    for b in range(4):
        m = 2 ** b
        nmos(s, f"ML{b}", f"d{b}", "vbn", "vss", "vss", B3["wu"] * m, B3["lu"], m)
        nmos(s, f"MSW{b}", "ic", f"b{b}", f"d{b}", "vss", B3["wsw"] * m, B3["lsw"], m)
    return s


def filt3():
    """Filtered tail-gate bias: diode MD at vd, MOS pseudo-resistor (NMOS in triode, gate vdd)
    into vbp, PMOS capacitor MC and MIM capacitor CM from vbp to vdd; the start path (issue 36):
    switch SB across the resistor (NMOS, gate st) with its half-width dummy SBD on vbp (gate stb),
    the boost sink MBS from vd (gate bst) and the power-down pull-up MPD on vbp (gate en)."""
    s = Schematic("filt3", ports=[("vd", "inout"), ("st", "in"), ("stb", "in"), ("bst", "in"),
                                  ("en", "in"), ("vbp", "out"), ("vdd", "inout"), ("vss", "inout")])
    s.comment("Revision-3 filter: PMOS diode MD (ring-tail fingers) -> NMOS pseudo-resistor "
              "(triode, gate vdd) -> vbp; MC (PMOS) and CM (MIM) hold V_SG. Start path: SB shorts "
              "the resistor while st is high, SBD (half of SB, gate stb) takes back its charge, MBS "
              "sinks the boost from vd while bst is high, MPD holds vbp at vdd while en is low")
    pmos(s, "MD", "vd", "vd", "vdd", "vdd", B3["wmd_f"] * B3["nmd"], B3["lmd"], B3["nmd"])
    n = B3["npr"]
    for k in range(n):
        a = "vd" if k == 0 else f"r{k}"
        b = "vbp" if k == n - 1 else f"r{k + 1}"
        nmos(s, f"MR{k + 1}", a, "vdd", b, "vss", B3["wpr"], B3["lpr"])
    nmos(s, "SB", "vd", "st", "vbp", "vss", B3["wsb"], B3["lsb"], B3["ngsb"])
    nmos(s, "SBD", "vbp", "stb", "vbp", "vss", B3["wsbd"], B3["lsb"], B3["ngsbd"])
    nmos(s, "MBS", "vd", "bst", "vss", "vss", B3["wbs"], B3["lbs"])
    pmos(s, "MPD", "vbp", "en", "vdd", "vdd", B3["wpd"], B3["lpd"])
    pmos(s, "MC", "vdd", "vbp", "vdd", "vdd", B3["wmc"], B3["lmc"], B3["ngmc"])
    cmim(s, "CM", "vbp", "vdd", B3["wmim"], B3["lmim"])
    return s


STD = "sg13g2_stdcells/sg13g2_"


def std(s, name, cell, conn):
    """A kit standard cell by reference (its xschem symbol; supplies as properties)."""
    s.add(f"{STD}{cell}.sym", f"name={name} VDD=vdd VSS=vss prefix=sg13g2_", conn)


def start3():
    """Start sequencer of the revision-3 core (issue 36; design.START3): a ripple counter of kit
    dfrbp flip-flops on ck (the divide-by-4 output), reset while en is low.  bst (boost) is high
    from en until bit BOOST_BIT first rises (latched by FB); st (SB closed) is high until bit
    DONE_BIT rises, which also stops the counter's clock; stb = not st."""
    S = D_START
    nb, nd = S["boost_bit"], S["done_bit"]
    s = Schematic("start3", ports=[("en", "in"), ("ck", "in"), ("st", "out"), ("stb", "out"),
                                   ("bst", "out"), ("vdd", "inout"), ("vss", "inout")])
    s.comment(f"Revision-3 start sequencer (kit standard cells): ripple counter q0..q{nd} on ck "
              f"(gated off by q{nd}), reset by en low; boost until q{nb} first rises, SB closed "
              f"until q{nd} rises")
    std(s, "XG", "nor2_1", dict(Y="ckg", A="ck", B=f"q{nd}"))
    for k in range(nd + 1):
        std(s, f"XF{k}", "dfrbp_1", dict(Q=f"q{k}", Q_N=f"qn{k}", CLK="ckg" if k == 0 else f"qn{k - 1}",
                                         D=f"qn{k}", RESET_B="en"))
    std(s, "XFB", "dfrbp_1", dict(Q="qb", Q_N="qbn", CLK=f"q{nb}", D="vdd", RESET_B="en"))
    std(s, "XA", "and2_1", dict(X="bst", A="qbn", B="en"))
    std(s, "XI1", "inv_1", dict(Y="st", A=f"q{nd}"))
    std(s, "XI2", "inv_1", dict(Y="stb", A="st"))
    return s


def tune3():
    """Tuning path outside the filter: rail-to-rail-input symmetrical OTA (NMOS and PMOS pairs,
    each with diode loads mirrored to the output g) forces Vtune on nx; R_t from vdd to nx; MV
    (gate g) carries (VDD - Vtune)/R_t; MS1-4 copy it 1:1 as sinks from the ring rails."""
    s = Schematic("tune3", ports=[("vtune", "in"), ("vbn", "in"), ("vbpr", "in"),
                                  ("vr1", "inout"), ("vr2", "inout"), ("vr3", "inout"),
                                  ("vr4", "inout"), ("vdd", "inout"), ("vss", "inout")])
    s.comment("Revision-3 tuning path: OTA (+ = nx, - = vtune) drives g; nx = Vtune on R_t "
              "(rppd to vdd); MV and the rail sinks MS1-4 share g: sink = (VDD - Vtune)/R_t per rail")
    wi, wp_, li = B3["win"], B3["wip"], B3["lin"]
    wl, wn_, ll = B3["wld"], B3["wln"], B3["lld"]
    # Two halves of one shape: an input pair (+ input nx, - input vtune) with its tail, diode loads
    # of the other type, a copy of load A into g and a copy of load B back through a diode of the
    # pair's type into g.  NMOS half: loads ha, hb to vdd, mirror diode kk; PMOS half: la, lb, jj.
    halves = ((nmos, pmos, ("MNA", "MNB", "MNT", "MHA", "MHB", "MHAC", "MHBC", "MKK", "MKC"),
               ("ha", "hb", "tn", "kk"), wi, (B3["wtn"], B3["ltn"], B3["mtn"], "vbn"), wl, wn_,
               "vss", "vdd"),
              (pmos, nmos, ("MPA", "MPB", "MPT", "MLA", "MLB", "MLAC", "MLBC", "MJJ", "MJC"),
               ("la", "lb", "tp", "jj"), wp_, (B3["wtp"], B3["ltp"], B3["mtp"], "vbpr"), wn_, wl,
               "vdd", "vss"))
    for pair, load, names, nodes, w_pair, tail, w_load, w_back, r_p, r_l in halves:
        n_a, n_b, n_t, d_a, d_b, d_ac, d_bc, m_d, m_c = names
        a, b, t, m = nodes
        pair(s, n_a, a, "nx", t, r_p, w_pair, li)
        pair(s, n_b, b, "vtune", t, r_p, w_pair, li)
        pair(s, n_t, t, tail[3], r_p, r_p, tail[0], tail[1], 1, tail[2])
        load(s, d_a, a, a, r_l, r_l, w_load, ll)
        load(s, d_b, b, b, r_l, r_l, w_load, ll)
        load(s, d_ac, "g", a, r_l, r_l, w_load, ll)       # I(pair A) into g
        load(s, d_bc, m, b, r_l, r_l, w_load, ll)         # I(pair B) -> diode m
        pair(s, m_d, m, m, r_p, r_p, w_back, ll)
        pair(s, m_c, "g", m, r_p, r_p, w_back, ll)        # I(pair B) out of g
    # V-to-I and the rail sinks
    rppd(s, "RT", "vdd", "nx", B3["rt_w"], B3["rt_l"])
    nmos(s, "MV", "nx", "g", "vss", "vss", B3["wms"], B3["lms"])
    for k in range(1, 5):
        nmos(s, f"MS{k}", f"vr{k}", "g", "vss", "vss", B3["wms"], B3["lms"])
    return s


def bias3():
    """The revision-3 bias: reference (revision 2's vref), trim3, filt3, tune3.  Ports: the tail
    gate vbp and the four ring rails vr1..vr4 go to ring3."""
    s = Schematic("bias3", ports=[("vtune", "in"), ("b0", "in"), ("b1", "in"), ("b2", "in"),
                                  ("b3", "in"), ("st", "in"), ("stb", "in"), ("bst", "in"),
                                  ("en", "in"), ("vbp", "out"),
                                  ("vr1", "inout"), ("vr2", "inout"), ("vr3", "inout"),
                                  ("vr4", "inout"), ("vdd", "inout"), ("vss", "inout")])
    s.comment("Revision-3 bias of ring3: reference -> 4-bit trim DAC -> diode + filter -> vbp "
              "(the tail gates); the tune path sinks from the rails outside the filter")
    s.add("vref.sym", "name=xref", dict(vbn="vbn", vbpr="vbpr", y="vcas", vdd="vdd", vss="vss"))
    s.add("trim3.sym", "name=xdac", dict(vbn="vbn", vcas="vcas", b0="b0", b1="b1", b2="b2",
                                         b3="b3", iout="vd", vdd="vdd", vss="vss"))
    s.add("filt3.sym", "name=xfilt", dict(vd="vd", st="st", stb="stb", bst="bst", en="en",
                                          vbp="vbp", vdd="vdd", vss="vss"))
    s.add("tune3.sym", "name=xtune", dict(vtune="vtune", vbn="vbn", vbpr="vbpr", vr1="vr1",
                                          vr2="vr2", vr3="vr3", vr4="vr4", vdd="vdd", vss="vss"))
    return s


CELLS = [stage, ring, stage3, ring3, vref, trimdac, vtoi, repbias, vco_core,
         trim3, filt3, tune3, bias3, start3]


def write_all():
    for c in CELLS:
        c().write()


def build_netlist(lvs: bool = False) -> Path:
    """Write the schematics and netlist vco_core (whole hierarchy) into build/."""
    write_all()
    return netlist("vco_core", lvs=lvs)


if __name__ == "__main__":
    p = build_netlist()
    netlist("ring3")                 # the revision-3 ring alone (ringvco.ringbench)
    netlist("bias3")                 # the revision-3 bias (ringvco.core3bench, with ring3)
    netlist("start3")                # its start sequencer (ringvco.core3start; kit stdcells by reference)
    print(f"wrote xschem/*.sch, *.sym; netlist {p}", file=sys.stderr)
    if "--print" in sys.argv[1:]:
        print(p.read_text())
