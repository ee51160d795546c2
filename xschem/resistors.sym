v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/resistors.cir, do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=r1a dir=inout}
T {r1a} -95 -7 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=r1b dir=inout}
T {r1b} -95 13 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=r2a dir=inout}
T {r2a} -95 33 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=r2b dir=inout}
T {r2b} -95 53 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=rla dir=inout}
T {rla} -95 73 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=rlb dir=inout}
T {rlb} -95 93 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=pina dir=inout}
T {pina} -95 113 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=pinb dir=inout}
T {pinb} -95 133 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=b dir=inout}
T {b} -95 153 0 0 0.2 0.2 {}
T {@symname} -100 185 0 0 0.3 0.3 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
