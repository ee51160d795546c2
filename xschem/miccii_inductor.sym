v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/miccii_inductor.cir, do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -20 140 -20 {}
L 4 140 -20 140 100 {}
L 4 140 100 -140 100 {}
L 4 -140 100 -140 -20 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=x dir=inout}
T {x} -135 -7 0 0 0.2 0.2 {}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=vref dir=inout}
T {vref} -135 13 0 0 0.2 0.2 {}
L 4 -160 40 -140 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=en dir=inout}
T {en} -135 33 0 0 0.2 0.2 {}
L 4 -160 60 -140 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=vdd dir=inout}
T {vdd} -135 53 0 0 0.2 0.2 {}
L 4 -160 80 -140 80 {}
B 5 -162.5 77.5 -157.5 82.5 {name=vss dir=inout}
T {vss} -135 73 0 0 0.2 0.2 {}
T {@symname} -140 105 0 0 0.3 0.3 {}
T {@name} -140 -40 0 0 0.2 0.2 {}
