v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/miccii_resistors.cir, do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=r1a}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=r1b}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=r2a}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=r2b}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=pina}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=pinb}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=b}
C {sg13g2_pr/rppd.sym} 10 40 0 0 {name=R1 model=rppd body=b w=1u l=38.65u b=0 m=1}
C {devices/lab_pin.sym} 10 10 0 0 {name=l1 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 10 70 0 0 {name=l2 sig_type=std_logic lab=r1m}
C {sg13g2_pr/rppd.sym} 190 40 0 0 {name=R2 model=rppd body=b w=1u l=38.65u b=0 m=1}
C {devices/lab_pin.sym} 190 10 0 0 {name=l3 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 190 70 0 0 {name=l4 sig_type=std_logic lab=r1m}
C {sg13g2_pr/rppd.sym} 370 40 0 0 {name=R3 model=rppd body=b w=1u l=38.65u b=0 m=1}
C {devices/lab_pin.sym} 370 10 0 0 {name=l5 sig_type=std_logic lab=r2a}
C {devices/lab_pin.sym} 370 70 0 0 {name=l6 sig_type=std_logic lab=r2b}
C {sg13g2_pr/rppd.sym} 550 40 0 0 {name=R4 model=rppd body=b w=1u l=38.65u b=0 m=1}
C {devices/lab_pin.sym} 550 10 0 0 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 550 70 0 0 {name=l8 sig_type=std_logic lab=b}
C {sg13g2_pr/rppd.sym} 730 40 0 0 {name=R5 model=rppd body=b w=1u l=38.65u b=0 m=1}
C {devices/lab_pin.sym} 730 10 0 0 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 730 70 0 0 {name=l10 sig_type=std_logic lab=b}
C {sg13g2_pr/rppd.sym} 910 40 0 0 {name=R6 model=rppd body=b w=2u l=1.32u b=0 m=1}
C {devices/lab_pin.sym} 910 10 0 0 {name=l11 sig_type=std_logic lab=pina}
C {devices/lab_pin.sym} 910 70 0 0 {name=l12 sig_type=std_logic lab=pinb}
