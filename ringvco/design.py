"""Design parameters of the core (the one place where a size is typed).

The netlist generator, the benches, the hand-analysis model and (later) the layout
generators all read these values.  Units: um, ohm, F, A.
"""
DESIGN = {
    # delay stage (per single-ended half): main inverter, feed-forward (negative-skew)
    # inverter from two stages back (ratio ff), cross-coupled latch inverters (ratio latch)
    "L": 0.13,
    "wn": 2.0,
    "wp": 3.0,
    "ff": 1.0,
    "latch": 0.3,
    # load on every phase (representative divider / mux input) and wiring estimate
    "c_load": 2e-15,
    "c_wire": 0.5e-15,
    # ring is fed from a current into its virtual rail: I = I_off + code*I_u + Vtune/R_vi
    "r_vi": 8000.0,
    "i_off": 0.30e-3,
    "i_unit": 0.025e-3,
    "l_mirror": 0.5,          # mirror / current-source length (output resistance)
    "bias_overhead": 0.15,    # bias + V-to-I branch current as a fraction of the ring current
}
