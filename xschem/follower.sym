v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/follower.cir, do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -20 90 -20 {}
L 4 90 -20 90 300 {}
L 4 90 300 -90 300 {}
L 4 -90 300 -90 -20 {}
L 4 -110 0 -90 0 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=y dir=inout}
T {y} -85 -7 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
B 5 -112.5 17.5 -107.5 22.5 {name=fb dir=inout}
T {fb} -85 13 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
B 5 -112.5 37.5 -107.5 42.5 {name=x dir=inout}
T {x} -85 33 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
B 5 -112.5 57.5 -107.5 62.5 {name=a dir=inout}
T {a} -85 53 0 0 0.2 0.2 {}
L 4 -110 80 -90 80 {}
B 5 -112.5 77.5 -107.5 82.5 {name=nb dir=inout}
T {nb} -85 73 0 0 0.2 0.2 {}
L 4 -110 100 -90 100 {}
B 5 -112.5 97.5 -107.5 102.5 {name=gref dir=inout}
T {gref} -85 93 0 0 0.2 0.2 {}
L 4 -110 120 -90 120 {}
B 5 -112.5 117.5 -107.5 122.5 {name=ncas dir=inout}
T {ncas} -85 113 0 0 0.2 0.2 {}
L 4 -110 140 -90 140 {}
B 5 -112.5 137.5 -107.5 142.5 {name=pcas1 dir=inout}
T {pcas1} -85 133 0 0 0.2 0.2 {}
L 4 -110 160 -90 160 {}
B 5 -112.5 157.5 -107.5 162.5 {name=pcas dir=inout}
T {pcas} -85 153 0 0 0.2 0.2 {}
L 4 -110 180 -90 180 {}
B 5 -112.5 177.5 -107.5 182.5 {name=qp dir=inout}
T {qp} -85 173 0 0 0.2 0.2 {}
L 4 -110 200 -90 200 {}
B 5 -112.5 197.5 -107.5 202.5 {name=qn dir=inout}
T {qn} -85 193 0 0 0.2 0.2 {}
L 4 -110 220 -90 220 {}
B 5 -112.5 217.5 -107.5 222.5 {name=en dir=inout}
T {en} -85 213 0 0 0.2 0.2 {}
L 4 -110 240 -90 240 {}
B 5 -112.5 237.5 -107.5 242.5 {name=enb dir=inout}
T {enb} -85 233 0 0 0.2 0.2 {}
L 4 -110 260 -90 260 {}
B 5 -112.5 257.5 -107.5 262.5 {name=vdd dir=inout}
T {vdd} -85 253 0 0 0.2 0.2 {}
L 4 -110 280 -90 280 {}
B 5 -112.5 277.5 -107.5 282.5 {name=vss dir=inout}
T {vss} -85 273 0 0 0.2 0.2 {}
T {@symname} -90 305 0 0 0.3 0.3 {}
T {@name} -90 -40 0 0 0.2 0.2 {}
