* two-device current mirror
.subckt mirror out in vss
M1 in in vss vss sg13_lv_nmos w=2u l=1u ng=1
M2 out in vss vss sg13_lv_nmos w=4u l=1u ng=2
.ends
