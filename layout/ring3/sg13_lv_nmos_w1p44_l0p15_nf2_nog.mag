magic
tech ihp-sg13g2
timestamp 0
<< error_p >>
rect -68 -72 -34 72
rect -19 -72 19 72
rect 34 -72 68 72
<< nmos >>
rect -34 -72 -19 72
rect 19 -72 34 72
<< ndiff >>
rect -68 65 -34 72
rect -68 -65 -61 65
rect -45 -65 -34 65
rect -68 -72 -34 -65
rect -19 65 19 72
rect -19 -65 -8 65
rect 8 -65 19 65
rect -19 -72 19 -65
rect 34 65 68 72
rect 34 -65 45 65
rect 61 -65 68 65
rect 34 -72 68 -65
<< ndiffc >>
rect -61 -65 -45 65
rect -8 -65 8 65
rect 45 -65 61 65
<< poly >>
rect -34 72 -19 90
rect 19 72 34 90
rect -34 -90 -19 -72
rect 19 -90 34 -72
<< metal1 >>
rect -66 -65 -61 65
rect -45 -65 -40 65
rect -13 -65 -8 65
rect 8 -65 13 65
rect 40 -65 45 65
rect 61 -65 66 65
<< labels >>
rlabel ndiffc -53 0 -53 0 0 D0
port 1 nsew
rlabel ndiffc 0 0 0 0 0 S1
port 2 nsew
<< properties >>
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 1.44 l 0.15 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 1 gate_ring 0 doports 1 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
