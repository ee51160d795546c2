v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/miccii_inductor.cir, do not edit.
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
C {conveyor_miccii.sym} 170 20 0 0 {name=X1}
C {devices/lab_pin.sym} 10 20 0 0 {name=l1 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 10 40 0 0 {name=l2 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 10 60 0 0 {name=l3 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 10 80 0 0 {name=l4 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 10 100 0 0 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 10 120 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 10 140 0 0 {name=l7 sig_type=std_logic lab=vss}
C {miccii_resistors.sym} 670 20 0 0 {name=X2}
C {devices/lab_pin.sym} 500 20 0 0 {name=l8 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 500 40 0 0 {name=l9 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 500 60 0 0 {name=l10 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 500 80 0 0 {name=l11 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 500 100 0 0 {name=l12 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 500 120 0 0 {name=l13 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 500 140 0 0 {name=l14 sig_type=std_logic lab=vss}
C {capacitor.sym} 1110 20 0 0 {name=X3}
C {devices/lab_pin.sym} 990 20 0 0 {name=l15 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 990 40 0 0 {name=l16 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 990 60 0 0 {name=l17 sig_type=std_logic lab=vss}
