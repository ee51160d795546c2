* one fault a line
.subckt garbled a b vss
M1 a b vss vss sg13_lv_nmos w=1u l=1u
this line is no device
M2 a b vss vss nokit_nmos w=1u l=1u
M3 a b vss sg13_lv_nmos w=1u l=1u
.ends
