* gyrator follower: NMOS and PMOS pairs on the error, folded cascode load, class-A output, clamp on the output gate
.subckt follower y fb x a nb gref ncas pcas1 pcas qp qn en enb vdd vss
M1 um fb tn vss sg13_lv_nmos w=8u l=1u ng=1
M2 ua y tn vss sg13_lv_nmos w=8u l=1u ng=1
M3 dm fb tp vdd sg13_lv_pmos w=8u l=1u ng=1
M4 da y tp vdd sg13_lv_pmos w=8u l=1u ng=1
M5 tn gref vss vss sg13_lv_nmos w=6u l=2u ng=1
M6 tp pt vdd vdd sg13_lv_pmos w=8u l=2u ng=1
M7 m nc dm vss sg13_lv_nmos w=4u l=0.5u ng=1
M8 a nc da vss sg13_lv_nmos w=4u l=0.5u ng=1
M9 m pcas1 um vdd sg13_lv_pmos w=8u l=0.5u ng=1
M10 a pcas1 ua vdd sg13_lv_pmos w=8u l=0.5u ng=1
M11 um m vdd vdd sg13_lv_pmos w=6u l=1u ng=1
M12 ua m vdd vdd sg13_lv_pmos w=6u l=1u ng=1
M13 a en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
M14 m en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
M15 xo a vdd vdd sg13_lv_pmos w=8u l=0.5u ng=5
M16 x pcas xo vdd sg13_lv_pmos w=8u l=1u ng=5
M17 xs qn vss vss sg13_lv_nmos w=4u l=1u ng=1
M18 x ncas xs vss sg13_lv_nmos w=4u l=2u ng=1
R1 a az vss rppd w=0.5u l=40u b=0
C1 az x cap_cmim w=9u l=9u
M19 qp nb vss vss sg13_lv_nmos w=1.2u l=1u ng=1
M20 qp qp vdd vdd sg13_lv_pmos w=2.4u l=1u ng=1
M21 qn qp vdd vdd sg13_lv_pmos w=2.4u l=1u ng=1
M22 qn qn vss vss sg13_lv_nmos w=1.2u l=1u ng=1
M23 qn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
M24 qp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
M25 dm gref vss vss sg13_lv_nmos w=7.5u l=2u ng=1
M26 da gref vss vss sg13_lv_nmos w=7.5u l=2u ng=1
M27 pt gref vss vss sg13_lv_nmos w=1.5u l=2u ng=1
M28 pt pt vdd vdd sg13_lv_pmos w=2u l=2u ng=1
M29 pt en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
M30 nc nc ns vss sg13_lv_nmos w=0.5u l=2u ng=1
M31 nc pt vdd vdd sg13_lv_pmos w=1u l=2u ng=1
M32 nc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
M33 ns nc vss vss sg13_lv_nmos w=0.5u l=8u ng=1
M34 h1 h1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
M35 ch ch h1 vdd sg13_lv_pmos w=1u l=0.5u ng=1
M36 ch gref vss vss sg13_lv_nmos w=0.5u l=2u ng=1
M37 ch en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
M38 vss ch a vdd sg13_lv_pmos w=4u l=0.5u ng=1
.ends
