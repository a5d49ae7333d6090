v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Revision-3 delay stage: main inverters (inp->outn, inn->outp), negative-skew feed-forward inverters from two stages back (skp->outn, skn->outp), cross-coupled latch; its own PMOS tail MT (gate vbp) feeds this stage's rail vr; PMOS bulks at vdd} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p1 lab=inn}
C {ipin.sym} -300 60 0 0 {name=p2 lab=skp}
C {ipin.sym} -300 90 0 0 {name=p3 lab=skn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vbp}
C {opin.sym} -300 150 0 0 {name=p5 lab=outp}
C {opin.sym} -300 180 0 0 {name=p6 lab=outn}
C {iopin.sym} -300 210 0 0 {name=p7 lab=vr}
C {iopin.sym} -300 240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 270 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=0.5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20.0 30.0 40.0 50.0 {lab=vr}
C {lab_pin.sym} 40.0 50.0 0 0 {name=l1_0 sig_type=std_logic lab=vr}
N -20.0 0.0 -40.0 0.0 {lab=vbp}
C {lab_pin.sym} -40.0 0.0 0 1 {name=l1_1 sig_type=std_logic lab=vbp}
N 20.0 -30.0 40.0 -50.0 {lab=vdd}
C {lab_pin.sym} 40.0 -50.0 0 0 {name=l1_2 sig_type=std_logic lab=vdd}
N 20.0 0.0 40.0 0.0 {lab=vdd}
C {lab_pin.sym} 40.0 0.0 0 0 {name=l1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280.0 -30.0 300.0 -50.0 {lab=outn}
C {lab_pin.sym} 300.0 -50.0 0 0 {name=l2_0 sig_type=std_logic lab=outn}
N 240.0 0.0 220.0 0.0 {lab=inp}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l2_1 sig_type=std_logic lab=inp}
N 280.0 30.0 300.0 50.0 {lab=vss}
C {lab_pin.sym} 300.0 50.0 0 0 {name=l2_2 sig_type=std_logic lab=vss}
N 280.0 0.0 300.0 0.0 {lab=vss}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP1 l=0.13u w=3.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540.0 30.0 560.0 50.0 {lab=outn}
C {lab_pin.sym} 560.0 50.0 0 0 {name=l3_0 sig_type=std_logic lab=outn}
N 500.0 0.0 480.0 0.0 {lab=inp}
C {lab_pin.sym} 480.0 0.0 0 1 {name=l3_1 sig_type=std_logic lab=inp}
N 540.0 -30.0 560.0 -50.0 {lab=vr}
C {lab_pin.sym} 560.0 -50.0 0 0 {name=l3_2 sig_type=std_logic lab=vr}
N 540.0 0.0 560.0 0.0 {lab=vdd}
C {lab_pin.sym} 560.0 0.0 0 0 {name=l3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800.0 -30.0 820.0 -50.0 {lab=outp}
C {lab_pin.sym} 820.0 -50.0 0 0 {name=l4_0 sig_type=std_logic lab=outp}
N 760.0 0.0 740.0 0.0 {lab=inn}
C {lab_pin.sym} 740.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=inn}
N 800.0 30.0 820.0 50.0 {lab=vss}
C {lab_pin.sym} 820.0 50.0 0 0 {name=l4_2 sig_type=std_logic lab=vss}
N 800.0 0.0 820.0 0.0 {lab=vss}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2 l=0.13u w=3.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060.0 30.0 1080.0 50.0 {lab=outp}
C {lab_pin.sym} 1080.0 50.0 0 0 {name=l5_0 sig_type=std_logic lab=outp}
N 1020.0 0.0 1000.0 0.0 {lab=inn}
C {lab_pin.sym} 1000.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=inn}
N 1060.0 -30.0 1080.0 -50.0 {lab=vr}
C {lab_pin.sym} 1080.0 -50.0 0 0 {name=l5_2 sig_type=std_logic lab=vr}
N 1060.0 0.0 1080.0 0.0 {lab=vdd}
C {lab_pin.sym} 1080.0 0.0 0 0 {name=l5_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN3 l=0.15u w=2.88u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320.0 -30.0 1340.0 -50.0 {lab=outn}
C {lab_pin.sym} 1340.0 -50.0 0 0 {name=l6_0 sig_type=std_logic lab=outn}
N 1280.0 0.0 1260.0 0.0 {lab=skp}
C {lab_pin.sym} 1260.0 0.0 0 1 {name=l6_1 sig_type=std_logic lab=skp}
N 1320.0 30.0 1340.0 50.0 {lab=vss}
C {lab_pin.sym} 1340.0 50.0 0 0 {name=l6_2 sig_type=std_logic lab=vss}
N 1320.0 0.0 1340.0 0.0 {lab=vss}
C {lab_pin.sym} 1340.0 0.0 0 0 {name=l6_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MP3 l=0.15u w=4.38u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580.0 30.0 1600.0 50.0 {lab=outn}
C {lab_pin.sym} 1600.0 50.0 0 0 {name=l7_0 sig_type=std_logic lab=outn}
N 1540.0 0.0 1520.0 0.0 {lab=skp}
C {lab_pin.sym} 1520.0 0.0 0 1 {name=l7_1 sig_type=std_logic lab=skp}
N 1580.0 -30.0 1600.0 -50.0 {lab=vr}
C {lab_pin.sym} 1600.0 -50.0 0 0 {name=l7_2 sig_type=std_logic lab=vr}
N 1580.0 0.0 1600.0 0.0 {lab=vdd}
C {lab_pin.sym} 1600.0 0.0 0 0 {name=l7_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MN4 l=0.15u w=2.88u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840.0 -30.0 1860.0 -50.0 {lab=outp}
C {lab_pin.sym} 1860.0 -50.0 0 0 {name=l8_0 sig_type=std_logic lab=outp}
N 1800.0 0.0 1780.0 0.0 {lab=skn}
C {lab_pin.sym} 1780.0 0.0 0 1 {name=l8_1 sig_type=std_logic lab=skn}
N 1840.0 30.0 1860.0 50.0 {lab=vss}
C {lab_pin.sym} 1860.0 50.0 0 0 {name=l8_2 sig_type=std_logic lab=vss}
N 1840.0 0.0 1860.0 0.0 {lab=vss}
C {lab_pin.sym} 1860.0 0.0 0 0 {name=l8_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MP4 l=0.15u w=4.38u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20.0 250.0 40.0 270.0 {lab=outp}
C {lab_pin.sym} 40.0 270.0 0 0 {name=l9_0 sig_type=std_logic lab=outp}
N -20.0 220.0 -40.0 220.0 {lab=skn}
C {lab_pin.sym} -40.0 220.0 0 1 {name=l9_1 sig_type=std_logic lab=skn}
N 20.0 190.0 40.0 170.0 {lab=vr}
C {lab_pin.sym} 40.0 170.0 0 0 {name=l9_2 sig_type=std_logic lab=vr}
N 20.0 220.0 40.0 220.0 {lab=vdd}
C {lab_pin.sym} 40.0 220.0 0 0 {name=l9_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MN5 l=0.15u w=0.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280.0 190.0 300.0 170.0 {lab=outn}
C {lab_pin.sym} 300.0 170.0 0 0 {name=l10_0 sig_type=std_logic lab=outn}
N 240.0 220.0 220.0 220.0 {lab=outp}
C {lab_pin.sym} 220.0 220.0 0 1 {name=l10_1 sig_type=std_logic lab=outp}
N 280.0 250.0 300.0 270.0 {lab=vss}
C {lab_pin.sym} 300.0 270.0 0 0 {name=l10_2 sig_type=std_logic lab=vss}
N 280.0 220.0 300.0 220.0 {lab=vss}
C {lab_pin.sym} 300.0 220.0 0 0 {name=l10_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MP5 l=0.15u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540.0 250.0 560.0 270.0 {lab=outn}
C {lab_pin.sym} 560.0 270.0 0 0 {name=l11_0 sig_type=std_logic lab=outn}
N 500.0 220.0 480.0 220.0 {lab=outp}
C {lab_pin.sym} 480.0 220.0 0 1 {name=l11_1 sig_type=std_logic lab=outp}
N 540.0 190.0 560.0 170.0 {lab=vr}
C {lab_pin.sym} 560.0 170.0 0 0 {name=l11_2 sig_type=std_logic lab=vr}
N 540.0 220.0 560.0 220.0 {lab=vdd}
C {lab_pin.sym} 560.0 220.0 0 0 {name=l11_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MN6 l=0.15u w=0.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800.0 190.0 820.0 170.0 {lab=outp}
C {lab_pin.sym} 820.0 170.0 0 0 {name=l12_0 sig_type=std_logic lab=outp}
N 760.0 220.0 740.0 220.0 {lab=outn}
C {lab_pin.sym} 740.0 220.0 0 1 {name=l12_1 sig_type=std_logic lab=outn}
N 800.0 250.0 820.0 270.0 {lab=vss}
C {lab_pin.sym} 820.0 270.0 0 0 {name=l12_2 sig_type=std_logic lab=vss}
N 800.0 220.0 820.0 220.0 {lab=vss}
C {lab_pin.sym} 820.0 220.0 0 0 {name=l12_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MP6 l=0.15u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060.0 250.0 1080.0 270.0 {lab=outp}
C {lab_pin.sym} 1080.0 270.0 0 0 {name=l13_0 sig_type=std_logic lab=outp}
N 1020.0 220.0 1000.0 220.0 {lab=outn}
C {lab_pin.sym} 1000.0 220.0 0 1 {name=l13_1 sig_type=std_logic lab=outn}
N 1060.0 190.0 1080.0 170.0 {lab=vr}
C {lab_pin.sym} 1080.0 170.0 0 0 {name=l13_2 sig_type=std_logic lab=vr}
N 1060.0 220.0 1080.0 220.0 {lab=vdd}
C {lab_pin.sym} 1080.0 220.0 0 0 {name=l13_3 sig_type=std_logic lab=vdd}
