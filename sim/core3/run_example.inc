* run.inc of sim/core3/tb_core3.sp (ringvco.core3bench): corner tt, ring ring3.spice, code 5, Vtune 0.6000 V, rail current 0 A
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../build/netlist/bias3.spice
.include ../../build/netlist/ring3.spice
.param vdd=1.2 vddl=1.2 vtune=0.6000 b0=1.2 b1=0 b2=1.2 b3=0 irail=0 tstep=1e-11 tstop=1e-08 dvdd=0 tsw=1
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
.ic v(p1)=0 v(n1)=0.840
