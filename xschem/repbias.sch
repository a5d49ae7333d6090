v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias (regulated-cascode diode): MREF (gate vbp) and cascode MC carry the reference current sunk at vbp by the trim DAC and the V-to-I; the OTA drives MC's gate so that MREF's drain x equals the ring rail vr. MREF and the ring sources then share Vgs and Vds: the ring current is 16 x the reference at any VDD} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=vbn}
C {ipin.sym} -300 30 0 0 {name=p1 lab=vr}
C {iopin.sym} -300 60 0 0 {name=p2 lab=vbp}
C {opin.sym} -300 90 0 0 {name=p3 lab=x}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREF l=0.2u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20.0 30.0 40.0 50.0 {lab=x}
C {lab_pin.sym} 40.0 50.0 0 0 {name=l1_0 sig_type=std_logic lab=x}
N -20.0 0.0 -40.0 0.0 {lab=vbp}
C {lab_pin.sym} -40.0 0.0 0 1 {name=l1_1 sig_type=std_logic lab=vbp}
N 20.0 -30.0 40.0 -50.0 {lab=vdd}
C {lab_pin.sym} 40.0 -50.0 0 0 {name=l1_2 sig_type=std_logic lab=vdd}
N 20.0 0.0 40.0 0.0 {lab=vdd}
C {lab_pin.sym} 40.0 0.0 0 0 {name=l1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MC l=0.13u w=26u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280.0 30.0 300.0 50.0 {lab=vbp}
C {lab_pin.sym} 300.0 50.0 0 0 {name=l2_0 sig_type=std_logic lab=vbp}
N 240.0 0.0 220.0 0.0 {lab=gc}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l2_1 sig_type=std_logic lab=gc}
N 280.0 -30.0 300.0 -50.0 {lab=x}
C {lab_pin.sym} 300.0 -50.0 0 0 {name=l2_2 sig_type=std_logic lab=x}
N 280.0 0.0 300.0 0.0 {lab=vdd}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MIA l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540.0 -30.0 560.0 -50.0 {lab=da}
C {lab_pin.sym} 560.0 -50.0 0 0 {name=l3_0 sig_type=std_logic lab=da}
N 500.0 0.0 480.0 0.0 {lab=vr}
C {lab_pin.sym} 480.0 0.0 0 1 {name=l3_1 sig_type=std_logic lab=vr}
N 540.0 30.0 560.0 50.0 {lab=tl}
C {lab_pin.sym} 560.0 50.0 0 0 {name=l3_2 sig_type=std_logic lab=tl}
N 540.0 0.0 560.0 0.0 {lab=vss}
C {lab_pin.sym} 560.0 0.0 0 0 {name=l3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MIB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800.0 -30.0 820.0 -50.0 {lab=gc}
C {lab_pin.sym} 820.0 -50.0 0 0 {name=l4_0 sig_type=std_logic lab=gc}
N 760.0 0.0 740.0 0.0 {lab=x}
C {lab_pin.sym} 740.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=x}
N 800.0 30.0 820.0 50.0 {lab=tl}
C {lab_pin.sym} 820.0 50.0 0 0 {name=l4_2 sig_type=std_logic lab=tl}
N 800.0 0.0 820.0 0.0 {lab=vss}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MLA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060.0 30.0 1080.0 50.0 {lab=da}
C {lab_pin.sym} 1080.0 50.0 0 0 {name=l5_0 sig_type=std_logic lab=da}
N 1020.0 0.0 1000.0 0.0 {lab=da}
C {lab_pin.sym} 1000.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=da}
N 1060.0 -30.0 1080.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1080.0 -50.0 0 0 {name=l5_2 sig_type=std_logic lab=vdd}
N 1060.0 0.0 1080.0 0.0 {lab=vdd}
C {lab_pin.sym} 1080.0 0.0 0 0 {name=l5_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MLB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320.0 30.0 1340.0 50.0 {lab=gc}
C {lab_pin.sym} 1340.0 50.0 0 0 {name=l6_0 sig_type=std_logic lab=gc}
N 1280.0 0.0 1260.0 0.0 {lab=da}
C {lab_pin.sym} 1260.0 0.0 0 1 {name=l6_1 sig_type=std_logic lab=da}
N 1320.0 -30.0 1340.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1340.0 -50.0 0 0 {name=l6_2 sig_type=std_logic lab=vdd}
N 1320.0 0.0 1340.0 0.0 {lab=vdd}
C {lab_pin.sym} 1340.0 0.0 0 0 {name=l6_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MTL l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580.0 -30.0 1600.0 -50.0 {lab=tl}
C {lab_pin.sym} 1600.0 -50.0 0 0 {name=l7_0 sig_type=std_logic lab=tl}
N 1540.0 0.0 1520.0 0.0 {lab=vbn}
C {lab_pin.sym} 1520.0 0.0 0 1 {name=l7_1 sig_type=std_logic lab=vbn}
N 1580.0 30.0 1600.0 50.0 {lab=vss}
C {lab_pin.sym} 1600.0 50.0 0 0 {name=l7_2 sig_type=std_logic lab=vss}
N 1580.0 0.0 1600.0 0.0 {lab=vss}
C {lab_pin.sym} 1600.0 0.0 0 0 {name=l7_3 sig_type=std_logic lab=vss}
