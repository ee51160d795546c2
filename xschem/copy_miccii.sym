v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/copy_miccii.cir, do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -20 110 -20 {}
L 4 110 -20 110 160 {}
L 4 110 160 -110 160 {}
L 4 -110 160 -110 -20 {}
L 4 -130 0 -110 0 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=r dir=inout}
T {r} -105 -7 0 0 0.2 0.2 {}
L 4 -130 20 -110 20 {}
B 5 -132.5 17.5 -127.5 22.5 {name=z dir=inout}
T {z} -105 13 0 0 0.2 0.2 {}
L 4 -130 40 -110 40 {}
B 5 -132.5 37.5 -127.5 42.5 {name=ncas dir=inout}
T {ncas} -105 33 0 0 0.2 0.2 {}
L 4 -130 60 -110 60 {}
B 5 -132.5 57.5 -127.5 62.5 {name=pb dir=inout}
T {pb} -105 53 0 0 0.2 0.2 {}
L 4 -130 80 -110 80 {}
B 5 -132.5 77.5 -127.5 82.5 {name=pcas dir=inout}
T {pcas} -105 73 0 0 0.2 0.2 {}
L 4 -130 100 -110 100 {}
B 5 -132.5 97.5 -127.5 102.5 {name=enb dir=inout}
T {enb} -105 93 0 0 0.2 0.2 {}
L 4 -130 120 -110 120 {}
B 5 -132.5 117.5 -127.5 122.5 {name=vdd dir=inout}
T {vdd} -105 113 0 0 0.2 0.2 {}
L 4 -130 140 -110 140 {}
B 5 -132.5 137.5 -127.5 142.5 {name=vss dir=inout}
T {vss} -105 133 0 0 0.2 0.2 {}
T {@symname} -110 165 0 0 0.3 0.3 {}
T {@name} -110 -40 0 0 0.2 0.2 {}
