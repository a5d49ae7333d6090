"""Design parameters of the core (the one place where a size is typed).

ringvco.cells writes the xschem schematics from these values; the hand-analysis model,
the benches and (later) the layout generators read them too.  Units: um unless noted.
"""
CORE = {
    # ---- delay stage (each single-ended half): main inverter, negative-skew feed-forward
    # inverter from two stages back (ratio ff), cross-coupled latch inverter (ratio latch)
    # L = 0.15 (was 0.13): Monte Carlo phase spacing is set by sigma(Vt)/Vov of the ring
    # inverters; the longer channel runs the ring at a higher rail (more Vov) at 2.44 GHz.
    # Longer still (0.18) failed the ss corner's headroom (pushing, band); docs/core_design.md
    "L": 0.15, "wn": 2.0, "wp": 3.0, "ff": 1.0, "latch": 0.25,
    "llatch": 0.13,     # latch L (minimum: least load on the phase nodes); its W scales with llatch/L
    # feed-forward L; its W scales with lff/L so that its strength (W/L = ff x main) stays.
    # The feed-forward pair carries ~80 % of the Monte Carlo phase variance (docs/core_design.md)
    "lff": 0.15,
    # ---- ring current source per stage (gate vbp) feeding the shared ring rail vr, and the
    # replica reference MREF (same finger, ratio 4*wsrc/wref = 16) whose drain the OTA holds
    # at vr through cascode MC, so reference and ring sources share Vgs AND Vds
    "wsrc": 144.0, "ngsrc": 12, "lsrc": 0.2,
    "wref": 36.0, "ngref": 3,
    # ---- replica OTA (NMOS input, PMOS mirror load, tail from vbn)
    "wrin": 0.5, "lrin": 1.0, "wrld": 2.0, "lrld": 0.5, "wrtl": 16.0, "lrtl": 1.0,
    "wcas_r": 26.0,                    # replica cascode MC (L = 0.13)
    # ---- ring-rail decoupling MOS capacitor
    "wcr": 10.0, "lcr": 5.0, "ngcr": 1,
    # ---- reference: I = Vgs(MR1)/R_ref (rhigh), cascode node y, start-up
    "wr1": 4.0, "lr1": 1.0, "wr2": 4.0, "lr2": 1.0, "wpr": 4.0, "lpr": 1.0,
    "rref_l": 16.0, "rw": 0.5,
    # ---- supply-pushing compensation: (VDD - Vgs)/R_c mirrored 1:ncm, subtracted from the DAC ref
    "rc_l": 35.0, "wnc": 0.7, "ncm": 4,
    # ---- trim DAC (unit, diode MND and MNC at L = lu = 0.7: the diode node vbn drives every
    # unit gate and was the slowest pole of start-up at L = 1, ~10 ns at ss; docs/core_design.md)
    # ---- trim DAC: base leg nbase units + binary legs 1,2,4,8 with series switches, cascode
    "wu": 2.17, "lu": 0.7, "nbase": 7, "wnd": 2.8, "wsw": 0.5, "wcas": 8.0, "lcas": 0.3,
    # ---- Vtune-to-current: divider Vtune/2, PMOS-input OTA forcing it on R_t via an NMOS
    "rdiv_l": 20.0, "rt_l": 11.25,
    "wota_p": 4.0, "lota": 0.5, "wota_n": 2.0, "wtail": 8.0, "wmt": 10.0, "lmt": 0.5,
    "wcc": 4.0, "lcc": 4.0,
}

def on_grid(w: float, g: float = 0.01) -> float:
    """A width on the kit device generators' 10 nm grid (what the layout can draw)."""
    return round(round(w / g) * g, 3)


def ff_widths() -> tuple[float, float]:
    """Feed-forward (n, p) widths: W/L = ff ratio x main W/L at L = lff, on the 10 nm grid."""
    s = CORE["ff"] * CORE["lff"] / CORE["L"]
    return on_grid(CORE["wn"] * s), on_grid(CORE["wp"] * s)


def latch_widths() -> tuple[float, float]:
    """Latch (n, p) widths: W/L = latch ratio x main W/L at L = llatch, on the 10 nm grid."""
    s = CORE["latch"] * CORE["llatch"] / CORE["L"]
    return on_grid(CORE["wn"] * s), on_grid(CORE["wp"] * s)


# Representative load on every phase (divider / mux input), used by the benches.
PHASE_LOAD = {"wn": 0.5, "wp": 1.0, "l": 0.13}

# Bench-only wire load on every phase node (never part of the signed-off schematic): the
# benches (ringvco.benches, and ringvco.mc through them) add an ideal capacitor
# (1 - k_couple) * c_wire from each phase p_i, n_i to vss and k_couple * c_wire between p_i
# and n_i (the layout couples the complementary nodes: the extracted revision-2 core had
# 11.5 of 31 fF between p1 and n1).  c_wire is the TOTAL wire capacitance per node including
# the coupling part; since p_i and n_i swing in opposition the coupling part counts about
# twice, i.e. the node sees about (1 + k_couple) * c_wire.  Override: --cwire FF (0 = the
# schematic alone, as signed off for revision 2).  docs/core_rev3_study.md
BENCH_WIRE = {"c_wire": 0.0, "k_couple": 0.4}

# Hand-model view of the design (derived from CORE where the model needs it).
RING_RATIO = 4 * CORE["wsrc"] / CORE["wref"]     # ring current / reference current (16)
DESIGN = {
    "L": CORE["L"], "wn": CORE["wn"], "wp": CORE["wp"], "ff": CORE["ff"], "latch": CORE["latch"],
    "c_load": 2e-15,       # F, gate of the PHASE_LOAD inverter (~1.5 fF/um x 1.5 um)
    "c_wire": 0.5e-15,     # F, phase wiring estimate
    # ring current = RING_RATIO * (I_dac + Vtune / (2 R_t)); rhigh resistors in squares (the
    # model multiplies by the kit's sheet resistance of each corner)
    "ring_ratio": RING_RATIO,
    "sq_t": CORE["rt_l"] / CORE["rw"],
    "sq_ref": CORE["rref_l"] / CORE["rw"],
    "sq_c": CORE["rc_l"] / CORE["rw"],
    "dac_ratio": CORE["wu"] / CORE["wnd"], "ncm": CORE["ncm"], "nbase": CORE["nbase"],
    "l_mirror": CORE["lsrc"], "bias_overhead": 0.15,
}

# ---- 50-ohm output buffer (issue 6; docs/buf50.md): tapered CMOS inverter chain into a
# source-terminated CMOS output stage (inverter + series rppd resistor) driving the pad.
# Output resistance R_out = R_s + R_on is sized for the swing into the external 50 ohm
# (AC coupled) and the current budget; widths in um, L in um, rppd w/l in um.
BUF = {
    "L": 0.13,
    "wn1": 2.0, "wp1": 4.0,                 # stage 1 (load on the divider's driver)
    "wn2": 8.0, "wp2": 16.0, "ng2": 2,      # stage 2 (taper x4)
    "wno": 32.0, "wpo": 64.0, "ngo": 8, "ngpo": 16,   # output inverter (taper x4)
    "rs_w": 4.0, "rs_l": 0.5, "rs_m": 1,    # series rppd resistor (source termination)
}

# Divide-by-4 (issue 6): input buffer (the PHASE_LOAD inverter, so the ring phase that feeds
# the divider sees the same load as every other phase), two TSPC divide-by-2 stages (9-device
# positive-edge D flip-flop with D = its own inverted output), an inverter between the stages
# and an output inverter.  All L = 0.13 (minimum: speed and least clock load).
# TSPC device names: stage 1 MP1 (D) / MP2 (clk) / MN1 (D) -> x; stage 2 MP3 (clk) -> y,
# MN2 (x) over MN3 (clk); stage 3 MP4 (y) -> qb, MN4 (clk) over MN5 (y).  docs/div4.md
DIV = {
    "l": 0.13,
    "buf_wn": PHASE_LOAD["wn"], "buf_wp": PHASE_LOAD["wp"],   # input buffer = phase load
    # restoring stage after the buffer: the ring phase swings 0..VR_high (0.77-0.89 V), not
    # 0..VDD, so the buffer's output low is a ratioed level (0.35-0.6 V, its PMOS never turns
    # off) that moves with the corner.  A static inverter threshold cannot sit between that low
    # and VDD at every corner (ff fails), so the buffer output is AC-coupled (MIM cap) into an
    # inverter self-biased at its own threshold by a long-channel feedback pair, then sharpened
    "cc_w": 4.5, "cc_l": 4.5,                  # coupling cap_cmim (about 30 fF)
    "sb_wn": 0.5, "sb_wp": 1.0,                # self-biased inverter
    "fb_w": 0.15, "fb_l": 4.0,                 # feedback NMOS (gate VDD) + PMOS (gate VSS)
    "shp_wn": 0.5, "shp_wp": 1.0,              # sharpening inverter -> clk
    "wp1": 0.6, "wp2": 0.6, "wn1": 0.3,        # TSPC stage 1
    "wp3": 0.5, "wn2": 0.6, "wn3": 0.6,        # TSPC stage 2 (clocked precharge + stack)
    "wp4": 0.8, "wn4": 0.6, "wn5": 0.6,        # TSPC stage 3 (output)
    "mid_wn": 0.5, "mid_wp": 1.0,              # inverter between the stages (clock of FF2)
    "out_wn": 0.5, "out_wp": 1.0,              # output inverter
}

# ---- Analog test mux (issue 6; docs/amux.md): three CMOS transmission gates (one per node:
# Vtune, trim DAC output vbp, bias = ring rail vr) onto one output that goes to the analog pad's `padres`
# (behind the kit pad's secondary protection), an NMOS shunt that ties the output to vss in
# the off state, and a static CMOS decoder of the register's mux_sel[1:0] (00 off, 01 Vtune,
# 10 trim DAC, 11 bias).  The pad is read at DC by a high-impedance meter, so the gates are
# sized for low off-leakage onto the sensitive bias nodes (L above minimum), not for a low
# Ron: Ron x (pad leakage + meter current) stays far below 1 % of the node.
MUX = {
    "wn_tg": 1.0, "wp_tg": 2.0, "l_tg": 0.3,    # transmission gate per node (NMOS, PMOS)
    "w_sh": 0.5, "l_sh": 0.3,                   # output shunt to vss (on when the mux is off)
    "wn_lg": 0.5, "wp_lg": 1.0, "l_lg": 0.13,   # decoder logic (inverters, NAND2, NOR2)
}

# ---- Core revision 3, step 1 (issue 14; docs/core_design.md "Revision 3: ring"): the same
# differential stage (main, negative-skew feed-forward from two stages back, cross-coupled
# latch), but every stage has its OWN tail MT (gate vbp) feeding its own rail vr<i>: a stage's
# tail sets that stage's delay.  Every PMOS has its bulk at vdd (one n-well per stage, shared
# with the tail; the rail is not a well): -1 % of ss speed against bulk = rail, measured.
# Finger widths are on the kit generator's 10 nm grid.  Why these sizes (schematic probes with
# an ideal vbp, 6 fF of bench wire per node, 16 seeds; docs/core_design.md):
#  - main and feed-forward as 2-finger devices (shared drain): +8 % at ss against 1 finger;
#  - feed-forward and latch at L 0.15 with W scaled by 0.15/0.13 (same W/L): at L 0.13 they
#    carry most of the Monte Carlo variance (feed-forward 68 %); L 0.18 matched better still
#    but, with the extracted wiring, missed the ss speed (-7 %) and the current (+7 %);
#  - feed-forward ratio 1.0: at 1.3 the ring locks into a common-mode oscillation (p_i = n_i);
#  - latch ratio 0.3: 0.25 is 3 % faster and 12 % worse in matching, 0.4 the reverse;
#  - tail L 0.5 (the kit's per-instance dL of 2 nm is 0.4 % of L), 12 fingers of 8 um: the
#    ss corner needs the rail within ~0.1 V of VDD at vbp = 0.05 V.
CORE3 = {
    "L": 0.13,
    "wn_f": 1.25, "wp_f": 1.90, "nf": 2,          # main inverter: finger widths, fingers
    "lff": 0.15, "wfn_f": 1.44, "wfp_f": 2.19,    # feed-forward (ratio 1.0 at L 0.15), nf fingers
    "ll": 0.15, "wln": 0.87, "wlp": 1.32,         # latch (ratio 0.3 at L 0.15), 1 finger
    "wt_f": 8.0, "ngt": 12, "lt": 0.5,            # tail: 12 fingers of 8 um at L 0.5 (W 96 um)
}
# The range of tail-gate voltage the bias (step 2) is assumed to give: a gate driven from an
# NMOS sink and a PMOS diode reaches within 50 mV of ground; vbp = VDD switches the tails off.
VBP_MIN = 0.05

# ---- Core revision 3, step 2b (issue 35; docs/core_design.md "Revision 3: bias and tuning
# path"): the bias of ring3.  Cells (ringvco.cells): the reference is revision 2's `vref`
# (unchanged); `trim3` a 4-bit binary current DAC (revision 2's trimdac structure, its own unit
# and base) sinking from the diode node vd; `filt3` the PMOS diode MD (two 8u/0.5u fingers of
# the ring tail: ring tails : diode = 48 : 2), a MOS pseudo-resistor (two NMOS 0.15/40 in series,
# gate at vdd, triode, no DC current), the PMOS capacitor MC and a MIM capacitor (stacked over the
# bias in the layout) on vbp, and the start switch SB across the resistor (held open: enb high);
# `tune3` the tuning path outside the filter: a rail-to-rail-input symmetrical OTA forces Vtune on
# node nx of R_t (rppd, from vdd), the NMOS MV carries (VDD - Vtune)/R_t and the four copies MS1-4
# (1:1 each) sink it from the ring rails vr1..vr4: the sink falls as Vtune rises (positive KVCO),
# every sink device sits at about 0.9 V of drain (saturated at every corner: the ring tails' 0.13 V
# of headroom at ss is never shared), and the Vtune pin is a gate (no DC input current).
# Why these sizes (exploration runs on the extracted ring3 and the gates core3-sim / core3-pn,
# 2026-12-18; docs/core_design.md "Revision 3: bias and tuning path"):
#  - trim unit 2.05/0.7 (the L of vref's diode MND: the unit is a mirror of it; about 2.8 uA, 1.4 uA
#    per tail-finger equivalent), every leg one multi-finger device, base 15 units: the centring
#    code lands at about 2 (ff), 4 (tt) and 10 (ss) of 0..15, one code moving f by about 100 / 50 /
#    115 MHz against a fine range of about 300 / 115 / 370 MHz (tt / ss / ff);
#  - R_t 64 squares of rppd (about 17 kOhm, 0.5 um wide): 36 uA per rail over Vtune 0.3-0.9 V, which
#    gives ss its 100 MHz of fine range with margin (df/dI of a rail is lowest at ss: tails in triode);
#  - MV and MS 8/2 (L 2 um for flicker, Vov about 0.25 V): MV's drain sits at Vtune, down to 0.3 V;
#  - OTA: input pairs 4/1 (NMOS and PMOS), tails 2 x revision 2's units, loads 4/0.5 and 1/0.5
#    (loads at 8/1 and 2/1: the tune term 0.9 dB quieter at tt for about 150 um2 more);
#  - filter: the pseudo-resistor (about 4.6 MOhm at tt for the pair) with MC 200 um2 of gate and the
#    47 x 47 um MIM: C_vbp about 7 pF.  MC 400 um2 was quieter by about 1 dB and put the core 460 um2
#    over CORE_AREA; the MIM is stacked over the whole core with its Metal5 plate on vdd (ringvco.area3)
BIAS3 = {
    "wu": 2.05, "lu": 0.7, "nbase": 15, "wsw": 0.5, "lsw": 0.13, "wcas": 8.0, "lcas": 0.3,
    "wmd_f": 8.0, "lmd": 0.5, "nmd": 2,                 # diode MD: fingers of the ring tail's
    "wpr": 0.15, "lpr": 40.0, "npr": 2,                 # pseudo-resistor: npr NMOS in series
    # start path (issue 36): SB an NMOS across the resistor (gate st), the dummy SBD half its
    # width on the vbp side (gate stb = not st: takes back half of SB's channel charge), the
    # boost sink MBS from vd (gate bst), the power-down pull-up MPD on vbp (gate en)
    "wsb": 16.0, "ngsb": 4, "lsb": 0.13, "wsbd": 8.0, "ngsbd": 2,
    "wbs": 1.0, "lbs": 0.5, "wpd": 1.0, "lpd": 0.13,
    "wmc": 100.0, "lmc": 2.0, "ngmc": 10,               # PMOS capacitor MC (200 um2 of gate)
    "wmim": 47.0, "lmim": 47.0,                         # MIM capacitor vbp-vdd (stacked over the core)
    "win": 4.0, "wip": 4.0, "lin": 1.0,                 # OTA input pairs
    "mtn": 2, "wtn": 2.8, "ltn": 0.7,                   # NMOS pair tail (vref's vbn unit)
    "mtp": 2, "wtp": 4.0, "ltp": 1.0,                   # PMOS pair tail (vref's vbpr unit)
    "wld": 4.0, "wln": 1.0, "lld": 0.5,                # PMOS / NMOS diode loads and mirrors
    "rt_w": 0.5, "rt_l": 32.0,                          # R_t (rppd)
    "wms": 8.0, "lms": 2.0,                             # MV and the four sinks MS1-4
}

# ---- Core revision 3, step 2c (issue 36): the start sequencer `start3` (kit standard cells by
# reference), clocked by the divide-by-4 output (div4 on phase p1: one clock edge per 4 ring
# periods).  A ripple counter of dfrbp flip-flops, reset while en is low; the boost runs until bit
# BOOST_BIT first rises (2**BOOST_BIT edges), the switch SB closes the resistor until bit DONE_BIT
# rises (2**DONE_BIT edges), which also stops the counter's clock (NOR gate): the state then holds
# until en falls.  Exploration runs (2026-12-18, extracted ring3, centring codes): SB opened after
# 64 periods left vbp 27 / 39 mV below the diode at tt / ff (the diode had not pulled it back
# after the boost); 256 periods lets it settle.
START3 = {"boost_bit": 2, "done_bit": 6, "div": 4}

