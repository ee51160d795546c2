v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/buffer.cir, do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -20 70 -20 {}
L 4 70 -20 70 380 {}
L 4 70 380 -70 380 {}
L 4 -70 380 -70 -20 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=p1 dir=inout}
T {p1} -65 -7 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=n1 dir=inout}
T {n1} -65 13 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=fb dir=inout}
T {fb} -65 33 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=x dir=inout}
T {x} -65 53 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=a dir=inout}
T {a} -65 73 0 0 0.2 0.2 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=r dir=inout}
T {r} -65 93 0 0 0.2 0.2 {}
L 4 -90 120 -70 120 {}
B 5 -92.5 117.5 -87.5 122.5 {name=vref dir=inout}
T {vref} -65 113 0 0 0.2 0.2 {}
L 4 -90 140 -70 140 {}
B 5 -92.5 137.5 -87.5 142.5 {name=nb dir=inout}
T {nb} -65 133 0 0 0.2 0.2 {}
L 4 -90 160 -70 160 {}
B 5 -92.5 157.5 -87.5 162.5 {name=gref dir=inout}
T {gref} -65 153 0 0 0.2 0.2 {}
L 4 -90 180 -70 180 {}
B 5 -92.5 177.5 -87.5 182.5 {name=ncas dir=inout}
T {ncas} -65 173 0 0 0.2 0.2 {}
L 4 -90 200 -70 200 {}
B 5 -92.5 197.5 -87.5 202.5 {name=ncas1 dir=inout}
T {ncas1} -65 193 0 0 0.2 0.2 {}
L 4 -90 220 -70 220 {}
B 5 -92.5 217.5 -87.5 222.5 {name=pcas1 dir=inout}
T {pcas1} -65 213 0 0 0.2 0.2 {}
L 4 -90 240 -70 240 {}
B 5 -92.5 237.5 -87.5 242.5 {name=pcas dir=inout}
T {pcas} -65 233 0 0 0.2 0.2 {}
L 4 -90 260 -70 260 {}
B 5 -92.5 257.5 -87.5 262.5 {name=qp dir=inout}
T {qp} -65 253 0 0 0.2 0.2 {}
L 4 -90 280 -70 280 {}
B 5 -92.5 277.5 -87.5 282.5 {name=qn dir=inout}
T {qn} -65 273 0 0 0.2 0.2 {}
L 4 -90 300 -70 300 {}
B 5 -92.5 297.5 -87.5 302.5 {name=en dir=inout}
T {en} -65 293 0 0 0.2 0.2 {}
L 4 -90 320 -70 320 {}
B 5 -92.5 317.5 -87.5 322.5 {name=enb dir=inout}
T {enb} -65 313 0 0 0.2 0.2 {}
L 4 -90 340 -70 340 {}
B 5 -92.5 337.5 -87.5 342.5 {name=vdd dir=inout}
T {vdd} -65 333 0 0 0.2 0.2 {}
L 4 -90 360 -70 360 {}
B 5 -92.5 357.5 -87.5 362.5 {name=vss dir=inout}
T {vss} -65 353 0 0 0.2 0.2 {}
T {@symname} -70 385 0 0 0.3 0.3 {}
T {@name} -70 -40 0 0 0.2 0.2 {}
