v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/inductor.cir, do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {bias.sym} 90 20 0 0 {name=X1}
C {devices/lab_pin.sym} 10 20 0 0 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 10 40 0 0 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 10 60 0 0 {name=l3 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 10 80 0 0 {name=l4 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 10 100 0 0 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 10 120 0 0 {name=l6 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 10 140 0 0 {name=l7 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 10 160 0 0 {name=l8 sig_type=std_logic lab=ncas1}
C {devices/lab_pin.sym} 10 180 0 0 {name=l9 sig_type=std_logic lab=pcas1}
C {devices/lab_pin.sym} 10 200 0 0 {name=l10 sig_type=std_logic lab=ncasr}
C {devices/lab_pin.sym} 10 220 0 0 {name=l11 sig_type=std_logic lab=pcasr}
C {devices/lab_pin.sym} 10 240 0 0 {name=l12 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 10 260 0 0 {name=l13 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 10 280 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 10 300 0 0 {name=l15 sig_type=std_logic lab=vss}
C {follower.sym} 510 20 0 0 {name=X2}
C {devices/lab_pin.sym} 400 20 0 0 {name=l16 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 400 40 0 0 {name=l17 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 400 60 0 0 {name=l18 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 400 80 0 0 {name=l19 sig_type=std_logic lab=aa}
C {devices/lab_pin.sym} 400 100 0 0 {name=l20 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 400 120 0 0 {name=l21 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 400 140 0 0 {name=l22 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 400 160 0 0 {name=l23 sig_type=std_logic lab=pcas1}
C {devices/lab_pin.sym} 400 180 0 0 {name=l24 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 400 200 0 0 {name=l25 sig_type=std_logic lab=qpa}
C {devices/lab_pin.sym} 400 220 0 0 {name=l26 sig_type=std_logic lab=qna}
C {devices/lab_pin.sym} 400 240 0 0 {name=l27 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 400 260 0 0 {name=l28 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 400 280 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {copy_minus.sym} 910 20 0 0 {name=X3}
C {devices/lab_pin.sym} 790 20 0 0 {name=l31 sig_type=std_logic lab=aa}
C {devices/lab_pin.sym} 790 40 0 0 {name=l32 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 790 60 0 0 {name=l33 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 790 80 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 790 100 0 0 {name=l35 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 790 120 0 0 {name=l36 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 790 140 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 790 160 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 40 0 0 {name=C1 model=cap_cmim w=4.7u l=4.7u m=1}
C {devices/lab_pin.sym} 1180 10 0 0 {name=l39 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 1180 70 0 0 {name=l40 sig_type=std_logic lab=qpa}
C {follower.sym} 1680 20 0 0 {name=X4}
C {devices/lab_pin.sym} 1570 20 0 0 {name=l41 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1570 40 0 0 {name=l42 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1570 60 0 0 {name=l43 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1570 80 0 0 {name=l44 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1570 100 0 0 {name=l45 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1570 120 0 0 {name=l46 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 1570 140 0 0 {name=l47 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1570 160 0 0 {name=l48 sig_type=std_logic lab=pcas1}
C {devices/lab_pin.sym} 1570 180 0 0 {name=l49 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1570 200 0 0 {name=l50 sig_type=std_logic lab=qpb}
C {devices/lab_pin.sym} 1570 220 0 0 {name=l51 sig_type=std_logic lab=qnb}
C {devices/lab_pin.sym} 1570 240 0 0 {name=l52 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1570 260 0 0 {name=l53 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1570 280 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1570 300 0 0 {name=l55 sig_type=std_logic lab=vss}
C {copy_plus.sym} 2080 20 0 0 {name=X5}
C {devices/lab_pin.sym} 1960 20 0 0 {name=l56 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1960 40 0 0 {name=l57 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 1960 60 0 0 {name=l58 sig_type=std_logic lab=ncasr}
C {devices/lab_pin.sym} 1960 80 0 0 {name=l59 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1960 100 0 0 {name=l60 sig_type=std_logic lab=pcasr}
C {devices/lab_pin.sym} 1960 120 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 140 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2350 40 0 0 {name=C2 model=cap_cmim w=6.5u l=6.5u m=1}
C {devices/lab_pin.sym} 2350 10 0 0 {name=l63 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2350 70 0 0 {name=l64 sig_type=std_logic lab=qpb}
C {resistors.sym} 2860 20 0 0 {name=X6}
C {devices/lab_pin.sym} 2740 20 0 0 {name=l65 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 2740 40 0 0 {name=l66 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2740 60 0 0 {name=l67 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2740 80 0 0 {name=l68 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2740 100 0 0 {name=l69 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 2740 120 0 0 {name=l70 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2740 140 0 0 {name=l71 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2740 160 0 0 {name=l72 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 2740 180 0 0 {name=l73 sig_type=std_logic lab=vss}
C {capacitor.sym} 130 460 0 0 {name=X7}
C {devices/lab_pin.sym} 10 460 0 0 {name=l74 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 10 480 0 0 {name=l75 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 10 500 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=M1 model=sg13_lv_nmos w=8u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 440 450 0 1 {name=l77 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 400 480 0 0 {name=l78 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 440 510 0 1 {name=l79 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 440 480 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 810 480 0 0 {name=M2 model=sg13_lv_pmos w=16u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 830 510 0 1 {name=l81 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 790 480 0 0 {name=l82 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 830 450 0 1 {name=l83 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 830 480 0 1 {name=l84 sig_type=std_logic lab=vdd}
