v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2: 9-device true single-phase-clock D flip-flop, D = qb. Stage 1 (clk low: x = not D), stage 2 (clk low: precharge y; clk high: y = not x), stage 3 (clk high: qb = not y)} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=clk}
C {opin.sym} -300 30 0 0 {name=p1 lab=qb}
C {iopin.sym} -300 60 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 90 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20.0 30.0 40.0 50.0 {lab=a}
C {lab_pin.sym} 40.0 50.0 0 0 {name=l1_0 sig_type=std_logic lab=a}
N -20.0 0.0 -40.0 0.0 {lab=qb}
C {lab_pin.sym} -40.0 0.0 0 1 {name=l1_1 sig_type=std_logic lab=qb}
N 20.0 -30.0 40.0 -50.0 {lab=vdd}
C {lab_pin.sym} 40.0 -50.0 0 0 {name=l1_2 sig_type=std_logic lab=vdd}
N 20.0 0.0 40.0 0.0 {lab=vdd}
C {lab_pin.sym} 40.0 0.0 0 0 {name=l1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280.0 30.0 300.0 50.0 {lab=x}
C {lab_pin.sym} 300.0 50.0 0 0 {name=l2_0 sig_type=std_logic lab=x}
N 240.0 0.0 220.0 0.0 {lab=clk}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l2_1 sig_type=std_logic lab=clk}
N 280.0 -30.0 300.0 -50.0 {lab=a}
C {lab_pin.sym} 300.0 -50.0 0 0 {name=l2_2 sig_type=std_logic lab=a}
N 280.0 0.0 300.0 0.0 {lab=vdd}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540.0 -30.0 560.0 -50.0 {lab=x}
C {lab_pin.sym} 560.0 -50.0 0 0 {name=l3_0 sig_type=std_logic lab=x}
N 500.0 0.0 480.0 0.0 {lab=qb}
C {lab_pin.sym} 480.0 0.0 0 1 {name=l3_1 sig_type=std_logic lab=qb}
N 540.0 30.0 560.0 50.0 {lab=vss}
C {lab_pin.sym} 560.0 50.0 0 0 {name=l3_2 sig_type=std_logic lab=vss}
N 540.0 0.0 560.0 0.0 {lab=vss}
C {lab_pin.sym} 560.0 0.0 0 0 {name=l3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800.0 30.0 820.0 50.0 {lab=y}
C {lab_pin.sym} 820.0 50.0 0 0 {name=l4_0 sig_type=std_logic lab=y}
N 760.0 0.0 740.0 0.0 {lab=clk}
C {lab_pin.sym} 740.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=clk}
N 800.0 -30.0 820.0 -50.0 {lab=vdd}
C {lab_pin.sym} 820.0 -50.0 0 0 {name=l4_2 sig_type=std_logic lab=vdd}
N 800.0 0.0 820.0 0.0 {lab=vdd}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060.0 -30.0 1080.0 -50.0 {lab=y}
C {lab_pin.sym} 1080.0 -50.0 0 0 {name=l5_0 sig_type=std_logic lab=y}
N 1020.0 0.0 1000.0 0.0 {lab=x}
C {lab_pin.sym} 1000.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=x}
N 1060.0 30.0 1080.0 50.0 {lab=b}
C {lab_pin.sym} 1080.0 50.0 0 0 {name=l5_2 sig_type=std_logic lab=b}
N 1060.0 0.0 1080.0 0.0 {lab=vss}
C {lab_pin.sym} 1080.0 0.0 0 0 {name=l5_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320.0 -30.0 1340.0 -50.0 {lab=b}
C {lab_pin.sym} 1340.0 -50.0 0 0 {name=l6_0 sig_type=std_logic lab=b}
N 1280.0 0.0 1260.0 0.0 {lab=clk}
C {lab_pin.sym} 1260.0 0.0 0 1 {name=l6_1 sig_type=std_logic lab=clk}
N 1320.0 30.0 1340.0 50.0 {lab=vss}
C {lab_pin.sym} 1340.0 50.0 0 0 {name=l6_2 sig_type=std_logic lab=vss}
N 1320.0 0.0 1340.0 0.0 {lab=vss}
C {lab_pin.sym} 1340.0 0.0 0 0 {name=l6_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580.0 30.0 1600.0 50.0 {lab=qb}
C {lab_pin.sym} 1600.0 50.0 0 0 {name=l7_0 sig_type=std_logic lab=qb}
N 1540.0 0.0 1520.0 0.0 {lab=y}
C {lab_pin.sym} 1520.0 0.0 0 1 {name=l7_1 sig_type=std_logic lab=y}
N 1580.0 -30.0 1600.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1600.0 -50.0 0 0 {name=l7_2 sig_type=std_logic lab=vdd}
N 1580.0 0.0 1600.0 0.0 {lab=vdd}
C {lab_pin.sym} 1600.0 0.0 0 0 {name=l7_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840.0 -30.0 1860.0 -50.0 {lab=qb}
C {lab_pin.sym} 1860.0 -50.0 0 0 {name=l8_0 sig_type=std_logic lab=qb}
N 1800.0 0.0 1780.0 0.0 {lab=clk}
C {lab_pin.sym} 1780.0 0.0 0 1 {name=l8_1 sig_type=std_logic lab=clk}
N 1840.0 30.0 1860.0 50.0 {lab=c}
C {lab_pin.sym} 1860.0 50.0 0 0 {name=l8_2 sig_type=std_logic lab=c}
N 1840.0 0.0 1860.0 0.0 {lab=vss}
C {lab_pin.sym} 1860.0 0.0 0 0 {name=l8_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20.0 190.0 40.0 170.0 {lab=c}
C {lab_pin.sym} 40.0 170.0 0 0 {name=l9_0 sig_type=std_logic lab=c}
N -20.0 220.0 -40.0 220.0 {lab=y}
C {lab_pin.sym} -40.0 220.0 0 1 {name=l9_1 sig_type=std_logic lab=y}
N 20.0 250.0 40.0 270.0 {lab=vss}
C {lab_pin.sym} 40.0 270.0 0 0 {name=l9_2 sig_type=std_logic lab=vss}
N 20.0 220.0 40.0 220.0 {lab=vss}
C {lab_pin.sym} 40.0 220.0 0 0 {name=l9_3 sig_type=std_logic lab=vss}
