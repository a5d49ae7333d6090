v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Revision-3 filter: PMOS diode MD (ring-tail fingers) -> NMOS pseudo-resistor (triode, gate vdd) -> vbp; MC (PMOS) and CM (MIM) hold V_SG. Start path: SB shorts the resistor while st is high, SBD (half of SB, gate stb) takes back its charge, MBS sinks the boost from vd while bst is high, MPD holds vbp at vdd while en is low} -300 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vd}
C {ipin.sym} -300 30 0 0 {name=p1 lab=st}
C {ipin.sym} -300 60 0 0 {name=p2 lab=stb}
C {ipin.sym} -300 90 0 0 {name=p3 lab=bst}
C {ipin.sym} -300 120 0 0 {name=p4 lab=en}
C {opin.sym} -300 150 0 0 {name=p5 lab=vbp}
C {iopin.sym} -300 180 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 210 0 0 {name=p7 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=SB l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800.0 -30.0 820.0 -50.0 {lab=vd}
C {lab_pin.sym} 820.0 -50.0 0 0 {name=l4_0 sig_type=std_logic lab=vd}
N 760.0 0.0 740.0 0.0 {lab=st}
C {lab_pin.sym} 740.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=st}
N 800.0 30.0 820.0 50.0 {lab=vbp}
C {lab_pin.sym} 820.0 50.0 0 0 {name=l4_2 sig_type=std_logic lab=vbp}
N 800.0 0.0 820.0 0.0 {lab=vss}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=SBD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060.0 -30.0 1080.0 -50.0 {lab=vbp}
C {lab_pin.sym} 1080.0 -50.0 0 0 {name=l5_0 sig_type=std_logic lab=vbp}
N 1020.0 0.0 1000.0 0.0 {lab=stb}
C {lab_pin.sym} 1000.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=stb}
N 1060.0 30.0 1080.0 50.0 {lab=vbp}
C {lab_pin.sym} 1080.0 50.0 0 0 {name=l5_2 sig_type=std_logic lab=vbp}
N 1060.0 0.0 1080.0 0.0 {lab=vss}
C {lab_pin.sym} 1080.0 0.0 0 0 {name=l5_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MBS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320.0 -30.0 1340.0 -50.0 {lab=vd}
C {lab_pin.sym} 1340.0 -50.0 0 0 {name=l6_0 sig_type=std_logic lab=vd}
N 1280.0 0.0 1260.0 0.0 {lab=bst}
C {lab_pin.sym} 1260.0 0.0 0 1 {name=l6_1 sig_type=std_logic lab=bst}
N 1320.0 30.0 1340.0 50.0 {lab=vss}
C {lab_pin.sym} 1340.0 50.0 0 0 {name=l6_2 sig_type=std_logic lab=vss}
N 1320.0 0.0 1340.0 0.0 {lab=vss}
C {lab_pin.sym} 1340.0 0.0 0 0 {name=l6_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580.0 30.0 1600.0 50.0 {lab=vbp}
C {lab_pin.sym} 1600.0 50.0 0 0 {name=l7_0 sig_type=std_logic lab=vbp}
N 1540.0 0.0 1520.0 0.0 {lab=en}
C {lab_pin.sym} 1520.0 0.0 0 1 {name=l7_1 sig_type=std_logic lab=en}
N 1580.0 -30.0 1600.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1600.0 -50.0 0 0 {name=l7_2 sig_type=std_logic lab=vdd}
N 1580.0 0.0 1600.0 0.0 {lab=vdd}
C {lab_pin.sym} 1600.0 0.0 0 0 {name=l7_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MC l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1840.0 30.0 1860.0 50.0 {lab=vdd}
C {lab_pin.sym} 1860.0 50.0 0 0 {name=l8_0 sig_type=std_logic lab=vdd}
N 1800.0 0.0 1780.0 0.0 {lab=vbp}
C {lab_pin.sym} 1780.0 0.0 0 1 {name=l8_1 sig_type=std_logic lab=vbp}
N 1840.0 -30.0 1860.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1860.0 -50.0 0 0 {name=l8_2 sig_type=std_logic lab=vdd}
N 1840.0 0.0 1860.0 0.0 {lab=vdd}
C {lab_pin.sym} 1860.0 0.0 0 0 {name=l8_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CM w=47e-6 l=47e-6 model=cap_cmim spiceprefix=X m=1}
N 0.0 190.0 0.0 170.0 {lab=vbp}
C {lab_pin.sym} 0.0 170.0 0 0 {name=l9_0 sig_type=std_logic lab=vbp}
N 0.0 250.0 0.0 270.0 {lab=vdd}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l9_1 sig_type=std_logic lab=vdd}
