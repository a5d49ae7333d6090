v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Revision-3 tuning path: OTA (+ = nx, - = vtune) drives g; nx = Vtune on R_t (rppd to vdd); MV and the rail sinks MS1-4 share g: sink = (VDD - Vtune)/R_t per rail} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=vtune}
C {ipin.sym} -300 30 0 0 {name=p1 lab=vbn}
C {ipin.sym} -300 60 0 0 {name=p2 lab=vbpr}
C {iopin.sym} -300 90 0 0 {name=p3 lab=vr1}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vr2}
C {iopin.sym} -300 150 0 0 {name=p5 lab=vr3}
C {iopin.sym} -300 180 0 0 {name=p6 lab=vr4}
C {iopin.sym} -300 210 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20.0 -30.0 40.0 -50.0 {lab=ha}
C {lab_pin.sym} 40.0 -50.0 0 0 {name=l1_0 sig_type=std_logic lab=ha}
N -20.0 0.0 -40.0 0.0 {lab=nx}
C {lab_pin.sym} -40.0 0.0 0 1 {name=l1_1 sig_type=std_logic lab=nx}
N 20.0 30.0 40.0 50.0 {lab=tn}
C {lab_pin.sym} 40.0 50.0 0 0 {name=l1_2 sig_type=std_logic lab=tn}
N 20.0 0.0 40.0 0.0 {lab=vss}
C {lab_pin.sym} 40.0 0.0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280.0 -30.0 300.0 -50.0 {lab=hb}
C {lab_pin.sym} 300.0 -50.0 0 0 {name=l2_0 sig_type=std_logic lab=hb}
N 240.0 0.0 220.0 0.0 {lab=vtune}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l2_1 sig_type=std_logic lab=vtune}
N 280.0 30.0 300.0 50.0 {lab=tn}
C {lab_pin.sym} 300.0 50.0 0 0 {name=l2_2 sig_type=std_logic lab=tn}
N 280.0 0.0 300.0 0.0 {lab=vss}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNT l=0.7u w=2.8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 540.0 -30.0 560.0 -50.0 {lab=tn}
C {lab_pin.sym} 560.0 -50.0 0 0 {name=l3_0 sig_type=std_logic lab=tn}
N 500.0 0.0 480.0 0.0 {lab=vbn}
C {lab_pin.sym} 480.0 0.0 0 1 {name=l3_1 sig_type=std_logic lab=vbn}
N 540.0 30.0 560.0 50.0 {lab=vss}
C {lab_pin.sym} 560.0 50.0 0 0 {name=l3_2 sig_type=std_logic lab=vss}
N 540.0 0.0 560.0 0.0 {lab=vss}
C {lab_pin.sym} 560.0 0.0 0 0 {name=l3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MHA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800.0 30.0 820.0 50.0 {lab=ha}
C {lab_pin.sym} 820.0 50.0 0 0 {name=l4_0 sig_type=std_logic lab=ha}
N 760.0 0.0 740.0 0.0 {lab=ha}
C {lab_pin.sym} 740.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=ha}
N 800.0 -30.0 820.0 -50.0 {lab=vdd}
C {lab_pin.sym} 820.0 -50.0 0 0 {name=l4_2 sig_type=std_logic lab=vdd}
N 800.0 0.0 820.0 0.0 {lab=vdd}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MHB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060.0 30.0 1080.0 50.0 {lab=hb}
C {lab_pin.sym} 1080.0 50.0 0 0 {name=l5_0 sig_type=std_logic lab=hb}
N 1020.0 0.0 1000.0 0.0 {lab=hb}
C {lab_pin.sym} 1000.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=hb}
N 1060.0 -30.0 1080.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1080.0 -50.0 0 0 {name=l5_2 sig_type=std_logic lab=vdd}
N 1060.0 0.0 1080.0 0.0 {lab=vdd}
C {lab_pin.sym} 1080.0 0.0 0 0 {name=l5_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MHAC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320.0 30.0 1340.0 50.0 {lab=g}
C {lab_pin.sym} 1340.0 50.0 0 0 {name=l6_0 sig_type=std_logic lab=g}
N 1280.0 0.0 1260.0 0.0 {lab=ha}
C {lab_pin.sym} 1260.0 0.0 0 1 {name=l6_1 sig_type=std_logic lab=ha}
N 1320.0 -30.0 1340.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1340.0 -50.0 0 0 {name=l6_2 sig_type=std_logic lab=vdd}
N 1320.0 0.0 1340.0 0.0 {lab=vdd}
C {lab_pin.sym} 1340.0 0.0 0 0 {name=l6_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MHBC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580.0 30.0 1600.0 50.0 {lab=kk}
C {lab_pin.sym} 1600.0 50.0 0 0 {name=l7_0 sig_type=std_logic lab=kk}
N 1540.0 0.0 1520.0 0.0 {lab=hb}
C {lab_pin.sym} 1520.0 0.0 0 1 {name=l7_1 sig_type=std_logic lab=hb}
N 1580.0 -30.0 1600.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1600.0 -50.0 0 0 {name=l7_2 sig_type=std_logic lab=vdd}
N 1580.0 0.0 1600.0 0.0 {lab=vdd}
C {lab_pin.sym} 1600.0 0.0 0 0 {name=l7_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MKK l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840.0 -30.0 1860.0 -50.0 {lab=kk}
C {lab_pin.sym} 1860.0 -50.0 0 0 {name=l8_0 sig_type=std_logic lab=kk}
N 1800.0 0.0 1780.0 0.0 {lab=kk}
C {lab_pin.sym} 1780.0 0.0 0 1 {name=l8_1 sig_type=std_logic lab=kk}
N 1840.0 30.0 1860.0 50.0 {lab=vss}
C {lab_pin.sym} 1860.0 50.0 0 0 {name=l8_2 sig_type=std_logic lab=vss}
N 1840.0 0.0 1860.0 0.0 {lab=vss}
C {lab_pin.sym} 1860.0 0.0 0 0 {name=l8_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MKC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20.0 190.0 40.0 170.0 {lab=g}
C {lab_pin.sym} 40.0 170.0 0 0 {name=l9_0 sig_type=std_logic lab=g}
N -20.0 220.0 -40.0 220.0 {lab=kk}
C {lab_pin.sym} -40.0 220.0 0 1 {name=l9_1 sig_type=std_logic lab=kk}
N 20.0 250.0 40.0 270.0 {lab=vss}
C {lab_pin.sym} 40.0 270.0 0 0 {name=l9_2 sig_type=std_logic lab=vss}
N 20.0 220.0 40.0 220.0 {lab=vss}
C {lab_pin.sym} 40.0 220.0 0 0 {name=l9_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MPA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280.0 250.0 300.0 270.0 {lab=la}
C {lab_pin.sym} 300.0 270.0 0 0 {name=l10_0 sig_type=std_logic lab=la}
N 240.0 220.0 220.0 220.0 {lab=nx}
C {lab_pin.sym} 220.0 220.0 0 1 {name=l10_1 sig_type=std_logic lab=nx}
N 280.0 190.0 300.0 170.0 {lab=tp}
C {lab_pin.sym} 300.0 170.0 0 0 {name=l10_2 sig_type=std_logic lab=tp}
N 280.0 220.0 300.0 220.0 {lab=vdd}
C {lab_pin.sym} 300.0 220.0 0 0 {name=l10_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540.0 250.0 560.0 270.0 {lab=lb}
C {lab_pin.sym} 560.0 270.0 0 0 {name=l11_0 sig_type=std_logic lab=lb}
N 500.0 220.0 480.0 220.0 {lab=vtune}
C {lab_pin.sym} 480.0 220.0 0 1 {name=l11_1 sig_type=std_logic lab=vtune}
N 540.0 190.0 560.0 170.0 {lab=tp}
C {lab_pin.sym} 560.0 170.0 0 0 {name=l11_2 sig_type=std_logic lab=tp}
N 540.0 220.0 560.0 220.0 {lab=vdd}
C {lab_pin.sym} 560.0 220.0 0 0 {name=l11_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MPT l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 800.0 250.0 820.0 270.0 {lab=tp}
C {lab_pin.sym} 820.0 270.0 0 0 {name=l12_0 sig_type=std_logic lab=tp}
N 760.0 220.0 740.0 220.0 {lab=vbpr}
C {lab_pin.sym} 740.0 220.0 0 1 {name=l12_1 sig_type=std_logic lab=vbpr}
N 800.0 190.0 820.0 170.0 {lab=vdd}
C {lab_pin.sym} 820.0 170.0 0 0 {name=l12_2 sig_type=std_logic lab=vdd}
N 800.0 220.0 820.0 220.0 {lab=vdd}
C {lab_pin.sym} 820.0 220.0 0 0 {name=l12_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MLA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060.0 190.0 1080.0 170.0 {lab=la}
C {lab_pin.sym} 1080.0 170.0 0 0 {name=l13_0 sig_type=std_logic lab=la}
N 1020.0 220.0 1000.0 220.0 {lab=la}
C {lab_pin.sym} 1000.0 220.0 0 1 {name=l13_1 sig_type=std_logic lab=la}
N 1060.0 250.0 1080.0 270.0 {lab=vss}
C {lab_pin.sym} 1080.0 270.0 0 0 {name=l13_2 sig_type=std_logic lab=vss}
N 1060.0 220.0 1080.0 220.0 {lab=vss}
C {lab_pin.sym} 1080.0 220.0 0 0 {name=l13_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MLB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320.0 190.0 1340.0 170.0 {lab=lb}
C {lab_pin.sym} 1340.0 170.0 0 0 {name=l14_0 sig_type=std_logic lab=lb}
N 1280.0 220.0 1260.0 220.0 {lab=lb}
C {lab_pin.sym} 1260.0 220.0 0 1 {name=l14_1 sig_type=std_logic lab=lb}
N 1320.0 250.0 1340.0 270.0 {lab=vss}
C {lab_pin.sym} 1340.0 270.0 0 0 {name=l14_2 sig_type=std_logic lab=vss}
N 1320.0 220.0 1340.0 220.0 {lab=vss}
C {lab_pin.sym} 1340.0 220.0 0 0 {name=l14_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MLAC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580.0 190.0 1600.0 170.0 {lab=g}
C {lab_pin.sym} 1600.0 170.0 0 0 {name=l15_0 sig_type=std_logic lab=g}
N 1540.0 220.0 1520.0 220.0 {lab=la}
C {lab_pin.sym} 1520.0 220.0 0 1 {name=l15_1 sig_type=std_logic lab=la}
N 1580.0 250.0 1600.0 270.0 {lab=vss}
C {lab_pin.sym} 1600.0 270.0 0 0 {name=l15_2 sig_type=std_logic lab=vss}
N 1580.0 220.0 1600.0 220.0 {lab=vss}
C {lab_pin.sym} 1600.0 220.0 0 0 {name=l15_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MLBC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840.0 190.0 1860.0 170.0 {lab=jj}
C {lab_pin.sym} 1860.0 170.0 0 0 {name=l16_0 sig_type=std_logic lab=jj}
N 1800.0 220.0 1780.0 220.0 {lab=lb}
C {lab_pin.sym} 1780.0 220.0 0 1 {name=l16_1 sig_type=std_logic lab=lb}
N 1840.0 250.0 1860.0 270.0 {lab=vss}
C {lab_pin.sym} 1860.0 270.0 0 0 {name=l16_2 sig_type=std_logic lab=vss}
N 1840.0 220.0 1860.0 220.0 {lab=vss}
C {lab_pin.sym} 1860.0 220.0 0 0 {name=l16_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MJJ l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20.0 470.0 40.0 490.0 {lab=jj}
C {lab_pin.sym} 40.0 490.0 0 0 {name=l17_0 sig_type=std_logic lab=jj}
N -20.0 440.0 -40.0 440.0 {lab=jj}
C {lab_pin.sym} -40.0 440.0 0 1 {name=l17_1 sig_type=std_logic lab=jj}
N 20.0 410.0 40.0 390.0 {lab=vdd}
C {lab_pin.sym} 40.0 390.0 0 0 {name=l17_2 sig_type=std_logic lab=vdd}
N 20.0 440.0 40.0 440.0 {lab=vdd}
C {lab_pin.sym} 40.0 440.0 0 0 {name=l17_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MJC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280.0 470.0 300.0 490.0 {lab=g}
C {lab_pin.sym} 300.0 490.0 0 0 {name=l18_0 sig_type=std_logic lab=g}
N 240.0 440.0 220.0 440.0 {lab=jj}
C {lab_pin.sym} 220.0 440.0 0 1 {name=l18_1 sig_type=std_logic lab=jj}
N 280.0 410.0 300.0 390.0 {lab=vdd}
C {lab_pin.sym} 300.0 390.0 0 0 {name=l18_2 sig_type=std_logic lab=vdd}
N 280.0 440.0 300.0 440.0 {lab=vdd}
C {lab_pin.sym} 300.0 440.0 0 0 {name=l18_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 520 440 0 0 {name=RT w=0.5e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 520.0 410.0 520.0 390.0 {lab=vdd}
C {lab_pin.sym} 520.0 390.0 0 0 {name=l19_0 sig_type=std_logic lab=vdd}
N 520.0 470.0 520.0 490.0 {lab=nx}
C {lab_pin.sym} 520.0 490.0 0 0 {name=l19_1 sig_type=std_logic lab=nx}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MV l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800.0 410.0 820.0 390.0 {lab=nx}
C {lab_pin.sym} 820.0 390.0 0 0 {name=l20_0 sig_type=std_logic lab=nx}
N 760.0 440.0 740.0 440.0 {lab=g}
C {lab_pin.sym} 740.0 440.0 0 1 {name=l20_1 sig_type=std_logic lab=g}
N 800.0 470.0 820.0 490.0 {lab=vss}
C {lab_pin.sym} 820.0 490.0 0 0 {name=l20_2 sig_type=std_logic lab=vss}
N 800.0 440.0 820.0 440.0 {lab=vss}
C {lab_pin.sym} 820.0 440.0 0 0 {name=l20_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MS1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060.0 410.0 1080.0 390.0 {lab=vr1}
C {lab_pin.sym} 1080.0 390.0 0 0 {name=l21_0 sig_type=std_logic lab=vr1}
N 1020.0 440.0 1000.0 440.0 {lab=g}
C {lab_pin.sym} 1000.0 440.0 0 1 {name=l21_1 sig_type=std_logic lab=g}
N 1060.0 470.0 1080.0 490.0 {lab=vss}
C {lab_pin.sym} 1080.0 490.0 0 0 {name=l21_2 sig_type=std_logic lab=vss}
N 1060.0 440.0 1080.0 440.0 {lab=vss}
C {lab_pin.sym} 1080.0 440.0 0 0 {name=l21_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MS2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320.0 410.0 1340.0 390.0 {lab=vr2}
C {lab_pin.sym} 1340.0 390.0 0 0 {name=l22_0 sig_type=std_logic lab=vr2}
N 1280.0 440.0 1260.0 440.0 {lab=g}
C {lab_pin.sym} 1260.0 440.0 0 1 {name=l22_1 sig_type=std_logic lab=g}
N 1320.0 470.0 1340.0 490.0 {lab=vss}
C {lab_pin.sym} 1340.0 490.0 0 0 {name=l22_2 sig_type=std_logic lab=vss}
N 1320.0 440.0 1340.0 440.0 {lab=vss}
C {lab_pin.sym} 1340.0 440.0 0 0 {name=l22_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=MS3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580.0 410.0 1600.0 390.0 {lab=vr3}
C {lab_pin.sym} 1600.0 390.0 0 0 {name=l23_0 sig_type=std_logic lab=vr3}
N 1540.0 440.0 1520.0 440.0 {lab=g}
C {lab_pin.sym} 1520.0 440.0 0 1 {name=l23_1 sig_type=std_logic lab=g}
N 1580.0 470.0 1600.0 490.0 {lab=vss}
C {lab_pin.sym} 1600.0 490.0 0 0 {name=l23_2 sig_type=std_logic lab=vss}
N 1580.0 440.0 1600.0 440.0 {lab=vss}
C {lab_pin.sym} 1600.0 440.0 0 0 {name=l23_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 440 0 0 {name=MS4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840.0 410.0 1860.0 390.0 {lab=vr4}
C {lab_pin.sym} 1860.0 390.0 0 0 {name=l24_0 sig_type=std_logic lab=vr4}
N 1800.0 440.0 1780.0 440.0 {lab=g}
C {lab_pin.sym} 1780.0 440.0 0 1 {name=l24_1 sig_type=std_logic lab=g}
N 1840.0 470.0 1860.0 490.0 {lab=vss}
C {lab_pin.sym} 1860.0 490.0 0 0 {name=l24_2 sig_type=std_logic lab=vss}
N 1840.0 440.0 1860.0 440.0 {lab=vss}
C {lab_pin.sym} 1860.0 440.0 0 0 {name=l24_3 sig_type=std_logic lab=vss}
