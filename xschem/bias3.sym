v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 180 {}
T {@symname} -70 -40 0 0 0.3 0.3 {}
T {@name} -70 185 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vtune dir=in}
T {vtune} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=b0 dir=in}
T {b0} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=b1 dir=in}
T {b1} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=b2 dir=in}
T {b2} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=b3 dir=in}
T {b3} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=st dir=in}
T {st} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=stb dir=in}
T {stb} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=bst dir=in}
T {bst} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=en dir=in}
T {en} -75 154 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=out}
T {vbp} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vr1 dir=inout}
T {vr1} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vr2 dir=inout}
T {vr2} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=vr3 dir=inout}
T {vr3} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=vr4 dir=inout}
T {vr4} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=vdd dir=inout}
T {vdd} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=vss dir=inout}
T {vss} 75 114 0 1 0.2 0.2 {}
