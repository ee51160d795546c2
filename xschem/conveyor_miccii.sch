v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/conveyor_miccii.cir, do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=y}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=z}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vss}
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
C {buffer.sym} 510 20 0 0 {name=X2}
C {devices/lab_pin.sym} 420 20 0 0 {name=l16 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 420 40 0 0 {name=l17 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 60 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 80 0 0 {name=l19 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 100 0 0 {name=l20 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 120 0 0 {name=l21 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 420 140 0 0 {name=l22 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 160 0 0 {name=l23 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 180 0 0 {name=l24 sig_type=std_logic lab=gref}
C {devices/lab_pin.sym} 420 200 0 0 {name=l25 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 420 220 0 0 {name=l26 sig_type=std_logic lab=ncas1}
C {devices/lab_pin.sym} 420 240 0 0 {name=l27 sig_type=std_logic lab=pcas1}
C {devices/lab_pin.sym} 420 260 0 0 {name=l28 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 420 280 0 0 {name=l29 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 420 300 0 0 {name=l30 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 420 320 0 0 {name=l31 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 340 0 0 {name=l32 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 360 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 380 0 0 {name=l34 sig_type=std_logic lab=vss}
C {copy_miccii.sym} 960 20 0 0 {name=X3}
C {devices/lab_pin.sym} 830 20 0 0 {name=l35 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 830 40 0 0 {name=l36 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 830 60 0 0 {name=l37 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 830 80 0 0 {name=l38 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 830 100 0 0 {name=l39 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 830 120 0 0 {name=l40 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 830 140 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 160 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 40 0 0 {name=C1 model=cap_cmim w=2.5u l=2.5u m=1}
C {devices/lab_pin.sym} 1240 10 0 0 {name=l43 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1240 70 0 0 {name=l44 sig_type=std_logic lab=qn}
