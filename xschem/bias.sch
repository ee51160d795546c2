v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/bias.cir, do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -210 0 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -210 40 0 0 {name=p2 lab=enb}
C {devices/iopin.sym} -210 80 0 0 {name=p3 lab=nb}
C {devices/iopin.sym} -210 120 0 0 {name=p4 lab=gref}
C {devices/iopin.sym} -210 160 0 0 {name=p5 lab=pb}
C {devices/iopin.sym} -210 200 0 0 {name=p6 lab=ncas}
C {devices/iopin.sym} -210 240 0 0 {name=p7 lab=pcas}
C {devices/iopin.sym} -210 280 0 0 {name=p8 lab=ncas1}
C {devices/iopin.sym} -210 320 0 0 {name=p9 lab=pcas1}
C {devices/iopin.sym} -210 360 0 0 {name=p10 lab=ncasr}
C {devices/iopin.sym} -210 400 0 0 {name=p11 lab=pcasr}
C {devices/iopin.sym} -210 440 0 0 {name=p12 lab=rdy}
C {devices/iopin.sym} -210 480 0 0 {name=p13 lab=rdyb}
C {devices/iopin.sym} -210 520 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -210 560 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 40 0 0 {name=M1 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 50 70 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 10 40 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 50 10 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 50 40 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=M2 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 260 10 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 40 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 260 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 40 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 40 0 0 {name=M3 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 470 70 0 1 {name=l9 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 430 40 0 0 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 470 10 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 40 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 640 40 0 0 {name=R1 model=rppd body=vss w=0.5u l=78.75u b=0 m=1}
C {devices/lab_pin.sym} 640 10 0 0 {name=l13 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 640 70 0 0 {name=l14 sig_type=std_logic lab=r1}
C {sg13g2_pr/rppd.sym} 850 40 0 0 {name=R2 model=rppd body=vss w=0.5u l=78.75u b=0 m=1}
C {devices/lab_pin.sym} 850 10 0 0 {name=l15 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 850 70 0 0 {name=l16 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 1060 40 0 0 {name=R3 model=rppd body=vss w=0.5u l=78.75u b=0 m=1}
C {devices/lab_pin.sym} 1060 10 0 0 {name=l17 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l18 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 1270 40 0 0 {name=R4 model=rppd body=vss w=0.5u l=78.75u b=0 m=1}
C {devices/lab_pin.sym} 1270 10 0 0 {name=l19 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l20 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=M4 model=sg13_lv_nmos w=2u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1520 10 0 1 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 30 230 0 0 {name=M5 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 50 200 0 1 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 10 230 0 0 {name=l26 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 50 260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 230 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 230 0 0 {name=M6 model=sg13_lv_nmos w=2u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 260 200 0 1 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 230 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 260 260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 230 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 230 0 0 {name=M7 model=sg13_lv_pmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 470 260 0 1 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 430 230 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 470 200 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 230 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 230 0 0 {name=M8 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 680 260 0 1 {name=l37 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 640 230 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 680 200 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 230 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 230 0 0 {name=M9 model=sg13_lv_pmos w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 890 260 0 1 {name=l41 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 850 230 0 0 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 890 200 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 890 230 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 230 0 0 {name=M10 model=sg13_lv_nmos w=1u l=8u ng=2 m=1}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l45 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l46 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 230 0 0 {name=M11 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1310 200 0 1 {name=l49 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1270 230 0 0 {name=l50 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1310 260 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1310 230 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 230 0 0 {name=M12 model=sg13_lv_nmos w=1.5u l=1u ng=3 m=1}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l53 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l54 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 420 0 0 {name=M13 model=sg13_lv_pmos w=1.8u l=4u ng=3 m=1}
C {devices/lab_pin.sym} 50 450 0 1 {name=l57 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 10 420 0 0 {name=l58 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 50 390 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 50 420 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 420 0 0 {name=M14 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 260 450 0 1 {name=l61 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 220 420 0 0 {name=l62 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 260 390 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 420 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 420 0 0 {name=M15 model=sg13_lv_pmos w=1u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 470 450 0 1 {name=l65 sig_type=std_logic lab=ncas1}
C {devices/lab_pin.sym} 430 420 0 0 {name=l66 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 470 390 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 420 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 420 0 0 {name=M16 model=sg13_lv_nmos w=1u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 680 390 0 1 {name=l69 sig_type=std_logic lab=ncas1}
C {devices/lab_pin.sym} 640 420 0 0 {name=l70 sig_type=std_logic lab=ncas1}
C {devices/lab_pin.sym} 680 450 0 1 {name=l71 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 680 420 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 420 0 0 {name=M17 model=sg13_lv_nmos w=1u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 890 390 0 1 {name=l73 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 850 420 0 0 {name=l74 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 890 450 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 890 420 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 420 0 0 {name=M18 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l77 sig_type=std_logic lab=ncas1}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l78 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 420 0 0 {name=M19 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1310 390 0 1 {name=l81 sig_type=std_logic lab=pcas1}
C {devices/lab_pin.sym} 1270 420 0 0 {name=l82 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1310 450 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1310 420 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 420 0 0 {name=M20 model=sg13_lv_pmos w=1.5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l85 sig_type=std_logic lab=pcas1}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l86 sig_type=std_logic lab=pcas1}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 610 0 0 {name=M21 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 50 640 0 1 {name=l89 sig_type=std_logic lab=pcas1}
C {devices/lab_pin.sym} 10 610 0 0 {name=l90 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 50 580 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 50 610 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 610 0 0 {name=M22 model=sg13_lv_nmos w=8u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 260 580 0 1 {name=l93 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 220 610 0 0 {name=l94 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 260 640 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 610 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 610 0 0 {name=M23 model=sg13_lv_nmos w=32u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 470 580 0 1 {name=l97 sig_type=std_logic lab=gk}
C {devices/lab_pin.sym} 430 610 0 0 {name=l98 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 470 640 0 1 {name=l99 sig_type=std_logic lab=gs}
C {devices/lab_pin.sym} 470 610 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 640 610 0 0 {name=R5 model=rppd body=vss w=1u l=38.65u b=0 m=1}
C {devices/lab_pin.sym} 640 580 0 0 {name=l101 sig_type=std_logic lab=gs}
C {devices/lab_pin.sym} 640 640 0 0 {name=l102 sig_type=std_logic lab=g1}
C {sg13g2_pr/rppd.sym} 850 610 0 0 {name=R6 model=rppd body=vss w=1u l=38.65u b=0 m=1}
C {devices/lab_pin.sym} 850 580 0 0 {name=l103 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 850 640 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 610 0 0 {name=M24 model=sg13_lv_pmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l105 sig_type=std_logic lab=gk}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l106 sig_type=std_logic lab=gk}
C {devices/lab_pin.sym} 1100 580 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 610 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 610 0 0 {name=M25 model=sg13_lv_pmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1310 640 0 1 {name=l109 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 1270 610 0 0 {name=l110 sig_type=std_logic lab=gk}
C {devices/lab_pin.sym} 1310 580 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1310 610 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 610 0 0 {name=M26 model=sg13_lv_pmos w=0.5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l113 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 1480 610 0 0 {name=l114 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 30 800 0 0 {name=M27 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 50 770 0 1 {name=l117 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 10 800 0 0 {name=l118 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 50 830 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 800 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=M28 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 260 830 0 1 {name=l121 sig_type=std_logic lab=gk}
C {devices/lab_pin.sym} 220 800 0 0 {name=l122 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 260 770 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 800 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 430 800 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1}
C {devices/lab_pin.sym} 430 770 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 830 0 0 {name=l126 sig_type=std_logic lab=gk}
C {sg13g2_pr/cap_cmim.sym} 640 800 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l127 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 640 830 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 800 0 0 {name=M29 model=sg13_lv_pmos w=0.5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 890 830 0 1 {name=l129 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 850 800 0 0 {name=l130 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 890 770 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 890 800 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=M30 model=sg13_lv_nmos w=2u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l133 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l134 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 800 0 0 {name=M31 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1310 770 0 1 {name=l137 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1270 800 0 0 {name=l138 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1310 830 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1310 800 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M32 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l141 sig_type=std_logic lab=gk}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l142 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 990 0 0 {name=M33 model=sg13_lv_pmos w=0.5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 50 1020 0 1 {name=l145 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 10 990 0 0 {name=l146 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 50 960 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 50 990 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 990 0 0 {name=M34 model=sg13_lv_nmos w=2u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 260 960 0 1 {name=l149 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 220 990 0 0 {name=l150 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 260 1020 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 990 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 990 0 0 {name=M35 model=sg13_lv_nmos w=2u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 470 960 0 1 {name=l153 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 430 990 0 0 {name=l154 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 470 1020 0 1 {name=l155 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 470 990 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 990 0 0 {name=M36 model=sg13_lv_nmos w=2u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 680 960 0 1 {name=l157 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 640 990 0 0 {name=l158 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 680 1020 0 1 {name=l159 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 680 990 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 990 0 0 {name=M37 model=sg13_lv_pmos w=0.5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 890 1020 0 1 {name=l161 sig_type=std_logic lab=pds}
C {devices/lab_pin.sym} 850 990 0 0 {name=l162 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 890 960 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 890 990 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 990 0 0 {name=M38 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1100 1020 0 1 {name=l165 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l166 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1100 960 0 1 {name=l167 sig_type=std_logic lab=pds}
C {devices/lab_pin.sym} 1100 990 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 990 0 0 {name=M39 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1310 960 0 1 {name=l169 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1270 990 0 0 {name=l170 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1310 1020 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1310 990 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 990 0 0 {name=M40 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1520 1020 0 1 {name=l173 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1480 990 0 0 {name=l174 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 1180 0 0 {name=M41 model=sg13_lv_pmos w=0.5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 50 1210 0 1 {name=l177 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 10 1180 0 0 {name=l178 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 50 1150 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 50 1180 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1180 0 0 {name=M42 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 260 1210 0 1 {name=l181 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 220 1180 0 0 {name=l182 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 260 1150 0 1 {name=l183 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 260 1180 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1180 0 0 {name=M43 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 470 1150 0 1 {name=l185 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 430 1180 0 0 {name=l186 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 470 1210 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 1180 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 1180 0 0 {name=C3 model=cap_cmim w=5u l=5u m=1}
C {devices/lab_pin.sym} 640 1150 0 0 {name=l189 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 640 1210 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 1180 0 0 {name=M44 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 890 1210 0 1 {name=l191 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 850 1180 0 0 {name=l192 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 890 1150 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 890 1180 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1180 0 0 {name=M45 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1100 1150 0 1 {name=l195 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 1060 1180 0 0 {name=l196 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1100 1210 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1180 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 1180 0 0 {name=M46 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1310 1210 0 1 {name=l199 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 1270 1180 0 0 {name=l200 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 1310 1150 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1310 1180 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1180 0 0 {name=M47 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l203 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 1480 1180 0 0 {name=l204 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 1520 1210 0 1 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1180 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 1370 0 0 {name=M48 model=sg13_lv_pmos w=3u l=1u ng=3 m=1}
C {devices/lab_pin.sym} 50 1400 0 1 {name=l207 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 10 1370 0 0 {name=l208 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 50 1340 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 50 1370 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1370 0 0 {name=M49 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 260 1400 0 1 {name=l211 sig_type=std_logic lab=ncasr}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l212 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 260 1340 0 1 {name=l213 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 260 1370 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1370 0 0 {name=M50 model=sg13_lv_nmos w=1.5u l=8u ng=3 m=1}
C {devices/lab_pin.sym} 470 1340 0 1 {name=l215 sig_type=std_logic lab=ncasr}
C {devices/lab_pin.sym} 430 1370 0 0 {name=l216 sig_type=std_logic lab=ncasr}
C {devices/lab_pin.sym} 470 1400 0 1 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 1370 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1370 0 0 {name=M51 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 680 1340 0 1 {name=l219 sig_type=std_logic lab=ncasr}
C {devices/lab_pin.sym} 640 1370 0 0 {name=l220 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 680 1400 0 1 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1370 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 1370 0 0 {name=M52 model=sg13_lv_nmos w=1.5u l=1u ng=3 m=1}
C {devices/lab_pin.sym} 890 1340 0 1 {name=l223 sig_type=std_logic lab=pcs}
C {devices/lab_pin.sym} 850 1370 0 0 {name=l224 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 890 1400 0 1 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 890 1370 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1370 0 0 {name=M53 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1100 1340 0 1 {name=l227 sig_type=std_logic lab=pcasr}
C {devices/lab_pin.sym} 1060 1370 0 0 {name=l228 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 1100 1400 0 1 {name=l229 sig_type=std_logic lab=pcs}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 1370 0 0 {name=M54 model=sg13_lv_pmos w=1.8u l=4u ng=3 m=1}
C {devices/lab_pin.sym} 1310 1400 0 1 {name=l231 sig_type=std_logic lab=pcasr}
C {devices/lab_pin.sym} 1270 1370 0 0 {name=l232 sig_type=std_logic lab=pcasr}
C {devices/lab_pin.sym} 1310 1340 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1310 1370 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1370 0 0 {name=M55 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l235 sig_type=std_logic lab=pcasr}
C {devices/lab_pin.sym} 1480 1370 0 0 {name=l236 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 1520 1340 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l238 sig_type=std_logic lab=vdd}
