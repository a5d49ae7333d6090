v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring VCO core: reference, trim DAC and V-to-I sinking at vbp, replica bias, ring. Test ports: vbp (ring source gate), x (reference drain), vr (ring rail)} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=vtune}
C {ipin.sym} -300 30 0 0 {name=p1 lab=b0}
C {ipin.sym} -300 60 0 0 {name=p2 lab=b1}
C {ipin.sym} -300 90 0 0 {name=p3 lab=b2}
C {ipin.sym} -300 120 0 0 {name=p4 lab=b3}
C {opin.sym} -300 150 0 0 {name=p5 lab=p1}
C {opin.sym} -300 180 0 0 {name=p6 lab=p2}
C {opin.sym} -300 210 0 0 {name=p7 lab=p3}
C {opin.sym} -300 240 0 0 {name=p8 lab=p4}
C {opin.sym} -300 270 0 0 {name=p9 lab=n1}
C {opin.sym} -300 300 0 0 {name=p10 lab=n2}
C {opin.sym} -300 330 0 0 {name=p11 lab=n3}
C {opin.sym} -300 360 0 0 {name=p12 lab=n4}
C {opin.sym} -300 390 0 0 {name=p13 lab=vbp}
C {opin.sym} -300 420 0 0 {name=p14 lab=x}
C {opin.sym} -300 450 0 0 {name=p15 lab=vr}
C {iopin.sym} -300 480 0 0 {name=p16 lab=vdd}
C {iopin.sym} -300 510 0 0 {name=p17 lab=vss}
C {vref.sym} 0 0 0 0 {name=xref}
N 100.0 0.0 120.0 0.0 {lab=vbn}
C {lab_pin.sym} 120.0 0.0 0 0 {name=l1_0 sig_type=std_logic lab=vbn}
N 100.0 20.0 120.0 40.0 {lab=vbpr}
C {lab_pin.sym} 120.0 40.0 0 0 {name=l1_1 sig_type=std_logic lab=vbpr}
N 100.0 40.0 120.0 60.0 {lab=vcas}
C {lab_pin.sym} 120.0 60.0 0 0 {name=l1_2 sig_type=std_logic lab=vcas}
N 100.0 60.0 120.0 80.0 {lab=vdd}
C {lab_pin.sym} 120.0 80.0 0 0 {name=l1_3 sig_type=std_logic lab=vdd}
N 100.0 80.0 120.0 100.0 {lab=vss}
C {lab_pin.sym} 120.0 100.0 0 0 {name=l1_4 sig_type=std_logic lab=vss}
C {trimdac.sym} 260 0 0 0 {name=xdac}
N 160.0 0.0 140.0 0.0 {lab=vbn}
C {lab_pin.sym} 140.0 0.0 0 1 {name=l2_0 sig_type=std_logic lab=vbn}
N 160.0 20.0 140.0 40.0 {lab=vcas}
C {lab_pin.sym} 140.0 40.0 0 1 {name=l2_1 sig_type=std_logic lab=vcas}
N 160.0 40.0 140.0 60.0 {lab=b0}
C {lab_pin.sym} 140.0 60.0 0 1 {name=l2_2 sig_type=std_logic lab=b0}
N 160.0 60.0 140.0 80.0 {lab=b1}
C {lab_pin.sym} 140.0 80.0 0 1 {name=l2_3 sig_type=std_logic lab=b1}
N 160.0 80.0 140.0 100.0 {lab=b2}
C {lab_pin.sym} 140.0 100.0 0 1 {name=l2_4 sig_type=std_logic lab=b2}
N 160.0 100.0 140.0 120.0 {lab=b3}
C {lab_pin.sym} 140.0 120.0 0 1 {name=l2_5 sig_type=std_logic lab=b3}
N 360.0 0.0 380.0 0.0 {lab=vbp}
C {lab_pin.sym} 380.0 0.0 0 0 {name=l2_6 sig_type=std_logic lab=vbp}
N 360.0 20.0 380.0 40.0 {lab=vdd}
C {lab_pin.sym} 380.0 40.0 0 0 {name=l2_7 sig_type=std_logic lab=vdd}
N 360.0 40.0 380.0 60.0 {lab=vss}
C {lab_pin.sym} 380.0 60.0 0 0 {name=l2_8 sig_type=std_logic lab=vss}
C {vtoi.sym} 520 0 0 0 {name=xv2i}
N 420.0 0.0 400.0 0.0 {lab=vtune}
C {lab_pin.sym} 400.0 0.0 0 1 {name=l3_0 sig_type=std_logic lab=vtune}
N 420.0 20.0 400.0 40.0 {lab=vbpr}
C {lab_pin.sym} 400.0 40.0 0 1 {name=l3_1 sig_type=std_logic lab=vbpr}
N 620.0 0.0 640.0 0.0 {lab=vbp}
C {lab_pin.sym} 640.0 0.0 0 0 {name=l3_2 sig_type=std_logic lab=vbp}
N 620.0 20.0 640.0 40.0 {lab=vdd}
C {lab_pin.sym} 640.0 40.0 0 0 {name=l3_3 sig_type=std_logic lab=vdd}
N 620.0 40.0 640.0 60.0 {lab=vss}
C {lab_pin.sym} 640.0 60.0 0 0 {name=l3_4 sig_type=std_logic lab=vss}
C {repbias.sym} 780 0 0 0 {name=xrep}
N 680.0 0.0 660.0 0.0 {lab=vbn}
C {lab_pin.sym} 660.0 0.0 0 1 {name=l4_0 sig_type=std_logic lab=vbn}
N 680.0 20.0 660.0 40.0 {lab=vr}
C {lab_pin.sym} 660.0 40.0 0 1 {name=l4_1 sig_type=std_logic lab=vr}
N 880.0 0.0 900.0 0.0 {lab=vbp}
C {lab_pin.sym} 900.0 0.0 0 0 {name=l4_2 sig_type=std_logic lab=vbp}
N 880.0 20.0 900.0 40.0 {lab=x}
C {lab_pin.sym} 900.0 40.0 0 0 {name=l4_3 sig_type=std_logic lab=x}
N 880.0 40.0 900.0 60.0 {lab=vdd}
C {lab_pin.sym} 900.0 60.0 0 0 {name=l4_4 sig_type=std_logic lab=vdd}
N 880.0 60.0 900.0 80.0 {lab=vss}
C {lab_pin.sym} 900.0 80.0 0 0 {name=l4_5 sig_type=std_logic lab=vss}
C {ring.sym} 1040 0 0 0 {name=xring}
N 940.0 0.0 920.0 0.0 {lab=vbp}
C {lab_pin.sym} 920.0 0.0 0 1 {name=l5_0 sig_type=std_logic lab=vbp}
N 1140.0 0.0 1160.0 0.0 {lab=p1}
C {lab_pin.sym} 1160.0 0.0 0 0 {name=l5_1 sig_type=std_logic lab=p1}
N 1140.0 20.0 1160.0 40.0 {lab=p2}
C {lab_pin.sym} 1160.0 40.0 0 0 {name=l5_2 sig_type=std_logic lab=p2}
N 1140.0 40.0 1160.0 60.0 {lab=p3}
C {lab_pin.sym} 1160.0 60.0 0 0 {name=l5_3 sig_type=std_logic lab=p3}
N 1140.0 60.0 1160.0 80.0 {lab=p4}
C {lab_pin.sym} 1160.0 80.0 0 0 {name=l5_4 sig_type=std_logic lab=p4}
N 1140.0 80.0 1160.0 100.0 {lab=n1}
C {lab_pin.sym} 1160.0 100.0 0 0 {name=l5_5 sig_type=std_logic lab=n1}
N 1140.0 100.0 1160.0 120.0 {lab=n2}
C {lab_pin.sym} 1160.0 120.0 0 0 {name=l5_6 sig_type=std_logic lab=n2}
N 1140.0 120.0 1160.0 140.0 {lab=n3}
C {lab_pin.sym} 1160.0 140.0 0 0 {name=l5_7 sig_type=std_logic lab=n3}
N 1140.0 140.0 1160.0 160.0 {lab=n4}
C {lab_pin.sym} 1160.0 160.0 0 0 {name=l5_8 sig_type=std_logic lab=n4}
N 1140.0 160.0 1160.0 180.0 {lab=vr}
C {lab_pin.sym} 1160.0 180.0 0 0 {name=l5_9 sig_type=std_logic lab=vr}
N 1140.0 180.0 1160.0 200.0 {lab=vdd}
C {lab_pin.sym} 1160.0 200.0 0 0 {name=l5_10 sig_type=std_logic lab=vdd}
N 1140.0 200.0 1160.0 220.0 {lab=vss}
C {lab_pin.sym} 1160.0 220.0 0 0 {name=l5_11 sig_type=std_logic lab=vss}
