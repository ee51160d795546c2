* current copy that pulls the output current from z
.subckt copy_minus a z ncas pb pcas enb vdd vss
M1 ro a vdd vdd sg13_lv_pmos w=8u l=0.5u ng=5
M2 r pcas ro vdd sg13_lv_pmos w=8u l=1u ng=5
M3 r ncas dn vss sg13_lv_nmos w=12u l=3u ng=1
M4 dn r vss vss sg13_lv_nmos w=8u l=2u ng=1
M5 z ncas zn vss sg13_lv_nmos w=12u l=3u ng=1
M6 zn r vss vss sg13_lv_nmos w=8u l=2u ng=1
M7 ps pb vdd vdd sg13_lv_pmos w=18.32u l=2u ng=1
M8 z pcas ps vdd sg13_lv_pmos w=9.16u l=1u ng=1
M9 r enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
