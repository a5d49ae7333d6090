v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 280 {}
T {@symname} -70 -40 0 0 0.3 0.3 {}
T {@name} -70 285 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbp dir=in}
T {vbp} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=p1 dir=out}
T {p1} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=p2 dir=out}
T {p2} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=p3 dir=out}
T {p3} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=p4 dir=out}
T {p4} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=n1 dir=out}
T {n1} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=n2 dir=out}
T {n2} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=n3 dir=out}
T {n3} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=n4 dir=out}
T {n4} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=vr1 dir=inout}
T {vr1} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=vr2 dir=inout}
T {vr2} 75 174 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=vr3 dir=inout}
T {vr3} 75 194 0 1 0.2 0.2 {}
L 4 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=vr4 dir=inout}
T {vr4} 75 214 0 1 0.2 0.2 {}
L 4 80 240 100 240 {}
B 5 97.5 237.5 102.5 242.5 {name=vdd dir=inout}
T {vdd} 75 234 0 1 0.2 0.2 {}
L 4 80 260 100 260 {}
B 5 97.5 257.5 102.5 262.5 {name=vss dir=inout}
T {vss} 75 254 0 1 0.2 0.2 {}
