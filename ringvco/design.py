"""Design parameters of the core (the one place where a size is typed).

ringvco.cells writes the xschem schematics from these values; the hand-analysis model,
the benches and (later) the layout generators read them too.  Units: um unless noted.
"""
CORE = {
    # ---- delay stage (each single-ended half): main inverter, negative-skew feed-forward
    # inverter from two stages back (ratio ff), cross-coupled latch inverter (ratio latch)
    "L": 0.13, "wn": 2.0, "wp": 3.0, "ff": 1.0, "latch": 0.3,
    # ---- ring current sources per stage, feeding the shared ring rail vr
    "wsc": 120.0, "ngsc": 10,          # trim part (mirrors vbpc)
    "wst": 36.0, "ngst": 3,            # tune part (mirrors vbpt)
    "lsrc": 0.3,
    "wdc": 26.7, "ngdc": 2,            # trim mirror diode  (ratio 4*120/26.7 = 18)
    "wdt": 9.6, "ngdt": 1,             # tune mirror diode  (ratio 4*36/9.6 = 15)
    # ---- ring-rail decoupling MOS capacitor
    "wcr": 20.0, "lcr": 5.0, "ngcr": 2,
    # ---- reference: I = Vgs(MR1)/R_ref (rhigh), cascode node y, start-up
    "wr1": 4.0, "lr1": 1.0, "wr2": 4.0, "lr2": 1.0, "wpr": 4.0, "lpr": 1.0,
    "rref_l": 16.0, "rw": 0.5,
    # ---- supply-pushing compensation: (VDD - Vgs)/R_c mirrored 1:ncm, subtracted from the DAC ref
    "rc_l": 35.0, "wnc": 1.0, "ncm": 4,
    # ---- trim DAC: base leg nbase units + binary legs 1,2,4,8 with series switches, cascode
    "wu": 2.2, "lu": 1.0, "nbase": 7, "wnd": 4.0, "wsw": 0.5, "wcas": 8.0, "lcas": 0.3,
    # ---- Vtune-to-current: divider Vtune/2, PMOS-input OTA forcing it on R_t via an NMOS
    "rdiv_l": 20.0, "rt_l": 12.0,
    "wota_p": 4.0, "lota": 0.5, "wota_n": 2.0, "wtail": 8.0, "wmt": 10.0, "lmt": 0.5,
    "wcc": 4.0, "lcc": 4.0,
}

# Representative load on every phase (divider / mux input), used by the benches.
PHASE_LOAD = {"wn": 0.5, "wp": 1.0, "l": 0.13}

# Hand-model view of the design (derived from CORE where the model needs it).
DESIGN = {
    "L": CORE["L"], "wn": CORE["wn"], "wp": CORE["wp"], "ff": CORE["ff"], "latch": CORE["latch"],
    "c_load": 2e-15,       # F, gate of the PHASE_LOAD inverter (~1.5 fF/um x 1.5 um)
    "c_wire": 0.5e-15,     # F, phase wiring estimate
    "r_vi": 8000.0, "i_off": 0.30e-3, "i_unit": 0.025e-3,
    "l_mirror": CORE["lsrc"], "bias_overhead": 0.15,
}
