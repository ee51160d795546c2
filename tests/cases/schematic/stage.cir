* mirror with a bias resistor and a decoupling cap
.subckt stage vdd out vss
X1 out bias vss mirror
R1 vdd bias vss rppd w=1u l=38.65u b=0
C1 bias vss cap_cmim w=9.08u l=9.08u
M3 out out vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 m=1
.ends
