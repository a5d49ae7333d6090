magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< error_p >>
rect -83 -87 -15 87
rect 15 -87 83 87
<< nmos >>
rect -15 -87 15 87
<< ndiff >>
rect -83 73 -15 87
rect -83 -73 -69 73
rect -37 -73 -15 73
rect -83 -87 -15 -73
rect 15 73 83 87
rect 15 -73 37 73
rect 69 -73 83 73
rect 15 -87 83 -73
<< ndiffc >>
rect -69 -73 -37 73
rect 37 -73 69 73
<< poly >>
rect -15 87 15 123
rect -15 -123 15 -87
<< metal1 >>
rect -79 -73 -69 73
rect -37 -73 -27 73
rect 27 -73 37 73
rect 69 -73 79 73
<< labels >>
rlabel ndiffc -53 0 -53 0 0 D
port 1 nsew
rlabel ndiffc 53 0 53 0 0 S
port 2 nsew
<< properties >>
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 0.87 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 1 gate_ring 0 doports 1 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
