* differential-difference amplifier with class-A output, sink chain and the copy's replica of the output device
.subckt buffer p1 n1 fb x a r vref nb gref ncas ncas1 pcas1 pcas qp qn en enb vdd vss
M1 dm p1 t1 vss sg13_lv_nmos w=8u l=1u ng=1
M2 da n1 t1 vss sg13_lv_nmos w=8u l=1u ng=1
M3 dm fb t2 vss sg13_lv_nmos w=8u l=1u ng=1
M4 da vref t2 vss sg13_lv_nmos w=8u l=1u ng=1
M5 t1 gref vss vss sg13_lv_nmos w=6u l=2u ng=1
M6 t2 gref vss vss sg13_lv_nmos w=6u l=2u ng=1
M7 m ncas1 dm vss sg13_lv_nmos w=4u l=0.5u ng=1
M8 a ncas1 da vss sg13_lv_nmos w=4u l=0.5u ng=1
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
M25 ro a vdd vdd sg13_lv_pmos w=8u l=0.5u ng=5
M26 r pcas ro vdd sg13_lv_pmos w=8u l=1u ng=5
.ends
