v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/conveyor_plus.cir, do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 130 -20 130 140 {}
L 4 130 140 -130 140 {}
L 4 -130 140 -130 -20 {}
L 4 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=y dir=inout}
T {y} -125 -7 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=x dir=inout}
T {x} -125 13 0 0 0.2 0.2 {}
L 4 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=z dir=inout}
T {z} -125 33 0 0 0.2 0.2 {}
L 4 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=vref dir=inout}
T {vref} -125 53 0 0 0.2 0.2 {}
L 4 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=en dir=inout}
T {en} -125 73 0 0 0.2 0.2 {}
L 4 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=vdd dir=inout}
T {vdd} -125 93 0 0 0.2 0.2 {}
L 4 -150 120 -130 120 {}
B 5 -152.5 117.5 -147.5 122.5 {name=vss dir=inout}
T {vss} -125 113 0 0 0.2 0.2 {}
T {@symname} -130 145 0 0 0.3 0.3 {}
T {@name} -130 -40 0 0 0.2 0.2 {}
