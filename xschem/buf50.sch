v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50-ohm output buffer: inverters x1 -> x4 -> x16 (tapered), series rppd R_S (source termination) to the pad; drives external 50 ohm, AC coupled} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=in}
C {opin.sym} -300 30 0 0 {name=p1 lab=out}
C {iopin.sym} -300 60 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 90 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20.0 -30.0 40.0 -50.0 {lab=a1}
C {lab_pin.sym} 40.0 -50.0 0 0 {name=l1_0 sig_type=std_logic lab=a1}
N -20.0 0.0 -40.0 0.0 {lab=in}
C {lab_pin.sym} -40.0 0.0 0 1 {name=l1_1 sig_type=std_logic lab=in}
N 20.0 30.0 40.0 50.0 {lab=vss}
C {lab_pin.sym} 40.0 50.0 0 0 {name=l1_2 sig_type=std_logic lab=vss}
N 20.0 0.0 40.0 0.0 {lab=vss}
C {lab_pin.sym} 40.0 0.0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280.0 30.0 300.0 50.0 {lab=a1}
C {lab_pin.sym} 300.0 50.0 0 0 {name=l2_0 sig_type=std_logic lab=a1}
N 240.0 0.0 220.0 0.0 {lab=in}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l2_1 sig_type=std_logic lab=in}
N 280.0 -30.0 300.0 -50.0 {lab=vdd}
C {lab_pin.sym} 300.0 -50.0 0 0 {name=l2_2 sig_type=std_logic lab=vdd}
N 280.0 0.0 300.0 0.0 {lab=vdd}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540.0 -30.0 560.0 -50.0 {lab=a2}
C {lab_pin.sym} 560.0 -50.0 0 0 {name=l3_0 sig_type=std_logic lab=a2}
N 500.0 0.0 480.0 0.0 {lab=a1}
C {lab_pin.sym} 480.0 0.0 0 1 {name=l3_1 sig_type=std_logic lab=a1}
N 540.0 30.0 560.0 50.0 {lab=vss}
C {lab_pin.sym} 560.0 50.0 0 0 {name=l3_2 sig_type=std_logic lab=vss}
N 540.0 0.0 560.0 0.0 {lab=vss}
C {lab_pin.sym} 560.0 0.0 0 0 {name=l3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800.0 30.0 820.0 50.0 {lab=a2}
C {lab_pin.sym} 820.0 50.0 0 0 {name=l4_0 sig_type=std_logic lab=a2}
N 760.0 0.0 740.0 0.0 {lab=a1}
C {lab_pin.sym} 740.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=a1}
N 800.0 -30.0 820.0 -50.0 {lab=vdd}
C {lab_pin.sym} 820.0 -50.0 0 0 {name=l4_2 sig_type=std_logic lab=vdd}
N 800.0 0.0 820.0 0.0 {lab=vdd}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNO l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060.0 -30.0 1080.0 -50.0 {lab=d}
C {lab_pin.sym} 1080.0 -50.0 0 0 {name=l5_0 sig_type=std_logic lab=d}
N 1020.0 0.0 1000.0 0.0 {lab=a2}
C {lab_pin.sym} 1000.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=a2}
N 1060.0 30.0 1080.0 50.0 {lab=vss}
C {lab_pin.sym} 1080.0 50.0 0 0 {name=l5_2 sig_type=std_logic lab=vss}
N 1060.0 0.0 1080.0 0.0 {lab=vss}
C {lab_pin.sym} 1080.0 0.0 0 0 {name=l5_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPO l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320.0 30.0 1340.0 50.0 {lab=d}
C {lab_pin.sym} 1340.0 50.0 0 0 {name=l6_0 sig_type=std_logic lab=d}
N 1280.0 0.0 1260.0 0.0 {lab=a2}
C {lab_pin.sym} 1260.0 0.0 0 1 {name=l6_1 sig_type=std_logic lab=a2}
N 1320.0 -30.0 1340.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1340.0 -50.0 0 0 {name=l6_2 sig_type=std_logic lab=vdd}
N 1320.0 0.0 1340.0 0.0 {lab=vdd}
C {lab_pin.sym} 1340.0 0.0 0 0 {name=l6_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RS w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1560.0 -30.0 1560.0 -50.0 {lab=d}
C {lab_pin.sym} 1560.0 -50.0 0 0 {name=l7_0 sig_type=std_logic lab=d}
N 1560.0 30.0 1560.0 50.0 {lab=out}
C {lab_pin.sym} 1560.0 50.0 0 0 {name=l7_1 sig_type=std_logic lab=out}
