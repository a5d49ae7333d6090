v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Revision-3 bias of ring3: reference -> 4-bit trim DAC -> diode + filter -> vbp (the tail gates); the tune path sinks from the rails outside the filter} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=vtune}
C {ipin.sym} -300 30 0 0 {name=p1 lab=b0}
C {ipin.sym} -300 60 0 0 {name=p2 lab=b1}
C {ipin.sym} -300 90 0 0 {name=p3 lab=b2}
C {ipin.sym} -300 120 0 0 {name=p4 lab=b3}
C {ipin.sym} -300 150 0 0 {name=p5 lab=st}
C {ipin.sym} -300 180 0 0 {name=p6 lab=stb}
C {ipin.sym} -300 210 0 0 {name=p7 lab=bst}
C {ipin.sym} -300 240 0 0 {name=p8 lab=en}
C {opin.sym} -300 270 0 0 {name=p9 lab=vbp}
C {iopin.sym} -300 300 0 0 {name=p10 lab=vr1}
C {iopin.sym} -300 330 0 0 {name=p11 lab=vr2}
C {iopin.sym} -300 360 0 0 {name=p12 lab=vr3}
C {iopin.sym} -300 390 0 0 {name=p13 lab=vr4}
C {iopin.sym} -300 420 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 450 0 0 {name=p15 lab=vss}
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
C {trim3.sym} 260 0 0 0 {name=xdac}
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
N 360.0 0.0 380.0 0.0 {lab=vd}
C {lab_pin.sym} 380.0 0.0 0 0 {name=l2_6 sig_type=std_logic lab=vd}
N 360.0 20.0 380.0 40.0 {lab=vdd}
C {lab_pin.sym} 380.0 40.0 0 0 {name=l2_7 sig_type=std_logic lab=vdd}
N 360.0 40.0 380.0 60.0 {lab=vss}
C {lab_pin.sym} 380.0 60.0 0 0 {name=l2_8 sig_type=std_logic lab=vss}
C {filt3.sym} 520 0 0 0 {name=xfilt}
N 420.0 0.0 400.0 0.0 {lab=st}
C {lab_pin.sym} 400.0 0.0 0 1 {name=l3_0 sig_type=std_logic lab=st}
N 420.0 20.0 400.0 40.0 {lab=stb}
C {lab_pin.sym} 400.0 40.0 0 1 {name=l3_1 sig_type=std_logic lab=stb}
N 420.0 40.0 400.0 60.0 {lab=bst}
C {lab_pin.sym} 400.0 60.0 0 1 {name=l3_2 sig_type=std_logic lab=bst}
N 420.0 60.0 400.0 80.0 {lab=en}
C {lab_pin.sym} 400.0 80.0 0 1 {name=l3_3 sig_type=std_logic lab=en}
N 620.0 0.0 640.0 0.0 {lab=vd}
C {lab_pin.sym} 640.0 0.0 0 0 {name=l3_4 sig_type=std_logic lab=vd}
N 620.0 20.0 640.0 40.0 {lab=vbp}
C {lab_pin.sym} 640.0 40.0 0 0 {name=l3_5 sig_type=std_logic lab=vbp}
N 620.0 40.0 640.0 60.0 {lab=vdd}
C {lab_pin.sym} 640.0 60.0 0 0 {name=l3_6 sig_type=std_logic lab=vdd}
N 620.0 60.0 640.0 80.0 {lab=vss}
C {lab_pin.sym} 640.0 80.0 0 0 {name=l3_7 sig_type=std_logic lab=vss}
C {tune3.sym} 780 0 0 0 {name=xtune}
N 680.0 0.0 660.0 0.0 {lab=vtune}
C {lab_pin.sym} 660.0 0.0 0 1 {name=l4_0 sig_type=std_logic lab=vtune}
N 680.0 20.0 660.0 40.0 {lab=vbn}
C {lab_pin.sym} 660.0 40.0 0 1 {name=l4_1 sig_type=std_logic lab=vbn}
N 680.0 40.0 660.0 60.0 {lab=vbpr}
C {lab_pin.sym} 660.0 60.0 0 1 {name=l4_2 sig_type=std_logic lab=vbpr}
N 880.0 0.0 900.0 0.0 {lab=vr1}
C {lab_pin.sym} 900.0 0.0 0 0 {name=l4_3 sig_type=std_logic lab=vr1}
N 880.0 20.0 900.0 40.0 {lab=vr2}
C {lab_pin.sym} 900.0 40.0 0 0 {name=l4_4 sig_type=std_logic lab=vr2}
N 880.0 40.0 900.0 60.0 {lab=vr3}
C {lab_pin.sym} 900.0 60.0 0 0 {name=l4_5 sig_type=std_logic lab=vr3}
N 880.0 60.0 900.0 80.0 {lab=vr4}
C {lab_pin.sym} 900.0 80.0 0 0 {name=l4_6 sig_type=std_logic lab=vr4}
N 880.0 80.0 900.0 100.0 {lab=vdd}
C {lab_pin.sym} 900.0 100.0 0 0 {name=l4_7 sig_type=std_logic lab=vdd}
N 880.0 100.0 900.0 120.0 {lab=vss}
C {lab_pin.sym} 900.0 120.0 0 0 {name=l4_8 sig_type=std_logic lab=vss}
