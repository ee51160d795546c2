* the specified block: one MICCII- with y1 = G, y2 = 2G and y3 = C
.subckt miccii_inductor x vref en vdd vss
X1 y xi z vref en vdd vss conveyor_miccii
X2 xi z y vref x xi vss miccii_resistors
X3 z y vss capacitor
.ends
