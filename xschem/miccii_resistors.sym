v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/miccii_resistors.cir, do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -20 150 -20 {}
L 4 150 -20 150 140 {}
L 4 150 140 -150 140 {}
L 4 -150 140 -150 -20 {}
L 4 -170 0 -150 0 {}
B 5 -172.5 -2.5 -167.5 2.5 {name=r1a dir=inout}
T {r1a} -145 -7 0 0 0.2 0.2 {}
L 4 -170 20 -150 20 {}
B 5 -172.5 17.5 -167.5 22.5 {name=r1b dir=inout}
T {r1b} -145 13 0 0 0.2 0.2 {}
L 4 -170 40 -150 40 {}
B 5 -172.5 37.5 -167.5 42.5 {name=r2a dir=inout}
T {r2a} -145 33 0 0 0.2 0.2 {}
L 4 -170 60 -150 60 {}
B 5 -172.5 57.5 -167.5 62.5 {name=r2b dir=inout}
T {r2b} -145 53 0 0 0.2 0.2 {}
L 4 -170 80 -150 80 {}
B 5 -172.5 77.5 -167.5 82.5 {name=pina dir=inout}
T {pina} -145 73 0 0 0.2 0.2 {}
L 4 -170 100 -150 100 {}
B 5 -172.5 97.5 -167.5 102.5 {name=pinb dir=inout}
T {pinb} -145 93 0 0 0.2 0.2 {}
L 4 -170 120 -150 120 {}
B 5 -172.5 117.5 -167.5 122.5 {name=b dir=inout}
T {b} -145 113 0 0 0.2 0.2 {}
T {@symname} -150 145 0 0 0.3 0.3 {}
T {@name} -150 -40 0 0 0.2 0.2 {}
