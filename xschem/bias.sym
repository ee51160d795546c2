v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/bias.cir, do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 300 {}
L 4 60 300 -60 300 {}
L 4 -60 300 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=inout}
T {en} -55 -7 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=enb dir=inout}
T {enb} -55 13 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=nb dir=inout}
T {nb} -55 33 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=gref dir=inout}
T {gref} -55 53 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=pb dir=inout}
T {pb} -55 73 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ncas dir=inout}
T {ncas} -55 93 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=pcas dir=inout}
T {pcas} -55 113 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ncas1 dir=inout}
T {ncas1} -55 133 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=pcas1 dir=inout}
T {pcas1} -55 153 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=ncasr dir=inout}
T {ncasr} -55 173 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=pcasr dir=inout}
T {pcasr} -55 193 0 0 0.2 0.2 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=rdy dir=inout}
T {rdy} -55 213 0 0 0.2 0.2 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=rdyb dir=inout}
T {rdyb} -55 233 0 0 0.2 0.2 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=vdd dir=inout}
T {vdd} -55 253 0 0 0.2 0.2 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=vss dir=inout}
T {vss} -55 273 0 0 0.2 0.2 {}
T {@symname} -60 305 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
