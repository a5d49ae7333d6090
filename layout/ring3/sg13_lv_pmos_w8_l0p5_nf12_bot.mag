magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< error_p >>
rect -1086 -781 -1018 819
rect -918 -781 -842 819
rect -742 -781 -666 819
rect -566 -781 -490 819
rect -390 -781 -314 819
rect -214 -781 -138 819
rect -38 -781 38 819
rect 138 -781 214 819
rect 314 -781 390 819
rect 490 -781 566 819
rect 666 -781 742 819
rect 842 -781 918 819
rect 1018 -781 1086 819
<< nwell >>
rect -1148 -843 1148 881
<< pmos >>
rect -1018 -781 -918 819
rect -842 -781 -742 819
rect -666 -781 -566 819
rect -490 -781 -390 819
rect -314 -781 -214 819
rect -138 -781 -38 819
rect 38 -781 138 819
rect 214 -781 314 819
rect 390 -781 490 819
rect 566 -781 666 819
rect 742 -781 842 819
rect 918 -781 1018 819
<< pdiff >>
rect -1086 805 -1018 819
rect -1086 -767 -1072 805
rect -1040 -767 -1018 805
rect -1086 -781 -1018 -767
rect -918 805 -842 819
rect -918 -767 -896 805
rect -864 -767 -842 805
rect -918 -781 -842 -767
rect -742 805 -666 819
rect -742 -767 -720 805
rect -688 -767 -666 805
rect -742 -781 -666 -767
rect -566 805 -490 819
rect -566 -767 -544 805
rect -512 -767 -490 805
rect -566 -781 -490 -767
rect -390 805 -314 819
rect -390 -767 -368 805
rect -336 -767 -314 805
rect -390 -781 -314 -767
rect -214 805 -138 819
rect -214 -767 -192 805
rect -160 -767 -138 805
rect -214 -781 -138 -767
rect -38 805 38 819
rect -38 -767 -16 805
rect 16 -767 38 805
rect -38 -781 38 -767
rect 138 805 214 819
rect 138 -767 160 805
rect 192 -767 214 805
rect 138 -781 214 -767
rect 314 805 390 819
rect 314 -767 336 805
rect 368 -767 390 805
rect 314 -781 390 -767
rect 490 805 566 819
rect 490 -767 512 805
rect 544 -767 566 805
rect 490 -781 566 -767
rect 666 805 742 819
rect 666 -767 688 805
rect 720 -767 742 805
rect 666 -781 742 -767
rect 842 805 918 819
rect 842 -767 864 805
rect 896 -767 918 805
rect 842 -781 918 -767
rect 1018 805 1086 819
rect 1018 -767 1040 805
rect 1072 -767 1086 805
rect 1018 -781 1086 -767
<< pdiffc >>
rect -1072 -767 -1040 805
rect -896 -767 -864 805
rect -720 -767 -688 805
rect -544 -767 -512 805
rect -368 -767 -336 805
rect -192 -767 -160 805
rect -16 -767 16 805
rect 160 -767 192 805
rect 336 -767 368 805
rect 512 -767 544 805
rect 688 -767 720 805
rect 864 -767 896 805
rect 1040 -767 1072 805
<< poly >>
rect -1018 819 -918 855
rect -842 819 -742 855
rect -666 819 -566 855
rect -490 819 -390 855
rect -314 819 -214 855
rect -138 819 -38 855
rect 38 819 138 855
rect 214 819 314 855
rect 390 819 490 855
rect 566 819 666 855
rect 742 819 842 855
rect 918 819 1018 855
rect -1018 -809 -918 -781
rect -1018 -841 -1004 -809
rect -932 -841 -918 -809
rect -1018 -855 -918 -841
rect -842 -809 -742 -781
rect -842 -841 -828 -809
rect -756 -841 -742 -809
rect -842 -855 -742 -841
rect -666 -809 -566 -781
rect -666 -841 -652 -809
rect -580 -841 -566 -809
rect -666 -855 -566 -841
rect -490 -809 -390 -781
rect -490 -841 -476 -809
rect -404 -841 -390 -809
rect -490 -855 -390 -841
rect -314 -809 -214 -781
rect -314 -841 -300 -809
rect -228 -841 -214 -809
rect -314 -855 -214 -841
rect -138 -809 -38 -781
rect -138 -841 -124 -809
rect -52 -841 -38 -809
rect -138 -855 -38 -841
rect 38 -809 138 -781
rect 38 -841 52 -809
rect 124 -841 138 -809
rect 38 -855 138 -841
rect 214 -809 314 -781
rect 214 -841 228 -809
rect 300 -841 314 -809
rect 214 -855 314 -841
rect 390 -809 490 -781
rect 390 -841 404 -809
rect 476 -841 490 -809
rect 390 -855 490 -841
rect 566 -809 666 -781
rect 566 -841 580 -809
rect 652 -841 666 -809
rect 566 -855 666 -841
rect 742 -809 842 -781
rect 742 -841 756 -809
rect 828 -841 842 -809
rect 742 -855 842 -841
rect 918 -809 1018 -781
rect 918 -841 932 -809
rect 1004 -841 1018 -809
rect 918 -855 1018 -841
<< polycont >>
rect -1004 -841 -932 -809
rect -828 -841 -756 -809
rect -652 -841 -580 -809
rect -476 -841 -404 -809
rect -300 -841 -228 -809
rect -124 -841 -52 -809
rect 52 -841 124 -809
rect 228 -841 300 -809
rect 404 -841 476 -809
rect 580 -841 652 -809
rect 756 -841 828 -809
rect 932 -841 1004 -809
<< metal1 >>
rect -1082 -767 -1072 805
rect -1040 -767 -1030 805
rect -906 -767 -896 805
rect -864 -767 -854 805
rect -730 -767 -720 805
rect -688 -767 -678 805
rect -554 -767 -544 805
rect -512 -767 -502 805
rect -378 -767 -368 805
rect -336 -767 -326 805
rect -202 -767 -192 805
rect -160 -767 -150 805
rect -26 -767 -16 805
rect 16 -767 26 805
rect 150 -767 160 805
rect 192 -767 202 805
rect 326 -767 336 805
rect 368 -767 378 805
rect 502 -767 512 805
rect 544 -767 554 805
rect 678 -767 688 805
rect 720 -767 730 805
rect 854 -767 864 805
rect 896 -767 906 805
rect 1030 -767 1040 805
rect 1072 -767 1082 805
rect -1056 -841 -1004 -809
rect -932 -841 -828 -809
rect -756 -841 -652 -809
rect -580 -841 -476 -809
rect -404 -841 -300 -809
rect -228 -841 -124 -809
rect -52 -841 52 -809
rect 124 -841 228 -809
rect 300 -841 404 -809
rect 476 -841 580 -809
rect 652 -841 756 -809
rect 828 -841 932 -809
rect 1004 -841 1056 -809
<< labels >>
rlabel pdiffc -1056 19 -1056 19 0 D0
port 1 nsew
rlabel polycont -968 -825 -968 -825 0 G
port 2 nsew
rlabel pdiffc -880 19 -880 19 0 S1
port 3 nsew
rlabel polycont -792 -825 -792 -825 0 G
port 2 nsew
rlabel pdiffc -704 19 -704 19 0 D2
port 4 nsew
rlabel polycont -616 -825 -616 -825 0 G
port 2 nsew
rlabel pdiffc -528 19 -528 19 0 S3
port 5 nsew
rlabel polycont -440 -825 -440 -825 0 G
port 2 nsew
rlabel pdiffc -352 19 -352 19 0 D4
port 6 nsew
rlabel polycont -264 -825 -264 -825 0 G
port 2 nsew
rlabel pdiffc -176 19 -176 19 0 S5
port 7 nsew
rlabel polycont -88 -825 -88 -825 0 G
port 2 nsew
rlabel pdiffc 0 19 0 19 0 D6
port 8 nsew
rlabel polycont 88 -825 88 -825 0 G
port 2 nsew
rlabel pdiffc 176 19 176 19 0 S7
port 9 nsew
rlabel polycont 264 -825 264 -825 0 G
port 2 nsew
rlabel pdiffc 352 19 352 19 0 D8
port 10 nsew
rlabel polycont 440 -825 440 -825 0 G
port 2 nsew
rlabel pdiffc 528 19 528 19 0 S9
port 11 nsew
rlabel polycont 616 -825 616 -825 0 G
port 2 nsew
rlabel pdiffc 704 19 704 19 0 D10
port 12 nsew
rlabel polycont 792 -825 792 -825 0 G
port 2 nsew
rlabel pdiffc 880 19 880 19 0 S11
port 13 nsew
rlabel polycont 968 -825 968 -825 0 G
port 2 nsew
<< properties >>
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 8 l 0.5 m 1 nf 12 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 1 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
