magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 620 -20 5320 20
<< metal1 >>
rect 200 20 280 40
rect 200 -20 220 20
rect 260 -20 280 20
rect 200 -40 280 -20
rect 2890 20 2970 40
rect 2890 -20 2910 20
rect 2950 -20 2970 20
rect 2890 -40 2970 -20
rect 5660 20 5740 40
rect 5660 -20 5680 20
rect 5720 -20 5740 20
rect 5660 -40 5740 -20
<< via1 >>
rect 5300 3182 5340 3222
rect 40 1398 80 1438
rect 220 -20 260 20
rect 2910 -20 2950 20
rect 5680 -20 5720 20
rect 600 -1438 640 -1398
rect 5860 -3222 5900 -3182
<< metal2 >>
rect 5280 3222 5920 3228
rect 5280 3182 5300 3222
rect 5340 3182 5920 3222
rect 5280 3176 5920 3182
rect 20 1438 100 1444
rect 20 1398 40 1438
rect 80 1398 100 1438
rect 20 1392 100 1398
rect 34 -1392 86 1392
rect 200 20 280 40
rect 200 -20 220 20
rect 260 -20 280 20
rect 200 -40 280 -20
rect 2890 20 2970 40
rect 2890 -20 2910 20
rect 2950 -20 2970 20
rect 2890 -40 2970 -20
rect 5660 20 5740 40
rect 5660 -20 5680 20
rect 5720 -20 5740 20
rect 5660 -40 5740 -20
rect 20 -1398 660 -1392
rect 20 -1438 600 -1398
rect 640 -1438 660 -1398
rect 20 -1444 660 -1438
rect 5854 -3176 5906 3176
rect 5840 -3182 5920 -3176
rect 5840 -3222 5860 -3182
rect 5900 -3222 5920 -3182
rect 5840 -3228 5920 -3222
<< via2 >>
rect 220 -20 260 20
rect 2910 -20 2950 20
rect 5680 -20 5720 20
<< metal3 >>
rect 200 20 280 40
rect 200 -20 220 20
rect 260 -20 280 20
rect 200 -40 280 -20
rect 2890 20 2970 40
rect 2890 -20 2910 20
rect 2950 -20 2970 20
rect 2890 -40 2970 -20
rect 5660 20 5740 40
rect 5660 -20 5680 20
rect 5720 -20 5740 20
rect 5660 -40 5740 -20
<< via3 >>
rect 1385 724 1425 764
rect 4075 724 4115 764
rect 579 554 619 594
rect 962 554 1002 594
rect 1688 554 1728 594
rect 2071 554 2111 594
rect 3269 554 3309 594
rect 3652 554 3692 594
rect 4378 554 4418 594
rect 4761 554 4801 594
rect 1265 384 1305 424
rect 3955 384 3995 424
rect 220 -20 260 20
rect 2910 -20 2950 20
rect 5680 -20 5720 20
rect 1825 -424 1865 -384
rect 4515 -424 4555 -384
rect 1139 -594 1179 -554
rect 1522 -594 1562 -554
rect 2248 -594 2288 -554
rect 2631 -594 2671 -554
rect 3829 -594 3869 -554
rect 4212 -594 4252 -554
rect 4938 -594 4978 -554
rect 5321 -594 5361 -554
rect 1945 -764 1985 -724
rect 4635 -764 4675 -724
<< metal4 >>
rect 210 1149 270 1159
rect 210 1109 220 1149
rect 260 1109 270 1149
rect 210 20 270 1109
rect 1139 650 1179 660
rect 210 -20 220 20
rect 260 -20 270 20
rect 210 -1109 270 -20
rect 579 594 619 604
rect 579 -250 619 554
rect 579 -300 619 -290
rect 962 594 1002 604
rect 962 -430 1002 554
rect 962 -480 1002 -470
rect 1139 -554 1179 610
rect 1265 424 1305 1606
rect 1265 110 1305 384
rect 1265 60 1305 70
rect 1385 764 1425 774
rect 1139 -604 1179 -594
rect 1385 -610 1425 724
rect 1688 594 1728 1616
rect 2900 1149 2960 1159
rect 2900 1109 2910 1149
rect 2950 1109 2960 1149
rect 1522 470 1562 480
rect 1522 -554 1562 430
rect 1688 290 1728 554
rect 2071 594 2111 896
rect 2071 470 2111 554
rect 2071 420 2111 430
rect 1688 240 1728 250
rect 1945 290 1985 300
rect 1825 -384 1865 166
rect 1825 -430 1865 -424
rect 1825 -480 1865 -470
rect 1522 -604 1562 -594
rect 1385 -660 1425 -650
rect 1945 -724 1985 250
rect 2900 20 2960 1109
rect 5670 1149 5730 1159
rect 5670 1109 5680 1149
rect 5720 1109 5730 1149
rect 4075 764 4115 886
rect 4075 650 4115 724
rect 2900 -20 2910 20
rect 2950 -20 2960 20
rect 2631 -70 2671 -60
rect 2248 -250 2288 -240
rect 2248 -554 2288 -290
rect 2248 -604 2288 -594
rect 2631 -554 2671 -110
rect 2631 -604 2671 -594
rect 1945 -774 1985 -764
rect 210 -1149 220 -1109
rect 260 -1149 270 -1109
rect 210 -1159 270 -1149
rect 2900 -1109 2960 -20
rect 3269 594 3309 604
rect 3269 -430 3309 554
rect 3269 -480 3309 -470
rect 3652 594 3692 604
rect 4075 600 4115 610
rect 4212 650 4252 660
rect 3652 -610 3692 554
rect 3955 424 3995 434
rect 3955 -70 3995 384
rect 3955 -120 3995 -110
rect 3652 -660 3692 -650
rect 3829 -554 3869 -526
rect 3829 -610 3869 -594
rect 4212 -554 4252 610
rect 4378 594 4418 604
rect 4378 110 4418 554
rect 4761 594 4801 604
rect 4378 60 4418 70
rect 4635 470 4675 480
rect 4212 -604 4252 -594
rect 4515 -250 4555 -240
rect 4515 -384 4555 -290
rect 3829 -678 3869 -650
rect 2900 -1149 2910 -1109
rect 2950 -1149 2960 -1109
rect 2900 -1159 2960 -1149
rect 4515 -1786 4555 -424
rect 4635 -724 4675 430
rect 4761 290 4801 554
rect 4761 240 4801 250
rect 5321 110 5361 120
rect 4635 -774 4675 -764
rect 4938 -70 4978 -60
rect 4938 -554 4978 -110
rect 4938 -1776 4978 -594
rect 5321 -554 5361 70
rect 5321 -604 5361 -594
rect 5670 20 5730 1109
rect 5670 -20 5680 20
rect 5720 -20 5730 20
rect 5670 -1109 5730 -20
rect 5670 -1149 5680 -1109
rect 5720 -1149 5730 -1109
rect 5670 -1159 5730 -1149
<< via4 >>
rect 220 1109 260 1149
rect 1139 610 1179 650
rect 579 -290 619 -250
rect 962 -470 1002 -430
rect 1265 70 1305 110
rect 2910 1109 2950 1149
rect 1522 430 1562 470
rect 2071 430 2111 470
rect 1688 250 1728 290
rect 1945 250 1985 290
rect 1825 -470 1865 -430
rect 1385 -650 1425 -610
rect 5680 1109 5720 1149
rect 4075 610 4115 650
rect 2631 -110 2671 -70
rect 2248 -290 2288 -250
rect 220 -1149 260 -1109
rect 3269 -470 3309 -430
rect 4212 610 4252 650
rect 3955 -110 3995 -70
rect 3652 -650 3692 -610
rect 4378 70 4418 110
rect 4635 430 4675 470
rect 4515 -290 4555 -250
rect 3829 -650 3869 -610
rect 2910 -1149 2950 -1109
rect 4761 250 4801 290
rect 5321 70 5361 110
rect 4938 -110 4978 -70
rect 5680 -1149 5720 -1109
<< metal5 >>
rect -40 1149 5980 1155
rect -40 1109 220 1149
rect 260 1109 2910 1149
rect 2950 1109 5680 1149
rect 5720 1109 5980 1149
rect -40 1103 5980 1109
rect 1099 650 5275 656
rect 1099 610 1139 650
rect 1179 610 4075 650
rect 4115 610 4212 650
rect 4252 610 5275 650
rect 1099 604 5275 610
rect 1482 470 5658 476
rect 1482 430 1522 470
rect 1562 430 2071 470
rect 2111 430 4635 470
rect 4675 430 5658 470
rect 1482 424 5658 430
rect 1648 290 5824 296
rect 1648 250 1688 290
rect 1728 250 1945 290
rect 1985 250 4761 290
rect 4801 250 5824 290
rect 1648 244 5824 250
rect 1225 110 5401 116
rect 1225 70 1265 110
rect 1305 70 4378 110
rect 4418 70 5321 110
rect 5361 70 5401 110
rect 1225 64 5401 70
rect 1744 -70 5920 -64
rect 1744 -110 2631 -70
rect 2671 -110 3955 -70
rect 3995 -110 4938 -70
rect 4978 -110 5920 -70
rect 1744 -116 5920 -110
rect 539 -250 4715 -244
rect 539 -290 579 -250
rect 619 -290 2248 -250
rect 2288 -290 4515 -250
rect 4555 -290 4715 -250
rect 539 -296 4715 -290
rect 922 -430 5098 -424
rect 922 -470 962 -430
rect 1002 -470 1825 -430
rect 1865 -470 3269 -430
rect 3309 -470 5098 -430
rect 922 -476 5098 -470
rect 1345 -610 5521 -604
rect 1345 -650 1385 -610
rect 1425 -650 3652 -610
rect 3692 -650 3829 -610
rect 3869 -650 5521 -610
rect 1345 -656 5521 -650
rect -40 -1109 5980 -1103
rect -40 -1149 220 -1109
rect 260 -1149 2910 -1109
rect 2950 -1149 5680 -1109
rect 5720 -1149 5980 -1109
rect -40 -1155 5980 -1149
use stage3  x1
timestamp 0
transform 1 0 0 0 1 474
box 0 -474 2690 2858
use stage3  x2
timestamp 0
transform 1 0 2690 0 1 474
box 0 -474 2690 2858
use stage3  x3
timestamp 0
transform 1 0 3250 0 -1 -474
box 0 -474 2690 2858
use stage3  x4
timestamp 0
transform 1 0 560 0 -1 -474
box 0 -474 2690 2858
<< labels >>
rlabel metal5 1355 -650 1395 -610 0 p1
port 1 nsew
rlabel metal5 932 -470 972 -430 0 n4
port 2 nsew
rlabel metal5 549 -290 589 -250 0 n3
port 3 nsew
rlabel metal5 1754 -110 1794 -70 0 n2
port 4 nsew
rlabel metal5 1235 70 1275 110 0 n1
port 5 nsew
rlabel metal5 1658 250 1698 290 0 p4
port 6 nsew
rlabel metal5 1492 430 1532 470 0 p3
port 7 nsew
rlabel metal5 1109 610 1149 650 0 p2
port 8 nsew
rlabel metal1 110 4 150 40 0 vss
port 9 nsew
rlabel metal1 110 3146 150 3182 0 vdd
port 10 nsew
rlabel metal1 110 1392 150 1398 0 vbp
port 11 nsew
rlabel metal1 1325 1182 1365 1294 0 vr1
port 12 nsew
rlabel metal1 4015 1182 4055 1294 0 vr2
port 13 nsew
rlabel metal1 4575 -1294 4615 -1182 0 vr3
port 14 nsew
rlabel metal1 1885 -1294 1925 -1182 0 vr4
port 15 nsew
<< end >>
