magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 100 2690 2858
<< psubdiff >>
rect 60 -384 2630 -364
rect 60 -444 80 -384
rect 2610 -444 2630 -384
rect 60 -464 2630 -444
<< nsubdiff >>
rect 60 2758 2630 2778
rect 60 2698 80 2758
rect 2610 2698 2630 2758
rect 60 2678 2630 2698
<< psubdiffcont >>
rect 80 -444 2610 -384
<< nsubdiffcont >>
rect 80 2698 2610 2758
<< poly >>
rect 182 -324 212 674
rect 388 130 418 200
rect 494 130 524 200
rect 777 130 803 200
rect 879 130 905 200
rect 1217 130 1247 200
rect 1443 130 1473 200
rect 1785 130 1811 200
rect 1887 130 1913 200
rect 2166 130 2196 200
rect 2272 130 2302 200
rect 373 116 629 130
rect 373 84 583 116
rect 615 84 629 116
rect 373 70 629 84
rect 760 116 1012 130
rect 760 84 966 116
rect 998 84 1012 116
rect 760 70 1012 84
rect 1112 116 1262 130
rect 1112 84 1126 116
rect 1158 84 1262 116
rect 1112 70 1262 84
rect 1428 116 1578 130
rect 1428 84 1532 116
rect 1564 84 1578 116
rect 1428 70 1578 84
rect 1678 116 1930 130
rect 1678 84 1692 116
rect 1724 84 1930 116
rect 1678 70 1930 84
rect 2061 116 2317 130
rect 2061 84 2075 116
rect 2107 84 2317 116
rect 2061 70 2317 84
rect 388 0 418 70
rect 494 0 524 70
rect 777 0 803 70
rect 879 0 905 70
rect 1217 0 1247 70
rect 1443 0 1473 70
rect 1785 0 1811 70
rect 1887 0 1913 70
rect 2166 0 2196 70
rect 2272 0 2302 70
rect 2478 -324 2508 674
<< polycont >>
rect 583 84 615 116
rect 966 84 998 116
rect 1126 84 1158 116
rect 1532 84 1564 116
rect 1692 84 1724 116
rect 2075 84 2107 116
<< metal1 >>
rect 0 2758 2690 2788
rect 0 2698 80 2758
rect 2610 2698 2690 2758
rect 0 2668 2690 2698
rect 263 2568 315 2668
rect 615 2568 667 2668
rect 967 2568 1019 2668
rect 1319 2568 1371 2668
rect 1671 2568 1723 2668
rect 2023 2568 2075 2668
rect 2375 2568 2427 2668
rect 0 914 2690 974
rect 100 784 2590 824
rect 100 744 445 784
rect 485 744 797 784
rect 837 744 1149 784
rect 1189 744 1501 784
rect 1541 744 1853 784
rect 1893 744 2205 784
rect 2245 744 2590 784
rect 100 704 2590 744
rect 324 614 376 704
rect 430 -50 482 624
rect 536 614 588 704
rect 713 556 765 704
rect 573 120 625 136
rect 573 80 579 120
rect 619 80 625 120
rect 573 64 625 80
rect 430 -90 436 -50
rect 476 -90 482 -50
rect 324 -354 376 -264
rect 430 -274 482 -90
rect 815 -50 867 566
rect 917 556 969 704
rect 1153 440 1205 704
rect 956 120 1008 136
rect 956 80 962 120
rect 1002 80 1008 120
rect 956 64 1008 80
rect 1116 120 1168 136
rect 1116 80 1122 120
rect 1162 80 1168 120
rect 1116 64 1168 80
rect 815 -90 821 -50
rect 861 -90 867 -50
rect 536 -354 588 -264
rect 713 -354 765 -226
rect 815 -236 867 -90
rect 1259 -50 1311 450
rect 1259 -90 1265 -50
rect 1305 -90 1311 -50
rect 917 -354 969 -226
rect 1153 -354 1205 -150
rect 1259 -160 1311 -90
rect 1379 290 1431 450
rect 1485 440 1537 704
rect 1721 556 1773 704
rect 1379 250 1385 290
rect 1425 250 1431 290
rect 1379 -160 1431 250
rect 1823 290 1875 566
rect 1925 556 1977 704
rect 2102 614 2154 704
rect 1823 250 1829 290
rect 1869 250 1875 290
rect 1522 120 1574 136
rect 1522 80 1528 120
rect 1568 80 1574 120
rect 1522 64 1574 80
rect 1682 120 1734 136
rect 1682 80 1688 120
rect 1728 80 1734 120
rect 1682 64 1734 80
rect 1485 -354 1537 -150
rect 1721 -354 1773 -226
rect 1823 -236 1875 250
rect 2208 290 2260 624
rect 2314 614 2366 704
rect 2208 250 2214 290
rect 2254 250 2260 290
rect 2065 120 2117 136
rect 2065 80 2071 120
rect 2111 80 2117 120
rect 2065 64 2117 80
rect 1925 -354 1977 -226
rect 2102 -354 2154 -264
rect 2208 -274 2260 250
rect 2314 -354 2366 -264
rect 0 -384 2690 -354
rect 0 -444 80 -384
rect 2610 -444 2690 -384
rect 0 -474 2690 -444
<< via1 >>
rect 445 1026 485 1066
rect 797 1026 837 1066
rect 1149 1026 1189 1066
rect 1501 1026 1541 1066
rect 1853 1026 1893 1066
rect 2205 1026 2245 1066
rect 445 744 485 784
rect 797 744 837 784
rect 1149 744 1189 784
rect 1501 744 1541 784
rect 1853 744 1893 784
rect 2205 744 2245 784
rect 579 116 619 120
rect 579 84 583 116
rect 583 84 615 116
rect 615 84 619 116
rect 579 80 619 84
rect 436 -90 476 -50
rect 962 116 1002 120
rect 962 84 966 116
rect 966 84 998 116
rect 998 84 1002 116
rect 962 80 1002 84
rect 1122 116 1162 120
rect 1122 84 1126 116
rect 1126 84 1158 116
rect 1158 84 1162 116
rect 1122 80 1162 84
rect 821 -90 861 -50
rect 1265 -90 1305 -50
rect 1385 250 1425 290
rect 1829 250 1869 290
rect 1528 116 1568 120
rect 1528 84 1532 116
rect 1532 84 1564 116
rect 1564 84 1568 116
rect 1528 80 1568 84
rect 1688 116 1728 120
rect 1688 84 1692 116
rect 1692 84 1724 116
rect 1724 84 1728 116
rect 1688 80 1728 84
rect 2214 250 2254 290
rect 2071 116 2111 120
rect 2071 84 2075 116
rect 2075 84 2107 116
rect 2107 84 2111 116
rect 2071 80 2111 84
<< metal2 >>
rect 439 1066 491 1076
rect 439 1026 445 1066
rect 485 1026 491 1066
rect 439 784 491 1026
rect 439 744 445 784
rect 485 744 491 784
rect 439 734 491 744
rect 791 1066 843 1076
rect 791 1026 797 1066
rect 837 1026 843 1066
rect 791 784 843 1026
rect 791 744 797 784
rect 837 744 843 784
rect 791 734 843 744
rect 1143 1066 1195 1076
rect 1143 1026 1149 1066
rect 1189 1026 1195 1066
rect 1143 784 1195 1026
rect 1143 744 1149 784
rect 1189 744 1195 784
rect 1143 734 1195 744
rect 1495 1066 1547 1076
rect 1495 1026 1501 1066
rect 1541 1026 1547 1066
rect 1495 784 1547 1026
rect 1495 744 1501 784
rect 1541 744 1547 784
rect 1495 734 1547 744
rect 1847 1066 1899 1076
rect 1847 1026 1853 1066
rect 1893 1026 1899 1066
rect 1847 784 1899 1026
rect 1847 744 1853 784
rect 1893 744 1899 784
rect 1847 734 1899 744
rect 2199 1066 2251 1076
rect 2199 1026 2205 1066
rect 2245 1026 2251 1066
rect 2199 784 2251 1026
rect 2199 744 2205 784
rect 2245 744 2251 784
rect 2199 734 2251 744
rect 1116 296 1168 300
rect 1112 290 2264 296
rect 1112 250 1385 290
rect 1425 250 1829 290
rect 1869 250 2214 290
rect 2254 250 2264 290
rect 1112 244 2264 250
rect 569 120 629 150
rect 569 80 579 120
rect 619 80 629 120
rect 569 50 629 80
rect 952 120 1012 150
rect 952 80 962 120
rect 1002 80 1012 120
rect 952 50 1012 80
rect 1116 120 1168 244
rect 1116 80 1122 120
rect 1162 80 1168 120
rect 1116 70 1168 80
rect 1522 120 1574 130
rect 1522 80 1528 120
rect 1568 80 1574 120
rect 1522 -44 1574 80
rect 1678 120 1738 150
rect 1678 80 1688 120
rect 1728 80 1738 120
rect 1678 50 1738 80
rect 2061 120 2121 150
rect 2061 80 2071 120
rect 2111 80 2121 120
rect 2061 50 2121 80
rect 426 -50 1578 -44
rect 426 -90 436 -50
rect 476 -90 821 -50
rect 861 -90 1265 -50
rect 1305 -90 1578 -50
rect 426 -96 1578 -90
rect 1522 -100 1574 -96
<< via2 >>
rect 1385 250 1425 290
rect 579 80 619 120
rect 962 80 1002 120
rect 1688 80 1728 120
rect 2071 80 2111 120
rect 1265 -90 1305 -50
<< metal3 >>
rect 1375 290 1435 330
rect 1375 250 1385 290
rect 1425 250 1435 290
rect 1375 210 1435 250
rect 569 120 629 160
rect 569 80 579 120
rect 619 80 629 120
rect 569 40 629 80
rect 952 120 1012 160
rect 952 80 962 120
rect 1002 80 1012 120
rect 952 40 1012 80
rect 1678 120 1738 160
rect 1678 80 1688 120
rect 1728 80 1738 120
rect 1678 40 1738 80
rect 2061 120 2121 160
rect 2061 80 2071 120
rect 2111 80 2121 120
rect 2061 40 2121 80
rect 1255 -50 1315 -10
rect 1255 -90 1265 -50
rect 1305 -90 1315 -50
rect 1255 -130 1315 -90
use sg13_lv_nmos_w1p25_l0p13_nf2_nog  MN1
timestamp 0
transform 1 0 841 0 1 -125
box -132 -161 132 161
use sg13_lv_nmos_w1p25_l0p13_nf2_nog  MN2
timestamp 0
transform 1 0 1849 0 1 -125
box -132 -161 132 161
use sg13_lv_nmos_w1p44_l0p15_nf2_nog  MN3
timestamp 0
transform 1 0 456 0 1 -144
box -136 -180 136 180
use sg13_lv_nmos_w1p44_l0p15_nf2_nog  MN4
timestamp 0
transform 1 0 2234 0 1 -144
box -136 -180 136 180
use sg13_lv_nmos_w0p87_l0p15_nf1_nog  MN5
timestamp 0
transform 1 0 1232 0 1 -87
box -83 -123 83 123
use sg13_lv_nmos_w0p87_l0p15_nf1_nog  MN6
timestamp 0
transform 1 0 1458 0 1 -87
box -83 -123 83 123
use sg13_lv_pmos_w1p9_l0p13_nf2_nog  MP1
timestamp 0
transform 1 0 841 0 1 390
box -194 -252 194 252
use sg13_lv_pmos_w1p9_l0p13_nf2_nog  MP2
timestamp 0
transform 1 0 1849 0 1 390
box -194 -252 194 252
use sg13_lv_pmos_w2p19_l0p15_nf2_nog  MP3
timestamp 0
transform 1 0 456 0 1 419
box -198 -281 198 281
use sg13_lv_pmos_w2p19_l0p15_nf2_nog  MP4
timestamp 0
transform 1 0 2234 0 1 419
box -198 -281 198 281
use sg13_lv_pmos_w1p32_l0p15_nf1_nog  MP5
timestamp 0
transform 1 0 1232 0 1 332
box -145 -194 145 194
use sg13_lv_pmos_w1p32_l0p15_nf1_nog  MP6
timestamp 0
transform 1 0 1458 0 1 332
box -145 -194 145 194
use sg13_lv_pmos_w8_l0p5_nf12_bot  MT
timestamp 0
transform 1 0 1345 0 1 1783
box -1148 -855 1148 881
<< labels >>
rlabel metal3 579 80 619 120 0 skp
port 3 nsew
rlabel metal3 962 80 1002 120 0 inp
port 1 nsew
rlabel metal3 1688 80 1728 120 0 inn
port 2 nsew
rlabel metal3 2071 80 2111 120 0 skn
port 4 nsew
rlabel metal3 1265 -90 1305 -50 0 outn
port 7 nsew
rlabel metal3 1385 250 1425 290 0 outp
port 6 nsew
rlabel metal1 10 -470 50 -358 0 vss
port 10 nsew
rlabel metal1 110 708 150 820 0 vr
port 8 nsew
rlabel metal1 10 2672 50 2784 0 vdd
port 9 nsew
rlabel metal1 10 918 50 970 0 vbp
port 5 nsew
<< end >>
