magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< error_p >>
rect -83 -132 -15 132
rect 15 -132 83 132
<< nwell >>
rect -145 -194 145 194
<< pmos >>
rect -15 -132 15 132
<< pdiff >>
rect -83 118 -15 132
rect -83 -118 -69 118
rect -37 -118 -15 118
rect -83 -132 -15 -118
rect 15 118 83 132
rect 15 -118 37 118
rect 69 -118 83 118
rect 15 -132 83 -118
<< pdiffc >>
rect -69 -118 -37 118
rect 37 -118 69 118
<< poly >>
rect -15 132 15 168
rect -15 -168 15 -132
<< metal1 >>
rect -79 -118 -69 118
rect -37 -118 -27 118
rect 27 -118 37 118
rect 69 -118 79 118
<< labels >>
rlabel pdiffc -53 0 -53 0 0 D
port 1 nsew
rlabel pdiffc 53 0 53 0 0 S
port 2 nsew
<< properties >>
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 1.32 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 1 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
