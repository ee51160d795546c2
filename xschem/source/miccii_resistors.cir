* R1 (two 10 kOhm units in series), R2 (one unit), the pin resistor, and the row's dummies
.subckt miccii_resistors r1a r1b r2a r2b pina pinb b
R1 r1a r1m b rppd w=1u l=38.65u b=0
R2 r1b r1m b rppd w=1u l=38.65u b=0
R3 r2a r2b b rppd w=1u l=38.65u b=0
R4 b b b rppd w=1u l=38.65u b=0
R5 b b b rppd w=1u l=38.65u b=0
R6 pina pinb b rppd w=2u l=1.32u b=0
.ends
