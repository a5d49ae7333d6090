v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Revision-3 filter: PMOS diode MD (ring-tail fingers) -> NMOS pseudo-resistor (triode, gate vdd) -> vbp; MC (PMOS) and CM (MIM) hold V_SG; SB shorts the resistor while enb is low (start path, issue 36)} -300 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vd}
C {ipin.sym} -300 30 0 0 {name=p1 lab=enb}
C {opin.sym} -300 60 0 0 {name=p2 lab=vbp}
C {iopin.sym} -300 90 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20.0 30.0 40.0 50.0 {lab=vd}
C {lab_pin.sym} 40.0 50.0 0 0 {name=l1_0 sig_type=std_logic lab=vd}
N -20.0 0.0 -40.0 0.0 {lab=vd}
C {lab_pin.sym} -40.0 0.0 0 1 {name=l1_1 sig_type=std_logic lab=vd}
N 20.0 -30.0 40.0 -50.0 {lab=vdd}
C {lab_pin.sym} 40.0 -50.0 0 0 {name=l1_2 sig_type=std_logic lab=vdd}
N 20.0 0.0 40.0 0.0 {lab=vdd}
C {lab_pin.sym} 40.0 0.0 0 0 {name=l1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MR1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280.0 -30.0 300.0 -50.0 {lab=vd}
C {lab_pin.sym} 300.0 -50.0 0 0 {name=l2_0 sig_type=std_logic lab=vd}
N 240.0 0.0 220.0 0.0 {lab=vdd}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l2_1 sig_type=std_logic lab=vdd}
N 280.0 30.0 300.0 50.0 {lab=r1}
C {lab_pin.sym} 300.0 50.0 0 0 {name=l2_2 sig_type=std_logic lab=r1}
N 280.0 0.0 300.0 0.0 {lab=vss}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MR2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540.0 -30.0 560.0 -50.0 {lab=r1}
C {lab_pin.sym} 560.0 -50.0 0 0 {name=l3_0 sig_type=std_logic lab=r1}
N 500.0 0.0 480.0 0.0 {lab=vdd}
C {lab_pin.sym} 480.0 0.0 0 1 {name=l3_1 sig_type=std_logic lab=vdd}
N 540.0 30.0 560.0 50.0 {lab=vbp}
C {lab_pin.sym} 560.0 50.0 0 0 {name=l3_2 sig_type=std_logic lab=vbp}
N 540.0 0.0 560.0 0.0 {lab=vss}
C {lab_pin.sym} 560.0 0.0 0 0 {name=l3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=SB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800.0 30.0 820.0 50.0 {lab=vd}
C {lab_pin.sym} 820.0 50.0 0 0 {name=l4_0 sig_type=std_logic lab=vd}
N 760.0 0.0 740.0 0.0 {lab=enb}
C {lab_pin.sym} 740.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=enb}
N 800.0 -30.0 820.0 -50.0 {lab=vbp}
C {lab_pin.sym} 820.0 -50.0 0 0 {name=l4_2 sig_type=std_logic lab=vbp}
N 800.0 0.0 820.0 0.0 {lab=vdd}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MC l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060.0 30.0 1080.0 50.0 {lab=vdd}
C {lab_pin.sym} 1080.0 50.0 0 0 {name=l5_0 sig_type=std_logic lab=vdd}
N 1020.0 0.0 1000.0 0.0 {lab=vbp}
C {lab_pin.sym} 1000.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=vbp}
N 1060.0 -30.0 1080.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1080.0 -50.0 0 0 {name=l5_2 sig_type=std_logic lab=vdd}
N 1060.0 0.0 1080.0 0.0 {lab=vdd}
C {lab_pin.sym} 1080.0 0.0 0 0 {name=l5_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CM w=47e-6 l=47e-6 model=cap_cmim spiceprefix=X m=1}
N 1300.0 -30.0 1300.0 -50.0 {lab=vbp}
C {lab_pin.sym} 1300.0 -50.0 0 0 {name=l6_0 sig_type=std_logic lab=vbp}
N 1300.0 30.0 1300.0 50.0 {lab=vdd}
C {lab_pin.sym} 1300.0 50.0 0 0 {name=l6_1 sig_type=std_logic lab=vdd}
