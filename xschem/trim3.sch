v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Revision-3 coarse trim: 4-bit binary current DAC sinking from the diode node; unit = vref's vbn mirror; base nbase units + 1, 2, 4, 8 switched units} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=vbn}
C {ipin.sym} -300 30 0 0 {name=p1 lab=vcas}
C {ipin.sym} -300 60 0 0 {name=p2 lab=b0}
C {ipin.sym} -300 90 0 0 {name=p3 lab=b1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=b2}
C {ipin.sym} -300 150 0 0 {name=p5 lab=b3}
C {opin.sym} -300 180 0 0 {name=p6 lab=iout}
C {iopin.sym} -300 210 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCAS l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20.0 -30.0 40.0 -50.0 {lab=iout}
C {lab_pin.sym} 40.0 -50.0 0 0 {name=l1_0 sig_type=std_logic lab=iout}
N -20.0 0.0 -40.0 0.0 {lab=vcas}
C {lab_pin.sym} -40.0 0.0 0 1 {name=l1_1 sig_type=std_logic lab=vcas}
N 20.0 30.0 40.0 50.0 {lab=ic}
C {lab_pin.sym} 40.0 50.0 0 0 {name=l1_2 sig_type=std_logic lab=ic}
N 20.0 0.0 40.0 0.0 {lab=vss}
C {lab_pin.sym} 40.0 0.0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MB l=0.7u w=30.75u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280.0 -30.0 300.0 -50.0 {lab=ic}
C {lab_pin.sym} 300.0 -50.0 0 0 {name=l2_0 sig_type=std_logic lab=ic}
N 240.0 0.0 220.0 0.0 {lab=vbn}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l2_1 sig_type=std_logic lab=vbn}
N 280.0 30.0 300.0 50.0 {lab=vss}
C {lab_pin.sym} 300.0 50.0 0 0 {name=l2_2 sig_type=std_logic lab=vss}
N 280.0 0.0 300.0 0.0 {lab=vss}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=ML0 l=0.7u w=2.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540.0 -30.0 560.0 -50.0 {lab=d0}
C {lab_pin.sym} 560.0 -50.0 0 0 {name=l3_0 sig_type=std_logic lab=d0}
N 500.0 0.0 480.0 0.0 {lab=vbn}
C {lab_pin.sym} 480.0 0.0 0 1 {name=l3_1 sig_type=std_logic lab=vbn}
N 540.0 30.0 560.0 50.0 {lab=vss}
C {lab_pin.sym} 560.0 50.0 0 0 {name=l3_2 sig_type=std_logic lab=vss}
N 540.0 0.0 560.0 0.0 {lab=vss}
C {lab_pin.sym} 560.0 0.0 0 0 {name=l3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MSW0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800.0 -30.0 820.0 -50.0 {lab=ic}
C {lab_pin.sym} 820.0 -50.0 0 0 {name=l4_0 sig_type=std_logic lab=ic}
N 760.0 0.0 740.0 0.0 {lab=b0}
C {lab_pin.sym} 740.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=b0}
N 800.0 30.0 820.0 50.0 {lab=d0}
C {lab_pin.sym} 820.0 50.0 0 0 {name=l4_2 sig_type=std_logic lab=d0}
N 800.0 0.0 820.0 0.0 {lab=vss}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=ML1 l=0.7u w=4.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060.0 -30.0 1080.0 -50.0 {lab=d1}
C {lab_pin.sym} 1080.0 -50.0 0 0 {name=l5_0 sig_type=std_logic lab=d1}
N 1020.0 0.0 1000.0 0.0 {lab=vbn}
C {lab_pin.sym} 1000.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=vbn}
N 1060.0 30.0 1080.0 50.0 {lab=vss}
C {lab_pin.sym} 1080.0 50.0 0 0 {name=l5_2 sig_type=std_logic lab=vss}
N 1060.0 0.0 1080.0 0.0 {lab=vss}
C {lab_pin.sym} 1080.0 0.0 0 0 {name=l5_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MSW1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320.0 -30.0 1340.0 -50.0 {lab=ic}
C {lab_pin.sym} 1340.0 -50.0 0 0 {name=l6_0 sig_type=std_logic lab=ic}
N 1280.0 0.0 1260.0 0.0 {lab=b1}
C {lab_pin.sym} 1260.0 0.0 0 1 {name=l6_1 sig_type=std_logic lab=b1}
N 1320.0 30.0 1340.0 50.0 {lab=d1}
C {lab_pin.sym} 1340.0 50.0 0 0 {name=l6_2 sig_type=std_logic lab=d1}
N 1320.0 0.0 1340.0 0.0 {lab=vss}
C {lab_pin.sym} 1340.0 0.0 0 0 {name=l6_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=ML2 l=0.7u w=8.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580.0 -30.0 1600.0 -50.0 {lab=d2}
C {lab_pin.sym} 1600.0 -50.0 0 0 {name=l7_0 sig_type=std_logic lab=d2}
N 1540.0 0.0 1520.0 0.0 {lab=vbn}
C {lab_pin.sym} 1520.0 0.0 0 1 {name=l7_1 sig_type=std_logic lab=vbn}
N 1580.0 30.0 1600.0 50.0 {lab=vss}
C {lab_pin.sym} 1600.0 50.0 0 0 {name=l7_2 sig_type=std_logic lab=vss}
N 1580.0 0.0 1600.0 0.0 {lab=vss}
C {lab_pin.sym} 1600.0 0.0 0 0 {name=l7_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MSW2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840.0 -30.0 1860.0 -50.0 {lab=ic}
C {lab_pin.sym} 1860.0 -50.0 0 0 {name=l8_0 sig_type=std_logic lab=ic}
N 1800.0 0.0 1780.0 0.0 {lab=b2}
C {lab_pin.sym} 1780.0 0.0 0 1 {name=l8_1 sig_type=std_logic lab=b2}
N 1840.0 30.0 1860.0 50.0 {lab=d2}
C {lab_pin.sym} 1860.0 50.0 0 0 {name=l8_2 sig_type=std_logic lab=d2}
N 1840.0 0.0 1860.0 0.0 {lab=vss}
C {lab_pin.sym} 1860.0 0.0 0 0 {name=l8_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=ML3 l=0.7u w=16.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20.0 190.0 40.0 170.0 {lab=d3}
C {lab_pin.sym} 40.0 170.0 0 0 {name=l9_0 sig_type=std_logic lab=d3}
N -20.0 220.0 -40.0 220.0 {lab=vbn}
C {lab_pin.sym} -40.0 220.0 0 1 {name=l9_1 sig_type=std_logic lab=vbn}
N 20.0 250.0 40.0 270.0 {lab=vss}
C {lab_pin.sym} 40.0 270.0 0 0 {name=l9_2 sig_type=std_logic lab=vss}
N 20.0 220.0 40.0 220.0 {lab=vss}
C {lab_pin.sym} 40.0 220.0 0 0 {name=l9_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MSW3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280.0 190.0 300.0 170.0 {lab=ic}
C {lab_pin.sym} 300.0 170.0 0 0 {name=l10_0 sig_type=std_logic lab=ic}
N 240.0 220.0 220.0 220.0 {lab=b3}
C {lab_pin.sym} 220.0 220.0 0 1 {name=l10_1 sig_type=std_logic lab=b3}
N 280.0 250.0 300.0 270.0 {lab=d3}
C {lab_pin.sym} 300.0 270.0 0 0 {name=l10_2 sig_type=std_logic lab=d3}
N 280.0 220.0 300.0 220.0 {lab=vss}
C {lab_pin.sym} 300.0 220.0 0 0 {name=l10_3 sig_type=std_logic lab=vss}
