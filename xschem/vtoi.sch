v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vtune-to-current: divider Vtune/2, PMOS-input OTA forces it across R_t through MT: I = Vtune/(2 R_t); MOS compensation capacitor MCC} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=vtune}
C {ipin.sym} -300 30 0 0 {name=p1 lab=vbpr}
C {opin.sym} -300 60 0 0 {name=p2 lab=iout}
C {iopin.sym} -300 90 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RD1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0.0 -30.0 0.0 -50.0 {lab=vtune}
C {lab_pin.sym} 0.0 -50.0 0 0 {name=l1_0 sig_type=std_logic lab=vtune}
N 0.0 30.0 0.0 50.0 {lab=vh}
C {lab_pin.sym} 0.0 50.0 0 0 {name=l1_1 sig_type=std_logic lab=vh}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=RD2 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 260.0 -30.0 260.0 -50.0 {lab=vh}
C {lab_pin.sym} 260.0 -50.0 0 0 {name=l2_0 sig_type=std_logic lab=vh}
N 260.0 30.0 260.0 50.0 {lab=vss}
C {lab_pin.sym} 260.0 50.0 0 0 {name=l2_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MTL l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540.0 30.0 560.0 50.0 {lab=tail}
C {lab_pin.sym} 560.0 50.0 0 0 {name=l3_0 sig_type=std_logic lab=tail}
N 500.0 0.0 480.0 0.0 {lab=vbpr}
C {lab_pin.sym} 480.0 0.0 0 1 {name=l3_1 sig_type=std_logic lab=vbpr}
N 540.0 -30.0 560.0 -50.0 {lab=vdd}
C {lab_pin.sym} 560.0 -50.0 0 0 {name=l3_2 sig_type=std_logic lab=vdd}
N 540.0 0.0 560.0 0.0 {lab=vdd}
C {lab_pin.sym} 560.0 0.0 0 0 {name=l3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800.0 30.0 820.0 50.0 {lab=da}
C {lab_pin.sym} 820.0 50.0 0 0 {name=l4_0 sig_type=std_logic lab=da}
N 760.0 0.0 740.0 0.0 {lab=vh}
C {lab_pin.sym} 740.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=vh}
N 800.0 -30.0 820.0 -50.0 {lab=tail}
C {lab_pin.sym} 820.0 -50.0 0 0 {name=l4_2 sig_type=std_logic lab=tail}
N 800.0 0.0 820.0 0.0 {lab=vdd}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060.0 30.0 1080.0 50.0 {lab=og}
C {lab_pin.sym} 1080.0 50.0 0 0 {name=l5_0 sig_type=std_logic lab=og}
N 1020.0 0.0 1000.0 0.0 {lab=st}
C {lab_pin.sym} 1000.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=st}
N 1060.0 -30.0 1080.0 -50.0 {lab=tail}
C {lab_pin.sym} 1080.0 -50.0 0 0 {name=l5_2 sig_type=std_logic lab=tail}
N 1060.0 0.0 1080.0 0.0 {lab=vdd}
C {lab_pin.sym} 1080.0 0.0 0 0 {name=l5_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320.0 -30.0 1340.0 -50.0 {lab=da}
C {lab_pin.sym} 1340.0 -50.0 0 0 {name=l6_0 sig_type=std_logic lab=da}
N 1280.0 0.0 1260.0 0.0 {lab=da}
C {lab_pin.sym} 1260.0 0.0 0 1 {name=l6_1 sig_type=std_logic lab=da}
N 1320.0 30.0 1340.0 50.0 {lab=vss}
C {lab_pin.sym} 1340.0 50.0 0 0 {name=l6_2 sig_type=std_logic lab=vss}
N 1320.0 0.0 1340.0 0.0 {lab=vss}
C {lab_pin.sym} 1340.0 0.0 0 0 {name=l6_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MNB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580.0 -30.0 1600.0 -50.0 {lab=og}
C {lab_pin.sym} 1600.0 -50.0 0 0 {name=l7_0 sig_type=std_logic lab=og}
N 1540.0 0.0 1520.0 0.0 {lab=da}
C {lab_pin.sym} 1520.0 0.0 0 1 {name=l7_1 sig_type=std_logic lab=da}
N 1580.0 30.0 1600.0 50.0 {lab=vss}
C {lab_pin.sym} 1600.0 50.0 0 0 {name=l7_2 sig_type=std_logic lab=vss}
N 1580.0 0.0 1600.0 0.0 {lab=vss}
C {lab_pin.sym} 1600.0 0.0 0 0 {name=l7_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MCC l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840.0 -30.0 1860.0 -50.0 {lab=vss}
C {lab_pin.sym} 1860.0 -50.0 0 0 {name=l8_0 sig_type=std_logic lab=vss}
N 1800.0 0.0 1780.0 0.0 {lab=og}
C {lab_pin.sym} 1780.0 0.0 0 1 {name=l8_1 sig_type=std_logic lab=og}
N 1840.0 30.0 1860.0 50.0 {lab=vss}
C {lab_pin.sym} 1860.0 50.0 0 0 {name=l8_2 sig_type=std_logic lab=vss}
N 1840.0 0.0 1860.0 0.0 {lab=vss}
C {lab_pin.sym} 1860.0 0.0 0 0 {name=l8_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MT l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20.0 190.0 40.0 170.0 {lab=iout}
C {lab_pin.sym} 40.0 170.0 0 0 {name=l9_0 sig_type=std_logic lab=iout}
N -20.0 220.0 -40.0 220.0 {lab=og}
C {lab_pin.sym} -40.0 220.0 0 1 {name=l9_1 sig_type=std_logic lab=og}
N 20.0 250.0 40.0 270.0 {lab=st}
C {lab_pin.sym} 40.0 270.0 0 0 {name=l9_2 sig_type=std_logic lab=st}
N 20.0 220.0 40.0 220.0 {lab=vss}
C {lab_pin.sym} 40.0 220.0 0 0 {name=l9_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 260 220 0 0 {name=RT w=0.5e-6 l=11.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 260.0 190.0 260.0 170.0 {lab=st}
C {lab_pin.sym} 260.0 170.0 0 0 {name=l10_0 sig_type=std_logic lab=st}
N 260.0 250.0 260.0 270.0 {lab=vss}
C {lab_pin.sym} 260.0 270.0 0 0 {name=l10_1 sig_type=std_logic lab=vss}
