* R1 and R2 of the gyrator (two 10 kOhm units in series each), RL (seven units), the pin resistor, and the row's dummies
.subckt resistors r1a r1b r2a r2b rla rlb pina pinb b
R1 r1a r1m b rppd w=1u l=38.65u b=0
R2 r1b r1m b rppd w=1u l=38.65u b=0
R3 r2a r2m b rppd w=1u l=38.65u b=0
R4 r2b r2m b rppd w=1u l=38.65u b=0
R5 rla rl1 b rppd w=1u l=38.65u b=0
R6 rl1 rl2 b rppd w=1u l=38.65u b=0
R7 rl2 rl3 b rppd w=1u l=38.65u b=0
R8 rl3 rl4 b rppd w=1u l=38.65u b=0
R9 rl4 rl5 b rppd w=1u l=38.65u b=0
R10 rl5 rl6 b rppd w=1u l=38.65u b=0
R11 rl6 rlb b rppd w=1u l=38.65u b=0
R12 b b b rppd w=1u l=38.65u b=0
R13 b b b rppd w=1u l=38.65u b=0
R14 b b b rppd w=1u l=38.65u b=0
R15 pina pinb b rppd w=3u l=0.84u b=0
.ends
