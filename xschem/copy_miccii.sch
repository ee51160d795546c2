v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/copy_miccii.cir, do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=r}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=z}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=ncas}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=pb}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=pcas}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 30 40 0 0 {name=M3 model=sg13_lv_nmos w=12u l=3u ng=5 m=1}
C {devices/lab_pin.sym} 50 10 0 1 {name=l1 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 10 40 0 0 {name=l2 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 50 70 0 1 {name=l3 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 50 40 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=M4 model=sg13_lv_nmos w=8u l=2u ng=5 m=1}
C {devices/lab_pin.sym} 260 10 0 1 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 40 0 0 {name=l6 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 260 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 40 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 40 0 0 {name=M5 model=sg13_lv_nmos w=26.4u l=3u ng=11 m=1}
C {devices/lab_pin.sym} 470 10 0 1 {name=l9 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 430 40 0 0 {name=l10 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 470 70 0 1 {name=l11 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 470 40 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 40 0 0 {name=M6 model=sg13_lv_nmos w=17.6u l=2u ng=11 m=1}
C {devices/lab_pin.sym} 680 10 0 1 {name=l13 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 640 40 0 0 {name=l14 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 680 70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 40 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 40 0 0 {name=M7 model=sg13_lv_pmos w=36.8u l=2u ng=5 m=1}
C {devices/lab_pin.sym} 890 70 0 1 {name=l17 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 850 40 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 890 10 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 890 40 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 40 0 0 {name=M8 model=sg13_lv_pmos w=18.4u l=1u ng=5 m=1}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l21 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l22 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1100 10 0 1 {name=l23 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 40 0 0 {name=M9 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1310 10 0 1 {name=l25 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1270 40 0 0 {name=l26 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1310 70 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1310 40 0 1 {name=l28 sig_type=std_logic lab=vss}
