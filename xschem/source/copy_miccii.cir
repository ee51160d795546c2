* current copy of the specified conveyor: a 5:11 mirror pulls 2.2 times the replica current from z
.subckt copy_miccii r z ncas pb pcas enb vdd vss
M3 r ncas dn vss sg13_lv_nmos w=12u l=3u ng=5
M4 dn r vss vss sg13_lv_nmos w=8u l=2u ng=5
M5 z ncas zn vss sg13_lv_nmos w=26.4u l=3u ng=11
M6 zn r vss vss sg13_lv_nmos w=17.6u l=2u ng=11
M7 ps pb vdd vdd sg13_lv_pmos w=36.8u l=2u ng=5
M8 z pcas ps vdd sg13_lv_pmos w=18.4u l=1u ng=5
M9 r enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
