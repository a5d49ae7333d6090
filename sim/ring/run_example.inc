* run.inc of sim/ring/tb_ring3.sp (ringvco.ringbench): corner tt, netlist ring3.spice, vbp 0.6000 V, start ramp, seed 0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../build/netlist/ring3.spice
.param vdd=1.2 vbp=0.6000 vdd0=0 tramp=1e-09 seed=0 tstep=1e-11 tstop=1e-08
* divider-input load on every phase (ringvco.design.PHASE_LOAD)
XLN1 lo1 p1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLP1 lo1 p1 vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XLN2 lo2 p2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLP2 lo2 p2 vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XLN3 lo3 p3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLP3 lo3 p3 vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XLN4 lo4 p4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLP4 lo4 p4 vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XLN5 lo5 n1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLP5 lo5 n1 vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XLN6 lo6 n2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLP6 lo6 n2 vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XLN7 lo7 n3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLP7 lo7 n3 vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XLN8 lo8 n4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLP8 lo8 n4 vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
