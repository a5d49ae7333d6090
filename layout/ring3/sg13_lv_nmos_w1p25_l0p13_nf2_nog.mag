magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< error_p >>
rect -132 -125 -64 125
rect -38 -125 38 125
rect 64 -125 132 125
<< nmos >>
rect -64 -125 -38 125
rect 38 -125 64 125
<< ndiff >>
rect -132 111 -64 125
rect -132 -111 -118 111
rect -86 -111 -64 111
rect -132 -125 -64 -111
rect -38 111 38 125
rect -38 -111 -16 111
rect 16 -111 38 111
rect -38 -125 38 -111
rect 64 111 132 125
rect 64 -111 86 111
rect 118 -111 132 111
rect 64 -125 132 -111
<< ndiffc >>
rect -118 -111 -86 111
rect -16 -111 16 111
rect 86 -111 118 111
<< poly >>
rect -64 125 -38 161
rect 38 125 64 161
rect -64 -161 -38 -125
rect 38 -161 64 -125
<< metal1 >>
rect -128 -111 -118 111
rect -86 -111 -76 111
rect -26 -111 -16 111
rect 16 -111 26 111
rect 76 -111 86 111
rect 118 -111 128 111
<< labels >>
rlabel ndiffc -102 0 -102 0 0 D0
port 1 nsew
rlabel ndiffc 0 0 0 0 0 S1
port 2 nsew
<< properties >>
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 1.25 l 0.13 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 1 gate_ring 0 doports 1 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
