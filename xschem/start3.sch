v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Revision-3 start sequencer (kit standard cells): ripple counter q0..q6 on ck (gated off by q6), reset by en low; boost until q2 first rises, SB closed until q6 rises} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=en}
C {ipin.sym} -300 30 0 0 {name=p1 lab=ck}
C {opin.sym} -300 60 0 0 {name=p2 lab=st}
C {opin.sym} -300 90 0 0 {name=p3 lab=stb}
C {opin.sym} -300 120 0 0 {name=p4 lab=bst}
C {iopin.sym} -300 150 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 0 0 0 {name=XG VDD=vdd VSS=vss prefix=sg13g2_}
N -60.0 -20.0 -80.0 -40.0 {lab=ck}
C {lab_pin.sym} -80.0 -40.0 0 1 {name=l1_0 sig_type=std_logic lab=ck}
N -60.0 20.0 -80.0 40.0 {lab=q6}
C {lab_pin.sym} -80.0 40.0 0 1 {name=l1_1 sig_type=std_logic lab=q6}
N 60.0 0.0 80.0 0.0 {lab=ckg}
C {lab_pin.sym} 80.0 0.0 0 0 {name=l1_2 sig_type=std_logic lab=ckg}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 260 0 0 0 {name=XF0 VDD=vdd VSS=vss prefix=sg13g2_}
N 170.0 -20.0 150.0 -40.0 {lab=ckg}
C {lab_pin.sym} 150.0 -40.0 0 1 {name=l2_0 sig_type=std_logic lab=ckg}
N 170.0 0.0 150.0 0.0 {lab=qn0}
C {lab_pin.sym} 150.0 0.0 0 1 {name=l2_1 sig_type=std_logic lab=qn0}
N 170.0 20.0 150.0 40.0 {lab=en}
C {lab_pin.sym} 150.0 40.0 0 1 {name=l2_2 sig_type=std_logic lab=en}
N 350.0 -20.0 370.0 -40.0 {lab=q0}
C {lab_pin.sym} 370.0 -40.0 0 0 {name=l2_3 sig_type=std_logic lab=q0}
N 350.0 0.0 370.0 0.0 {lab=qn0}
C {lab_pin.sym} 370.0 0.0 0 0 {name=l2_4 sig_type=std_logic lab=qn0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 0 0 0 {name=XF1 VDD=vdd VSS=vss prefix=sg13g2_}
N 430.0 -20.0 410.0 -40.0 {lab=qn0}
C {lab_pin.sym} 410.0 -40.0 0 1 {name=l3_0 sig_type=std_logic lab=qn0}
N 430.0 0.0 410.0 0.0 {lab=qn1}
C {lab_pin.sym} 410.0 0.0 0 1 {name=l3_1 sig_type=std_logic lab=qn1}
N 430.0 20.0 410.0 40.0 {lab=en}
C {lab_pin.sym} 410.0 40.0 0 1 {name=l3_2 sig_type=std_logic lab=en}
N 610.0 -20.0 630.0 -40.0 {lab=q1}
C {lab_pin.sym} 630.0 -40.0 0 0 {name=l3_3 sig_type=std_logic lab=q1}
N 610.0 0.0 630.0 0.0 {lab=qn1}
C {lab_pin.sym} 630.0 0.0 0 0 {name=l3_4 sig_type=std_logic lab=qn1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 780 0 0 0 {name=XF2 VDD=vdd VSS=vss prefix=sg13g2_}
N 690.0 -20.0 670.0 -40.0 {lab=qn1}
C {lab_pin.sym} 670.0 -40.0 0 1 {name=l4_0 sig_type=std_logic lab=qn1}
N 690.0 0.0 670.0 0.0 {lab=qn2}
C {lab_pin.sym} 670.0 0.0 0 1 {name=l4_1 sig_type=std_logic lab=qn2}
N 690.0 20.0 670.0 40.0 {lab=en}
C {lab_pin.sym} 670.0 40.0 0 1 {name=l4_2 sig_type=std_logic lab=en}
N 870.0 -20.0 890.0 -40.0 {lab=q2}
C {lab_pin.sym} 890.0 -40.0 0 0 {name=l4_3 sig_type=std_logic lab=q2}
N 870.0 0.0 890.0 0.0 {lab=qn2}
C {lab_pin.sym} 890.0 0.0 0 0 {name=l4_4 sig_type=std_logic lab=qn2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1040 0 0 0 {name=XF3 VDD=vdd VSS=vss prefix=sg13g2_}
N 950.0 -20.0 930.0 -40.0 {lab=qn2}
C {lab_pin.sym} 930.0 -40.0 0 1 {name=l5_0 sig_type=std_logic lab=qn2}
N 950.0 0.0 930.0 0.0 {lab=qn3}
C {lab_pin.sym} 930.0 0.0 0 1 {name=l5_1 sig_type=std_logic lab=qn3}
N 950.0 20.0 930.0 40.0 {lab=en}
C {lab_pin.sym} 930.0 40.0 0 1 {name=l5_2 sig_type=std_logic lab=en}
N 1130.0 -20.0 1150.0 -40.0 {lab=q3}
C {lab_pin.sym} 1150.0 -40.0 0 0 {name=l5_3 sig_type=std_logic lab=q3}
N 1130.0 0.0 1150.0 0.0 {lab=qn3}
C {lab_pin.sym} 1150.0 0.0 0 0 {name=l5_4 sig_type=std_logic lab=qn3}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1300 0 0 0 {name=XF4 VDD=vdd VSS=vss prefix=sg13g2_}
N 1210.0 -20.0 1190.0 -40.0 {lab=qn3}
C {lab_pin.sym} 1190.0 -40.0 0 1 {name=l6_0 sig_type=std_logic lab=qn3}
N 1210.0 0.0 1190.0 0.0 {lab=qn4}
C {lab_pin.sym} 1190.0 0.0 0 1 {name=l6_1 sig_type=std_logic lab=qn4}
N 1210.0 20.0 1190.0 40.0 {lab=en}
C {lab_pin.sym} 1190.0 40.0 0 1 {name=l6_2 sig_type=std_logic lab=en}
N 1390.0 -20.0 1410.0 -40.0 {lab=q4}
C {lab_pin.sym} 1410.0 -40.0 0 0 {name=l6_3 sig_type=std_logic lab=q4}
N 1390.0 0.0 1410.0 0.0 {lab=qn4}
C {lab_pin.sym} 1410.0 0.0 0 0 {name=l6_4 sig_type=std_logic lab=qn4}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1560 0 0 0 {name=XF5 VDD=vdd VSS=vss prefix=sg13g2_}
N 1470.0 -20.0 1450.0 -40.0 {lab=qn4}
C {lab_pin.sym} 1450.0 -40.0 0 1 {name=l7_0 sig_type=std_logic lab=qn4}
N 1470.0 0.0 1450.0 0.0 {lab=qn5}
C {lab_pin.sym} 1450.0 0.0 0 1 {name=l7_1 sig_type=std_logic lab=qn5}
N 1470.0 20.0 1450.0 40.0 {lab=en}
C {lab_pin.sym} 1450.0 40.0 0 1 {name=l7_2 sig_type=std_logic lab=en}
N 1650.0 -20.0 1670.0 -40.0 {lab=q5}
C {lab_pin.sym} 1670.0 -40.0 0 0 {name=l7_3 sig_type=std_logic lab=q5}
N 1650.0 0.0 1670.0 0.0 {lab=qn5}
C {lab_pin.sym} 1670.0 0.0 0 0 {name=l7_4 sig_type=std_logic lab=qn5}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1820 0 0 0 {name=XF6 VDD=vdd VSS=vss prefix=sg13g2_}
N 1730.0 -20.0 1710.0 -40.0 {lab=qn5}
C {lab_pin.sym} 1710.0 -40.0 0 1 {name=l8_0 sig_type=std_logic lab=qn5}
N 1730.0 0.0 1710.0 0.0 {lab=qn6}
C {lab_pin.sym} 1710.0 0.0 0 1 {name=l8_1 sig_type=std_logic lab=qn6}
N 1730.0 20.0 1710.0 40.0 {lab=en}
C {lab_pin.sym} 1710.0 40.0 0 1 {name=l8_2 sig_type=std_logic lab=en}
N 1910.0 -20.0 1930.0 -40.0 {lab=q6}
C {lab_pin.sym} 1930.0 -40.0 0 0 {name=l8_3 sig_type=std_logic lab=q6}
N 1910.0 0.0 1930.0 0.0 {lab=qn6}
C {lab_pin.sym} 1930.0 0.0 0 0 {name=l8_4 sig_type=std_logic lab=qn6}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 220 0 0 {name=XFB VDD=vdd VSS=vss prefix=sg13g2_}
N -90.0 200.0 -110.0 180.0 {lab=q2}
C {lab_pin.sym} -110.0 180.0 0 1 {name=l9_0 sig_type=std_logic lab=q2}
N -90.0 220.0 -110.0 220.0 {lab=vdd}
C {lab_pin.sym} -110.0 220.0 0 1 {name=l9_1 sig_type=std_logic lab=vdd}
N -90.0 240.0 -110.0 260.0 {lab=en}
C {lab_pin.sym} -110.0 260.0 0 1 {name=l9_2 sig_type=std_logic lab=en}
N 90.0 200.0 110.0 180.0 {lab=qb}
C {lab_pin.sym} 110.0 180.0 0 0 {name=l9_3 sig_type=std_logic lab=qb}
N 90.0 220.0 110.0 220.0 {lab=qbn}
C {lab_pin.sym} 110.0 220.0 0 0 {name=l9_4 sig_type=std_logic lab=qbn}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 260 220 0 0 {name=XA VDD=vdd VSS=vss prefix=sg13g2_}
N 200.0 200.0 180.0 180.0 {lab=qbn}
C {lab_pin.sym} 180.0 180.0 0 1 {name=l10_0 sig_type=std_logic lab=qbn}
N 200.0 240.0 180.0 260.0 {lab=en}
C {lab_pin.sym} 180.0 260.0 0 1 {name=l10_1 sig_type=std_logic lab=en}
N 320.0 220.0 340.0 220.0 {lab=bst}
C {lab_pin.sym} 340.0 220.0 0 0 {name=l10_2 sig_type=std_logic lab=bst}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 220 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_}
N 480.0 220.0 460.0 220.0 {lab=q6}
C {lab_pin.sym} 460.0 220.0 0 1 {name=l11_0 sig_type=std_logic lab=q6}
N 560.0 220.0 580.0 220.0 {lab=st}
C {lab_pin.sym} 580.0 220.0 0 0 {name=l11_1 sig_type=std_logic lab=st}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 220 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_}
N 740.0 220.0 720.0 220.0 {lab=st}
C {lab_pin.sym} 720.0 220.0 0 1 {name=l12_0 sig_type=std_logic lab=st}
N 820.0 220.0 840.0 220.0 {lab=stb}
C {lab_pin.sym} 840.0 220.0 0 0 {name=l12_1 sig_type=std_logic lab=stb}
