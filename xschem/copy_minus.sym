v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/copy_minus.cir, do not edit.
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
L 4 100 -20 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=a dir=inout}
T {a} -95 -7 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=z dir=inout}
T {z} -95 13 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ncas dir=inout}
T {ncas} -95 33 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pb dir=inout}
T {pb} -95 53 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pcas dir=inout}
T {pcas} -95 73 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=enb dir=inout}
T {enb} -95 93 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vdd dir=inout}
T {vdd} -95 113 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vss dir=inout}
T {vss} -95 133 0 0 0.2 0.2 {}
T {@symname} -100 165 0 0 0.3 0.3 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
