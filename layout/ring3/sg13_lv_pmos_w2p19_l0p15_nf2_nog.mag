magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< error_p >>
rect -136 -219 -68 219
rect -38 -219 38 219
rect 68 -219 136 219
<< nwell >>
rect -198 -281 198 281
<< pmos >>
rect -68 -219 -38 219
rect 38 -219 68 219
<< pdiff >>
rect -136 205 -68 219
rect -136 -205 -122 205
rect -90 -205 -68 205
rect -136 -219 -68 -205
rect -38 205 38 219
rect -38 -205 -16 205
rect 16 -205 38 205
rect -38 -219 38 -205
rect 68 205 136 219
rect 68 -205 90 205
rect 122 -205 136 205
rect 68 -219 136 -205
<< pdiffc >>
rect -122 -205 -90 205
rect -16 -205 16 205
rect 90 -205 122 205
<< poly >>
rect -68 219 -38 255
rect 38 219 68 255
rect -68 -255 -38 -219
rect 38 -255 68 -219
<< metal1 >>
rect -132 -205 -122 205
rect -90 -205 -80 205
rect -26 -205 -16 205
rect 16 -205 26 205
rect 80 -205 90 205
rect 122 -205 132 205
<< labels >>
rlabel pdiffc -106 0 -106 0 0 D0
port 1 nsew
rlabel pdiffc 0 0 0 0 0 S1
port 2 nsew
<< properties >>
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 2.19 l 0.15 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 1 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
