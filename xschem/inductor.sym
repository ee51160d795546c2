v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/inductor.cir, do not edit.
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
L 4 90 -20 90 100 {}
L 4 90 100 -90 100 {}
L 4 -90 100 -90 -20 {}
L 4 -110 0 -90 0 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=x dir=inout}
T {x} -85 -7 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
B 5 -112.5 17.5 -107.5 22.5 {name=vref dir=inout}
T {vref} -85 13 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
B 5 -112.5 37.5 -107.5 42.5 {name=en dir=inout}
T {en} -85 33 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
B 5 -112.5 57.5 -107.5 62.5 {name=vdd dir=inout}
T {vdd} -85 53 0 0 0.2 0.2 {}
L 4 -110 80 -90 80 {}
B 5 -112.5 77.5 -107.5 82.5 {name=vss dir=inout}
T {vss} -85 73 0 0 0.2 0.2 {}
T {@symname} -90 105 0 0 0.3 0.3 {}
T {@name} -90 -40 0 0 0.2 0.2 {}
