* current copy that pushes the output current into z
.subckt copy_plus a z ncas nb pcas vdd vss
M1 ro a vdd vdd sg13_lv_pmos w=8u l=0.5u ng=5
M2 z pcas ro vdd sg13_lv_pmos w=8u l=1u ng=5
M3 zs nb vss vss sg13_lv_nmos w=4.36u l=1u ng=1
M4 z ncas zs vss sg13_lv_nmos w=4.36u l=2u ng=1
.ends
