magic
tech ihp-sg13g2
timestamp 0
<< error_p >>
rect -66 -95 -32 95
rect -19 -95 19 95
rect 32 -95 66 95
<< nwell >>
rect -97 -126 97 126
<< pmos >>
rect -32 -95 -19 95
rect 19 -95 32 95
<< pdiff >>
rect -66 88 -32 95
rect -66 -88 -59 88
rect -43 -88 -32 88
rect -66 -95 -32 -88
rect -19 88 19 95
rect -19 -88 -8 88
rect 8 -88 19 88
rect -19 -95 19 -88
rect 32 88 66 95
rect 32 -88 43 88
rect 59 -88 66 88
rect 32 -95 66 -88
<< pdiffc >>
rect -59 -88 -43 88
rect -8 -88 8 88
rect 43 -88 59 88
<< poly >>
rect -32 95 -19 113
rect 19 95 32 113
rect -32 -113 -19 -95
rect 19 -113 32 -95
<< metal1 >>
rect -64 -88 -59 88
rect -43 -88 -38 88
rect -13 -88 -8 88
rect 8 -88 13 88
rect 38 -88 43 88
rect 59 -88 64 88
<< labels >>
rlabel pdiffc -51 0 -51 0 0 D0
port 1 nsew
rlabel pdiffc 0 0 0 0 0 S1
port 2 nsew
<< properties >>
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 1.9 l 0.13 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 1 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
