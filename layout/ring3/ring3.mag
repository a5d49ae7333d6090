magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 650 -20 5320 20
<< metal1 >>
rect 200 20 280 40
rect 200 -20 220 20
rect 260 -20 280 20
rect 200 -40 280 -20
rect 2890 20 2970 40
rect 2890 -20 2910 20
rect 2950 -20 2970 20
rect 2890 -40 2970 -20
rect 5690 20 5770 40
rect 5690 -20 5710 20
rect 5750 -20 5770 20
rect 5690 -40 5770 -20
<< via1 >>
rect 5300 3182 5340 3222
rect 40 1398 80 1438
rect 220 -20 260 20
rect 2910 -20 2950 20
rect 5710 -20 5750 20
rect 630 -1438 670 -1398
rect 5890 -3222 5930 -3182
<< metal2 >>
rect 5280 3222 5950 3228
rect 5280 3182 5300 3222
rect 5340 3182 5950 3222
rect 5280 3176 5950 3182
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
rect 5690 20 5770 40
rect 5690 -20 5710 20
rect 5750 -20 5770 20
rect 5690 -40 5770 -20
rect 20 -1398 690 -1392
rect 20 -1438 630 -1398
rect 670 -1438 690 -1398
rect 20 -1444 690 -1438
rect 5884 -3176 5936 3176
rect 5870 -3182 5950 -3176
rect 5870 -3222 5890 -3182
rect 5930 -3222 5950 -3182
rect 5870 -3228 5950 -3222
<< via2 >>
rect 220 -20 260 20
rect 2910 -20 2950 20
rect 5710 -20 5750 20
<< metal3 >>
rect 200 20 280 40
rect 200 -20 220 20
rect 260 -20 280 20
rect 200 -40 280 -20
rect 2890 20 2970 40
rect 2890 -20 2910 20
rect 2950 -20 2970 20
rect 2890 -40 2970 -20
rect 5690 20 5770 40
rect 5690 -20 5710 20
rect 5750 -20 5770 20
rect 5690 -40 5770 -20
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
rect 5710 -20 5750 20
rect 1855 -424 1895 -384
rect 4545 -424 4585 -384
rect 1169 -594 1209 -554
rect 1552 -594 1592 -554
rect 2278 -594 2318 -554
rect 2661 -594 2701 -554
rect 3859 -594 3899 -554
rect 4242 -594 4282 -554
rect 4968 -594 5008 -554
rect 5351 -594 5391 -554
rect 1975 -764 2015 -724
rect 4665 -764 4705 -724
<< metal4 >>
rect 210 1426 270 1436
rect 210 1386 220 1426
rect 260 1386 270 1426
rect 210 20 270 1386
rect 2900 1426 2960 1436
rect 2900 1386 2910 1426
rect 2950 1386 2960 1426
rect 579 594 619 1164
rect 1688 790 1728 800
rect 1385 764 1425 774
rect 579 130 619 554
rect 579 80 619 90
rect 962 594 1002 604
rect 210 -20 220 20
rect 260 -20 270 20
rect 210 -1386 270 -20
rect 962 -90 1002 554
rect 1265 570 1305 580
rect 1265 424 1305 530
rect 1265 374 1305 384
rect 962 -140 1002 -130
rect 1385 -310 1425 724
rect 1688 594 1728 750
rect 1688 228 1728 554
rect 1975 790 2015 800
rect 1385 -360 1425 -350
rect 1855 -90 1895 -80
rect 1855 -384 1895 -130
rect 1169 -530 1209 -486
rect 1169 -638 1209 -594
rect 1552 -554 1592 -544
rect 1552 -750 1592 -594
rect 1552 -800 1592 -790
rect 1855 -994 1895 -424
rect 1975 -724 2015 750
rect 1975 -774 2015 -764
rect 2071 594 2111 604
rect 2071 -750 2111 554
rect 2661 350 2701 360
rect 2278 130 2318 140
rect 2278 -554 2318 90
rect 2278 -604 2318 -594
rect 2661 -554 2701 310
rect 2661 -604 2701 -594
rect 2900 20 2960 1386
rect 2900 -20 2910 20
rect 2950 -20 2960 20
rect 2071 -800 2111 -790
rect 210 -1426 220 -1386
rect 260 -1426 270 -1386
rect 210 -1436 270 -1426
rect 2900 -1386 2960 -20
rect 3269 594 3309 604
rect 3269 -90 3309 554
rect 3269 -140 3309 -130
rect 3652 594 3692 604
rect 3652 -310 3692 554
rect 3955 424 3995 774
rect 3955 350 3995 384
rect 3955 300 3995 310
rect 4075 764 4115 774
rect 3652 -360 3692 -350
rect 3859 -310 3899 -300
rect 3859 -554 3899 -350
rect 4075 -530 4115 724
rect 4378 594 4418 1532
rect 5700 1426 5760 1436
rect 5700 1386 5710 1426
rect 5750 1386 5760 1426
rect 4761 790 4801 800
rect 4761 594 4801 750
rect 4761 544 4801 554
rect 5351 570 5391 580
rect 4378 520 4418 530
rect 4968 350 5008 360
rect 4545 130 4585 140
rect 4545 -384 4585 90
rect 4545 -434 4585 -424
rect 4075 -580 4115 -570
rect 4242 -530 4282 -520
rect 3859 -604 3899 -594
rect 2900 -1426 2910 -1386
rect 2950 -1426 2960 -1386
rect 2900 -1436 2960 -1426
rect 4242 -1484 4282 -594
rect 4665 -724 4705 -58
rect 4968 -554 5008 310
rect 4968 -604 5008 -594
rect 5351 -554 5391 530
rect 5351 -604 5391 -594
rect 5700 20 5760 1386
rect 5700 -20 5710 20
rect 5750 -20 5760 20
rect 4665 -800 4705 -790
rect 5700 -1386 5760 -20
rect 5700 -1426 5710 -1386
rect 5750 -1426 5760 -1386
rect 5700 -1436 5760 -1426
<< via4 >>
rect 220 1386 260 1426
rect 2910 1386 2950 1426
rect 579 90 619 130
rect 1265 530 1305 570
rect 962 -130 1002 -90
rect 1688 750 1728 790
rect 1975 750 2015 790
rect 1385 -350 1425 -310
rect 1855 -130 1895 -90
rect 1169 -554 1209 -530
rect 1169 -570 1209 -554
rect 1552 -790 1592 -750
rect 2661 310 2701 350
rect 2278 90 2318 130
rect 2071 -790 2111 -750
rect 220 -1426 260 -1386
rect 3269 -130 3309 -90
rect 3955 310 3995 350
rect 3652 -350 3692 -310
rect 3859 -350 3899 -310
rect 5710 1386 5750 1426
rect 4378 554 4418 570
rect 4378 530 4418 554
rect 4761 750 4801 790
rect 5351 530 5391 570
rect 4968 310 5008 350
rect 4545 90 4585 130
rect 4075 -570 4115 -530
rect 4242 -554 4282 -530
rect 4242 -570 4282 -554
rect 2910 -1426 2950 -1386
rect 4665 -764 4705 -750
rect 4665 -790 4705 -764
rect 5710 -1426 5750 -1386
<< metal5 >>
rect -40 1426 6010 1432
rect -40 1386 220 1426
rect 260 1386 2910 1426
rect 2950 1386 5710 1426
rect 5750 1386 6010 1426
rect -40 1380 6010 1386
rect 1648 790 5854 796
rect 1648 750 1688 790
rect 1728 750 1975 790
rect 2015 750 4761 790
rect 4801 750 5854 790
rect 1648 744 5854 750
rect 1225 570 5431 576
rect 1225 530 1265 570
rect 1305 530 4378 570
rect 4418 530 5351 570
rect 5391 530 5431 570
rect 1225 524 5431 530
rect 1744 350 5950 356
rect 1744 310 2661 350
rect 2701 310 3955 350
rect 3995 310 4968 350
rect 5008 310 5950 350
rect 1744 304 5950 310
rect 539 130 4745 136
rect 539 90 579 130
rect 619 90 2278 130
rect 2318 90 4545 130
rect 4585 90 4745 130
rect 539 84 4745 90
rect 922 -90 5128 -84
rect 922 -130 962 -90
rect 1002 -130 1855 -90
rect 1895 -130 3269 -90
rect 3309 -130 5128 -90
rect 922 -136 5128 -130
rect 1345 -310 5551 -304
rect 1345 -350 1385 -310
rect 1425 -350 3652 -310
rect 3692 -350 3859 -310
rect 3899 -350 5551 -310
rect 1345 -356 5551 -350
rect 1129 -530 5335 -524
rect 1129 -570 1169 -530
rect 1209 -570 4075 -530
rect 4115 -570 4242 -530
rect 4282 -570 5335 -530
rect 1129 -576 5335 -570
rect 1512 -750 5718 -744
rect 1512 -790 1552 -750
rect 1592 -790 2071 -750
rect 2111 -790 4665 -750
rect 4705 -790 5718 -750
rect 1512 -796 5718 -790
rect -40 -1386 6010 -1380
rect -40 -1426 220 -1386
rect 260 -1426 2910 -1386
rect 2950 -1426 5710 -1386
rect 5750 -1426 6010 -1386
rect -40 -1432 6010 -1426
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
transform 1 0 3280 0 -1 -474
box 0 -474 2690 2858
use stage3  x4
timestamp 0
transform 1 0 590 0 -1 -474
box 0 -474 2690 2858
<< labels >>
rlabel metal5 1522 -790 1562 -750 0 p3
port 4 nsew
rlabel metal5 1139 -570 1179 -530 0 p2
port 3 nsew
rlabel metal5 1355 -350 1395 -310 0 p1
port 2 nsew
rlabel metal5 932 -130 972 -90 0 n4
port 9 nsew
rlabel metal5 549 90 589 130 0 n3
port 8 nsew
rlabel metal5 1754 310 1794 350 0 n2
port 7 nsew
rlabel metal5 1235 530 1275 570 0 n1
port 6 nsew
rlabel metal5 1658 750 1698 790 0 p4
port 5 nsew
rlabel metal1 110 4 150 40 0 vss
port 15 nsew
rlabel metal1 110 3146 150 3182 0 vdd
port 14 nsew
rlabel metal1 110 1392 150 1398 0 vbp
port 1 nsew
rlabel metal1 1325 1182 1365 1294 0 vr1
port 10 nsew
rlabel metal1 4015 1182 4055 1294 0 vr2
port 11 nsew
rlabel metal1 4605 -1294 4645 -1182 0 vr3
port 12 nsew
rlabel metal1 1915 -1294 1955 -1182 0 vr4
port 13 nsew
<< end >>
