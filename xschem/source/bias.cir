* bias generator with its start-up and ready lines, gated by en
.subckt bias en enb nb gref pb ncas pcas ncas1 pcas1 ncasr pcasr rdy rdyb vdd vss
M1 enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
M2 enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
M3 rtop enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
R1 rtop r1 vss rppd w=0.5u l=78.75u b=0
R2 r1 r2 vss rppd w=0.5u l=78.75u b=0
R3 r2 r3 vss rppd w=0.5u l=78.75u b=0
R4 r3 nb vss rppd w=0.5u l=78.75u b=0
M4 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1
M5 nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
M6 pb nb vss vss sg13_lv_nmos w=2u l=1u ng=1
M7 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
M8 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
M9 ncas pb vdd vdd sg13_lv_pmos w=2u l=1u ng=2
M10 ncas ncas vss vss sg13_lv_nmos w=1u l=8u ng=2
M11 ncas enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
M12 pcas nb vss vss sg13_lv_nmos w=1.5u l=1u ng=3
M13 pcas pcas vdd vdd sg13_lv_pmos w=1.8u l=4u ng=3
M14 pcas en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
M15 ncas1 pb vdd vdd sg13_lv_pmos w=1u l=1u ng=1
M16 ncas1 ncas1 nmid vss sg13_lv_nmos w=1u l=4u ng=1
M17 nmid nmid vss vss sg13_lv_nmos w=1u l=4u ng=1
M18 ncas1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
M19 pcas1 nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1
M20 pcas1 pcas1 vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
M21 pcas1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
M22 gref gref vss vss sg13_lv_nmos w=8u l=2u ng=1
M23 gk gref gs vss sg13_lv_nmos w=32u l=2u ng=1
R5 gs g1 vss rppd w=1u l=38.65u b=0
R6 g1 vss vss rppd w=1u l=38.65u b=0
M24 gk gk vdd vdd sg13_lv_pmos w=4u l=1u ng=1
M25 gref gk vdd vdd sg13_lv_pmos w=4u l=1u ng=1
M26 gref pb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
M27 gref enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
M28 gk en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
C1 vdd gk cap_cmim w=6u l=6u
C2 gref vss cap_cmim w=6u l=6u
M29 s pb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
M30 s gref vss vss sg13_lv_nmos w=2u l=2u ng=1
M31 s enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
M32 gk s vss vss sg13_lv_nmos w=0.5u l=1u ng=1
M33 r pb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
M34 rs gref vss vss sg13_lv_nmos w=2u l=2u ng=1
M35 rm ncas rs vss sg13_lv_nmos w=2u l=2u ng=1
M36 r pd rm vss sg13_lv_nmos w=2u l=1u ng=1
M37 pds pb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
M38 pd pcas pds vdd sg13_lv_pmos w=0.5u l=1u ng=1
M39 pd pd vss vss sg13_lv_nmos w=0.5u l=1u ng=1
M40 r en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
M41 ds pb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
M42 rd r ds vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
M43 rd r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
C3 rd vss cap_cmim w=5u l=5u
M44 rdyb rd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
M45 rdyb rd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
M46 rdy rdyb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
M47 rdy rdyb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
M48 ncs pb vdd vdd sg13_lv_pmos w=3u l=1u ng=3
M49 ncasr rdyb ncs vdd sg13_lv_pmos w=1u l=0.13u ng=1
M50 ncasr ncasr vss vss sg13_lv_nmos w=1.5u l=8u ng=3
M51 ncasr rdyb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
M52 pcs nb vss vss sg13_lv_nmos w=1.5u l=1u ng=3
M53 pcasr rdy pcs vss sg13_lv_nmos w=1u l=0.13u ng=1
M54 pcasr pcasr vdd vdd sg13_lv_pmos w=1.8u l=4u ng=3
M55 pcasr rdy vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
