v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/capacitor.cir, do not edit.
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
L 4 100 -20 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=top dir=inout}
T {top} -95 -7 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=bottom dir=inout}
T {bottom} -95 13 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=b dir=inout}
T {b} -95 33 0 0 0.2 0.2 {}
T {@symname} -100 65 0 0 0.3 0.3 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
