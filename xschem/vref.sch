v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased reference I = Vgs(MR1)/R_ref (rhigh), start-up MS1-MS3, supply-pushing compensation (VDD-Vgs)/R_c subtracted 1:ncm from the DAC diode} -300 -200 0 0 0.3 0.3 {}
C {opin.sym} -300 0 0 0 {name=p0 lab=vbn}
C {opin.sym} -300 30 0 0 {name=p1 lab=vbpr}
C {opin.sym} -300 60 0 0 {name=p2 lab=y}
C {iopin.sym} -300 90 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20.0 -30.0 40.0 -50.0 {lab=y}
C {lab_pin.sym} 40.0 -50.0 0 0 {name=l1_0 sig_type=std_logic lab=y}
N -20.0 0.0 -40.0 0.0 {lab=x}
C {lab_pin.sym} -40.0 0.0 0 1 {name=l1_1 sig_type=std_logic lab=x}
N 20.0 30.0 40.0 50.0 {lab=vss}
C {lab_pin.sym} 40.0 50.0 0 0 {name=l1_2 sig_type=std_logic lab=vss}
N 20.0 0.0 40.0 0.0 {lab=vss}
C {lab_pin.sym} 40.0 0.0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MR2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280.0 -30.0 300.0 -50.0 {lab=vbpr}
C {lab_pin.sym} 300.0 -50.0 0 0 {name=l2_0 sig_type=std_logic lab=vbpr}
N 240.0 0.0 220.0 0.0 {lab=y}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l2_1 sig_type=std_logic lab=y}
N 280.0 30.0 300.0 50.0 {lab=x}
C {lab_pin.sym} 300.0 50.0 0 0 {name=l2_2 sig_type=std_logic lab=x}
N 280.0 0.0 300.0 0.0 {lab=vss}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 520 0 0 0 {name=RREF w=0.5e-6 l=16e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 520.0 -30.0 520.0 -50.0 {lab=x}
C {lab_pin.sym} 520.0 -50.0 0 0 {name=l3_0 sig_type=std_logic lab=x}
N 520.0 30.0 520.0 50.0 {lab=vss}
C {lab_pin.sym} 520.0 50.0 0 0 {name=l3_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800.0 30.0 820.0 50.0 {lab=vbpr}
C {lab_pin.sym} 820.0 50.0 0 0 {name=l4_0 sig_type=std_logic lab=vbpr}
N 760.0 0.0 740.0 0.0 {lab=vbpr}
C {lab_pin.sym} 740.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=vbpr}
N 800.0 -30.0 820.0 -50.0 {lab=vdd}
C {lab_pin.sym} 820.0 -50.0 0 0 {name=l4_2 sig_type=std_logic lab=vdd}
N 800.0 0.0 820.0 0.0 {lab=vdd}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060.0 30.0 1080.0 50.0 {lab=y}
C {lab_pin.sym} 1080.0 50.0 0 0 {name=l5_0 sig_type=std_logic lab=y}
N 1020.0 0.0 1000.0 0.0 {lab=vbpr}
C {lab_pin.sym} 1000.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=vbpr}
N 1060.0 -30.0 1080.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1080.0 -50.0 0 0 {name=l5_2 sig_type=std_logic lab=vdd}
N 1060.0 0.0 1080.0 0.0 {lab=vdd}
C {lab_pin.sym} 1080.0 0.0 0 0 {name=l5_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320.0 30.0 1340.0 50.0 {lab=vbn}
C {lab_pin.sym} 1340.0 50.0 0 0 {name=l6_0 sig_type=std_logic lab=vbn}
N 1280.0 0.0 1260.0 0.0 {lab=vbpr}
C {lab_pin.sym} 1260.0 0.0 0 1 {name=l6_1 sig_type=std_logic lab=vbpr}
N 1320.0 -30.0 1340.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1340.0 -50.0 0 0 {name=l6_2 sig_type=std_logic lab=vdd}
N 1320.0 0.0 1340.0 0.0 {lab=vdd}
C {lab_pin.sym} 1340.0 0.0 0 0 {name=l6_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MND l=0.7u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580.0 -30.0 1600.0 -50.0 {lab=vbn}
C {lab_pin.sym} 1600.0 -50.0 0 0 {name=l7_0 sig_type=std_logic lab=vbn}
N 1540.0 0.0 1520.0 0.0 {lab=vbn}
C {lab_pin.sym} 1520.0 0.0 0 1 {name=l7_1 sig_type=std_logic lab=vbn}
N 1580.0 30.0 1600.0 50.0 {lab=vss}
C {lab_pin.sym} 1600.0 50.0 0 0 {name=l7_2 sig_type=std_logic lab=vss}
N 1580.0 0.0 1600.0 0.0 {lab=vss}
C {lab_pin.sym} 1600.0 0.0 0 0 {name=l7_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1820 0 0 0 {name=RC w=0.5e-6 l=35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1820.0 -30.0 1820.0 -50.0 {lab=vdd}
C {lab_pin.sym} 1820.0 -50.0 0 0 {name=l8_0 sig_type=std_logic lab=vdd}
N 1820.0 30.0 1820.0 50.0 {lab=nc}
C {lab_pin.sym} 1820.0 50.0 0 0 {name=l8_1 sig_type=std_logic lab=nc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNC1 l=0.7u w=0.7u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 20.0 190.0 40.0 170.0 {lab=nc}
C {lab_pin.sym} 40.0 170.0 0 0 {name=l9_0 sig_type=std_logic lab=nc}
N -20.0 220.0 -40.0 220.0 {lab=nc}
C {lab_pin.sym} -40.0 220.0 0 1 {name=l9_1 sig_type=std_logic lab=nc}
N 20.0 250.0 40.0 270.0 {lab=vss}
C {lab_pin.sym} 40.0 270.0 0 0 {name=l9_2 sig_type=std_logic lab=vss}
N 20.0 220.0 40.0 220.0 {lab=vss}
C {lab_pin.sym} 40.0 220.0 0 0 {name=l9_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MNC2 l=0.7u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280.0 190.0 300.0 170.0 {lab=vbn}
C {lab_pin.sym} 300.0 170.0 0 0 {name=l10_0 sig_type=std_logic lab=vbn}
N 240.0 220.0 220.0 220.0 {lab=nc}
C {lab_pin.sym} 220.0 220.0 0 1 {name=l10_1 sig_type=std_logic lab=nc}
N 280.0 250.0 300.0 270.0 {lab=vss}
C {lab_pin.sym} 300.0 270.0 0 0 {name=l10_2 sig_type=std_logic lab=vss}
N 280.0 220.0 300.0 220.0 {lab=vss}
C {lab_pin.sym} 300.0 220.0 0 0 {name=l10_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MS3 l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540.0 250.0 560.0 270.0 {lab=s}
C {lab_pin.sym} 560.0 270.0 0 0 {name=l11_0 sig_type=std_logic lab=s}
N 500.0 220.0 480.0 220.0 {lab=vss}
C {lab_pin.sym} 480.0 220.0 0 1 {name=l11_1 sig_type=std_logic lab=vss}
N 540.0 190.0 560.0 170.0 {lab=vdd}
C {lab_pin.sym} 560.0 170.0 0 0 {name=l11_2 sig_type=std_logic lab=vdd}
N 540.0 220.0 560.0 220.0 {lab=vdd}
C {lab_pin.sym} 560.0 220.0 0 0 {name=l11_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800.0 190.0 820.0 170.0 {lab=s}
C {lab_pin.sym} 820.0 170.0 0 0 {name=l12_0 sig_type=std_logic lab=s}
N 760.0 220.0 740.0 220.0 {lab=y}
C {lab_pin.sym} 740.0 220.0 0 1 {name=l12_1 sig_type=std_logic lab=y}
N 800.0 250.0 820.0 270.0 {lab=vss}
C {lab_pin.sym} 820.0 270.0 0 0 {name=l12_2 sig_type=std_logic lab=vss}
N 800.0 220.0 820.0 220.0 {lab=vss}
C {lab_pin.sym} 820.0 220.0 0 0 {name=l12_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060.0 190.0 1080.0 170.0 {lab=vbpr}
C {lab_pin.sym} 1080.0 170.0 0 0 {name=l13_0 sig_type=std_logic lab=vbpr}
N 1020.0 220.0 1000.0 220.0 {lab=s}
C {lab_pin.sym} 1000.0 220.0 0 1 {name=l13_1 sig_type=std_logic lab=s}
N 1060.0 250.0 1080.0 270.0 {lab=vss}
C {lab_pin.sym} 1080.0 270.0 0 0 {name=l13_2 sig_type=std_logic lab=vss}
N 1060.0 220.0 1080.0 220.0 {lab=vss}
C {lab_pin.sym} 1080.0 220.0 0 0 {name=l13_3 sig_type=std_logic lab=vss}
