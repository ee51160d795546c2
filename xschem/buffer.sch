v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/buffer.cir, do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -210 0 0 0 {name=p1 lab=p1}
C {devices/iopin.sym} -210 40 0 0 {name=p2 lab=n1}
C {devices/iopin.sym} -210 80 0 0 {name=p3 lab=fb}
C {devices/iopin.sym} -210 120 0 0 {name=p4 lab=x}
C {devices/iopin.sym} -210 160 0 0 {name=p5 lab=a}
C {devices/iopin.sym} -210 200 0 0 {name=p6 lab=r}
C {devices/iopin.sym} -210 240 0 0 {name=p7 lab=vref}
C {devices/iopin.sym} -210 280 0 0 {name=p8 lab=nb}
C {devices/iopin.sym} -210 320 0 0 {name=p9 lab=gref}
C {devices/iopin.sym} -210 360 0 0 {name=p10 lab=ncas}
C {devices/iopin.sym} -210 400 0 0 {name=p11 lab=ncas1}
C {devices/iopin.sym} -210 440 0 0 {name=p12 lab=pcas1}
C {devices/iopin.sym} -210 480 0 0 {name=p13 lab=pcas}
C {devices/iopin.sym} -210 520 0 0 {name=p14 lab=qp}
C {devices/iopin.sym} -210 560 0 0 {name=p15 lab=qn}
C {devices/iopin.sym} -210 600 0 0 {name=p16 lab=en}
C {devices/iopin.sym} -210 640 0 0 {name=p17 lab=enb}
C {devices/iopin.sym} -210 680 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -210 720 0 0 {name=p19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 30 40 0 0 {name=M1 model=sg13_lv_nmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 50 10 0 1 {name=l1 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 10 40 0 0 {name=l2 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 50 70 0 1 {name=l3 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 50 40 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=M2 model=sg13_lv_nmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 260 10 0 1 {name=l5 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 220 40 0 0 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 260 70 0 1 {name=l7 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 260 40 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 40 0 0 {name=M3 model=sg13_lv_nmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 470 10 0 1 {name=l9 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 430 40 0 0 {name=l10 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 470 70 0 1 {name=l11 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 470 40 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 40 0 0 {name=M4 model=sg13_lv_nmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 680 10 0 1 {name=l13 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 640 40 0 0 {name=l14 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 70 0 1 {name=l15 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 680 40 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 40 0 0 {name=M5 model=sg13_lv_nmos w=6u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 890 10 0 1 {name=l17 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 850 40 0 0 {name=l18 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 890 70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 890 40 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 40 0 0 {name=M6 model=sg13_lv_nmos w=6u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 1100 10 0 1 {name=l21 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l22 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 40 0 0 {name=M7 model=sg13_lv_nmos w=4u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 1310 10 0 1 {name=l25 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1270 40 0 0 {name=l26 sig_type=std_logic lab=ncas1}
C {devices/lab_pin.sym} 1310 70 0 1 {name=l27 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1310 40 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=M8 model=sg13_lv_nmos w=4u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 1520 10 0 1 {name=l29 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l30 sig_type=std_logic lab=ncas1}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l31 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1520 40 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 230 0 0 {name=M9 model=sg13_lv_pmos w=8u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 50 260 0 1 {name=l33 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 10 230 0 0 {name=l34 sig_type=std_logic lab=pcas1}
C {devices/lab_pin.sym} 50 200 0 1 {name=l35 sig_type=std_logic lab=um}
C {devices/lab_pin.sym} 50 230 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 230 0 0 {name=M10 model=sg13_lv_pmos w=8u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 260 260 0 1 {name=l37 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 230 0 0 {name=l38 sig_type=std_logic lab=pcas1}
C {devices/lab_pin.sym} 260 200 0 1 {name=l39 sig_type=std_logic lab=ua}
C {devices/lab_pin.sym} 260 230 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 230 0 0 {name=M11 model=sg13_lv_pmos w=6u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 470 260 0 1 {name=l41 sig_type=std_logic lab=um}
C {devices/lab_pin.sym} 430 230 0 0 {name=l42 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 470 200 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 230 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 230 0 0 {name=M12 model=sg13_lv_pmos w=6u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 680 260 0 1 {name=l45 sig_type=std_logic lab=ua}
C {devices/lab_pin.sym} 640 230 0 0 {name=l46 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 680 200 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 230 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 230 0 0 {name=M13 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 890 260 0 1 {name=l49 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 850 230 0 0 {name=l50 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 890 200 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 890 230 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 230 0 0 {name=M14 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l53 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l54 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 230 0 0 {name=M15 model=sg13_lv_pmos w=8u l=0.5u ng=5 m=1}
C {devices/lab_pin.sym} 1310 260 0 1 {name=l57 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1270 230 0 0 {name=l58 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1310 200 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1310 230 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 230 0 0 {name=M16 model=sg13_lv_pmos w=8u l=1u ng=5 m=1}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l61 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l62 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l63 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 30 420 0 0 {name=M17 model=sg13_lv_nmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 50 390 0 1 {name=l65 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 10 420 0 0 {name=l66 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 50 450 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 420 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 420 0 0 {name=M18 model=sg13_lv_nmos w=4u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 260 390 0 1 {name=l69 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 420 0 0 {name=l70 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 260 450 0 1 {name=l71 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 260 420 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 430 420 0 0 {name=R1 model=rppd body=vss w=0.5u l=40u b=0 m=1}
C {devices/lab_pin.sym} 430 390 0 0 {name=l73 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 430 450 0 0 {name=l74 sig_type=std_logic lab=az}
C {sg13g2_pr/cap_cmim.sym} 640 420 0 0 {name=C1 model=cap_cmim w=9u l=9u m=1}
C {devices/lab_pin.sym} 640 390 0 0 {name=l75 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 640 450 0 0 {name=l76 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 420 0 0 {name=M19 model=sg13_lv_nmos w=1.2u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 890 390 0 1 {name=l77 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 850 420 0 0 {name=l78 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 890 450 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 890 420 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 420 0 0 {name=M20 model=sg13_lv_pmos w=2.4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l81 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l82 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 420 0 0 {name=M21 model=sg13_lv_pmos w=2.4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1310 450 0 1 {name=l85 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1270 420 0 0 {name=l86 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1310 390 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1310 420 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=M22 model=sg13_lv_nmos w=1.2u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l89 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l90 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 30 610 0 0 {name=M23 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 50 580 0 1 {name=l93 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 10 610 0 0 {name=l94 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 50 640 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 610 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 610 0 0 {name=M24 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 260 640 0 1 {name=l97 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 220 610 0 0 {name=l98 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 260 580 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 610 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 610 0 0 {name=M25 model=sg13_lv_pmos w=8u l=0.5u ng=5 m=1}
C {devices/lab_pin.sym} 470 640 0 1 {name=l101 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 430 610 0 0 {name=l102 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 470 580 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 610 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 610 0 0 {name=M26 model=sg13_lv_pmos w=8u l=1u ng=5 m=1}
C {devices/lab_pin.sym} 680 640 0 1 {name=l105 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 640 610 0 0 {name=l106 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 680 580 0 1 {name=l107 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 680 610 0 1 {name=l108 sig_type=std_logic lab=vdd}
