v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-4: input buffer (the phase-load inverter), AC-coupled self-biased inverter, sharpening inverter, TSPC /2, inverter, TSPC /2, output inverter. out = in / 4} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=in}
C {opin.sym} -300 30 0 0 {name=p1 lab=out}
C {iopin.sym} -300 60 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 90 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNBUF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20.0 -30.0 40.0 -50.0 {lab=bo}
C {lab_pin.sym} 40.0 -50.0 0 0 {name=l1_0 sig_type=std_logic lab=bo}
N -20.0 0.0 -40.0 0.0 {lab=in}
C {lab_pin.sym} -40.0 0.0 0 1 {name=l1_1 sig_type=std_logic lab=in}
N 20.0 30.0 40.0 50.0 {lab=vss}
C {lab_pin.sym} 40.0 50.0 0 0 {name=l1_2 sig_type=std_logic lab=vss}
N 20.0 0.0 40.0 0.0 {lab=vss}
C {lab_pin.sym} 40.0 0.0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPBUF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280.0 30.0 300.0 50.0 {lab=bo}
C {lab_pin.sym} 300.0 50.0 0 0 {name=l2_0 sig_type=std_logic lab=bo}
N 240.0 0.0 220.0 0.0 {lab=in}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l2_1 sig_type=std_logic lab=in}
N 280.0 -30.0 300.0 -50.0 {lab=vdd}
C {lab_pin.sym} 300.0 -50.0 0 0 {name=l2_2 sig_type=std_logic lab=vdd}
N 280.0 0.0 300.0 0.0 {lab=vdd}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CC model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
N 520.0 -30.0 520.0 -50.0 {lab=bo}
C {lab_pin.sym} 520.0 -50.0 0 0 {name=l3_0 sig_type=std_logic lab=bo}
N 520.0 30.0 520.0 50.0 {lab=g}
C {lab_pin.sym} 520.0 50.0 0 0 {name=l3_1 sig_type=std_logic lab=g}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800.0 -30.0 820.0 -50.0 {lab=so}
C {lab_pin.sym} 820.0 -50.0 0 0 {name=l4_0 sig_type=std_logic lab=so}
N 760.0 0.0 740.0 0.0 {lab=g}
C {lab_pin.sym} 740.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=g}
N 800.0 30.0 820.0 50.0 {lab=vss}
C {lab_pin.sym} 820.0 50.0 0 0 {name=l4_2 sig_type=std_logic lab=vss}
N 800.0 0.0 820.0 0.0 {lab=vss}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060.0 30.0 1080.0 50.0 {lab=so}
C {lab_pin.sym} 1080.0 50.0 0 0 {name=l5_0 sig_type=std_logic lab=so}
N 1020.0 0.0 1000.0 0.0 {lab=g}
C {lab_pin.sym} 1000.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=g}
N 1060.0 -30.0 1080.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1080.0 -50.0 0 0 {name=l5_2 sig_type=std_logic lab=vdd}
N 1060.0 0.0 1080.0 0.0 {lab=vdd}
C {lab_pin.sym} 1080.0 0.0 0 0 {name=l5_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNFB l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320.0 -30.0 1340.0 -50.0 {lab=so}
C {lab_pin.sym} 1340.0 -50.0 0 0 {name=l6_0 sig_type=std_logic lab=so}
N 1280.0 0.0 1260.0 0.0 {lab=vdd}
C {lab_pin.sym} 1260.0 0.0 0 1 {name=l6_1 sig_type=std_logic lab=vdd}
N 1320.0 30.0 1340.0 50.0 {lab=g}
C {lab_pin.sym} 1340.0 50.0 0 0 {name=l6_2 sig_type=std_logic lab=g}
N 1320.0 0.0 1340.0 0.0 {lab=vss}
C {lab_pin.sym} 1340.0 0.0 0 0 {name=l6_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPFB l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580.0 30.0 1600.0 50.0 {lab=so}
C {lab_pin.sym} 1600.0 50.0 0 0 {name=l7_0 sig_type=std_logic lab=so}
N 1540.0 0.0 1520.0 0.0 {lab=vss}
C {lab_pin.sym} 1520.0 0.0 0 1 {name=l7_1 sig_type=std_logic lab=vss}
N 1580.0 -30.0 1600.0 -50.0 {lab=g}
C {lab_pin.sym} 1600.0 -50.0 0 0 {name=l7_2 sig_type=std_logic lab=g}
N 1580.0 0.0 1600.0 0.0 {lab=vdd}
C {lab_pin.sym} 1600.0 0.0 0 0 {name=l7_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MNSHP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840.0 -30.0 1860.0 -50.0 {lab=clk}
C {lab_pin.sym} 1860.0 -50.0 0 0 {name=l8_0 sig_type=std_logic lab=clk}
N 1800.0 0.0 1780.0 0.0 {lab=so}
C {lab_pin.sym} 1780.0 0.0 0 1 {name=l8_1 sig_type=std_logic lab=so}
N 1840.0 30.0 1860.0 50.0 {lab=vss}
C {lab_pin.sym} 1860.0 50.0 0 0 {name=l8_2 sig_type=std_logic lab=vss}
N 1840.0 0.0 1860.0 0.0 {lab=vss}
C {lab_pin.sym} 1860.0 0.0 0 0 {name=l8_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPSHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20.0 250.0 40.0 270.0 {lab=clk}
C {lab_pin.sym} 40.0 270.0 0 0 {name=l9_0 sig_type=std_logic lab=clk}
N -20.0 220.0 -40.0 220.0 {lab=so}
C {lab_pin.sym} -40.0 220.0 0 1 {name=l9_1 sig_type=std_logic lab=so}
N 20.0 190.0 40.0 170.0 {lab=vdd}
C {lab_pin.sym} 40.0 170.0 0 0 {name=l9_2 sig_type=std_logic lab=vdd}
N 20.0 220.0 40.0 220.0 {lab=vdd}
C {lab_pin.sym} 40.0 220.0 0 0 {name=l9_3 sig_type=std_logic lab=vdd}
C {tspc_div2.sym} 260 220 0 0 {name=xff1}
N 160.0 220.0 140.0 220.0 {lab=clk}
C {lab_pin.sym} 140.0 220.0 0 1 {name=l10_0 sig_type=std_logic lab=clk}
N 360.0 220.0 380.0 220.0 {lab=q1}
C {lab_pin.sym} 380.0 220.0 0 0 {name=l10_1 sig_type=std_logic lab=q1}
N 360.0 240.0 380.0 260.0 {lab=vdd}
C {lab_pin.sym} 380.0 260.0 0 0 {name=l10_2 sig_type=std_logic lab=vdd}
N 360.0 260.0 380.0 280.0 {lab=vss}
C {lab_pin.sym} 380.0 280.0 0 0 {name=l10_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MNMID l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540.0 190.0 560.0 170.0 {lab=clk2}
C {lab_pin.sym} 560.0 170.0 0 0 {name=l11_0 sig_type=std_logic lab=clk2}
N 500.0 220.0 480.0 220.0 {lab=q1}
C {lab_pin.sym} 480.0 220.0 0 1 {name=l11_1 sig_type=std_logic lab=q1}
N 540.0 250.0 560.0 270.0 {lab=vss}
C {lab_pin.sym} 560.0 270.0 0 0 {name=l11_2 sig_type=std_logic lab=vss}
N 540.0 220.0 560.0 220.0 {lab=vss}
C {lab_pin.sym} 560.0 220.0 0 0 {name=l11_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MPMID l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800.0 250.0 820.0 270.0 {lab=clk2}
C {lab_pin.sym} 820.0 270.0 0 0 {name=l12_0 sig_type=std_logic lab=clk2}
N 760.0 220.0 740.0 220.0 {lab=q1}
C {lab_pin.sym} 740.0 220.0 0 1 {name=l12_1 sig_type=std_logic lab=q1}
N 800.0 190.0 820.0 170.0 {lab=vdd}
C {lab_pin.sym} 820.0 170.0 0 0 {name=l12_2 sig_type=std_logic lab=vdd}
N 800.0 220.0 820.0 220.0 {lab=vdd}
C {lab_pin.sym} 820.0 220.0 0 0 {name=l12_3 sig_type=std_logic lab=vdd}
C {tspc_div2.sym} 1040 220 0 0 {name=xff2}
N 940.0 220.0 920.0 220.0 {lab=clk2}
C {lab_pin.sym} 920.0 220.0 0 1 {name=l13_0 sig_type=std_logic lab=clk2}
N 1140.0 220.0 1160.0 220.0 {lab=q2}
C {lab_pin.sym} 1160.0 220.0 0 0 {name=l13_1 sig_type=std_logic lab=q2}
N 1140.0 240.0 1160.0 260.0 {lab=vdd}
C {lab_pin.sym} 1160.0 260.0 0 0 {name=l13_2 sig_type=std_logic lab=vdd}
N 1140.0 260.0 1160.0 280.0 {lab=vss}
C {lab_pin.sym} 1160.0 280.0 0 0 {name=l13_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MNOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320.0 190.0 1340.0 170.0 {lab=out}
C {lab_pin.sym} 1340.0 170.0 0 0 {name=l14_0 sig_type=std_logic lab=out}
N 1280.0 220.0 1260.0 220.0 {lab=q2}
C {lab_pin.sym} 1260.0 220.0 0 1 {name=l14_1 sig_type=std_logic lab=q2}
N 1320.0 250.0 1340.0 270.0 {lab=vss}
C {lab_pin.sym} 1340.0 270.0 0 0 {name=l14_2 sig_type=std_logic lab=vss}
N 1320.0 220.0 1340.0 220.0 {lab=vss}
C {lab_pin.sym} 1340.0 220.0 0 0 {name=l14_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=MPOUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580.0 250.0 1600.0 270.0 {lab=out}
C {lab_pin.sym} 1600.0 270.0 0 0 {name=l15_0 sig_type=std_logic lab=out}
N 1540.0 220.0 1520.0 220.0 {lab=q2}
C {lab_pin.sym} 1520.0 220.0 0 1 {name=l15_1 sig_type=std_logic lab=q2}
N 1580.0 190.0 1600.0 170.0 {lab=vdd}
C {lab_pin.sym} 1600.0 170.0 0 0 {name=l15_2 sig_type=std_logic lab=vdd}
N 1580.0 220.0 1600.0 220.0 {lab=vdd}
C {lab_pin.sym} 1600.0 220.0 0 0 {name=l15_3 sig_type=std_logic lab=vdd}
