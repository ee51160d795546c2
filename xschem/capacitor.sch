v {xschem version=3.4.7 file_version=1.2
* Written by tools/schematic.py from xschem/source/capacitor.cir, do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -220 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -220 40 0 0 {name=p2 lab=bottom}
C {devices/iopin.sym} -220 80 0 0 {name=p3 lab=b}
C {sg13g2_pr/cap_cmim.sym} 10 40 0 0 {name=C0_0 model=cap_cmim w=2.04u l=2.04u m=1}
C {devices/lab_pin.sym} 10 10 0 0 {name=l1 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 10 70 0 0 {name=l2 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 190 40 0 0 {name=C0_1 model=cap_cmim w=9.08u l=2.04u m=1}
C {devices/lab_pin.sym} 190 10 0 0 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 190 70 0 0 {name=l4 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 370 40 0 0 {name=C0_2 model=cap_cmim w=9.08u l=2.04u m=1}
C {devices/lab_pin.sym} 370 10 0 0 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 370 70 0 0 {name=l6 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 550 40 0 0 {name=C0_3 model=cap_cmim w=9.08u l=2.04u m=1}
C {devices/lab_pin.sym} 550 10 0 0 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 550 70 0 0 {name=l8 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 730 40 0 0 {name=C0_4 model=cap_cmim w=9.08u l=2.04u m=1}
C {devices/lab_pin.sym} 730 10 0 0 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 730 70 0 0 {name=l10 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 910 40 0 0 {name=C0_5 model=cap_cmim w=2.04u l=2.04u m=1}
C {devices/lab_pin.sym} 910 10 0 0 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 910 70 0 0 {name=l12 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 1090 40 0 0 {name=C1_0 model=cap_cmim w=2.04u l=9.08u m=1}
C {devices/lab_pin.sym} 1090 10 0 0 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1090 70 0 0 {name=l14 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 1270 40 0 0 {name=C1_1 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 1270 10 0 0 {name=l15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l16 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 10 230 0 0 {name=C1_2 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 10 200 0 0 {name=l17 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 10 260 0 0 {name=l18 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 190 230 0 0 {name=C1_3 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 190 200 0 0 {name=l19 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 190 260 0 0 {name=l20 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 370 230 0 0 {name=C1_4 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 370 200 0 0 {name=l21 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 370 260 0 0 {name=l22 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 550 230 0 0 {name=C1_5 model=cap_cmim w=2.04u l=9.08u m=1}
C {devices/lab_pin.sym} 550 200 0 0 {name=l23 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 550 260 0 0 {name=l24 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 730 230 0 0 {name=C2_0 model=cap_cmim w=2.04u l=9.08u m=1}
C {devices/lab_pin.sym} 730 200 0 0 {name=l25 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 730 260 0 0 {name=l26 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 910 230 0 0 {name=C2_1 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 910 200 0 0 {name=l27 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 910 260 0 0 {name=l28 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 1090 230 0 0 {name=C2_2 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 1090 200 0 0 {name=l29 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1090 260 0 0 {name=l30 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 1270 230 0 0 {name=C2_3 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 1270 200 0 0 {name=l31 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1270 260 0 0 {name=l32 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 10 420 0 0 {name=C2_4 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 10 390 0 0 {name=l33 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 10 450 0 0 {name=l34 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 190 420 0 0 {name=C2_5 model=cap_cmim w=2.04u l=9.08u m=1}
C {devices/lab_pin.sym} 190 390 0 0 {name=l35 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 190 450 0 0 {name=l36 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 370 420 0 0 {name=C3_0 model=cap_cmim w=2.04u l=9.08u m=1}
C {devices/lab_pin.sym} 370 390 0 0 {name=l37 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 370 450 0 0 {name=l38 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 550 420 0 0 {name=C3_1 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 550 390 0 0 {name=l39 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 550 450 0 0 {name=l40 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 730 420 0 0 {name=C3_2 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 730 390 0 0 {name=l41 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 730 450 0 0 {name=l42 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 910 420 0 0 {name=C3_3 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 910 390 0 0 {name=l43 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 910 450 0 0 {name=l44 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 1090 420 0 0 {name=C3_4 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 1090 390 0 0 {name=l45 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1090 450 0 0 {name=l46 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 1270 420 0 0 {name=C3_5 model=cap_cmim w=2.04u l=9.08u m=1}
C {devices/lab_pin.sym} 1270 390 0 0 {name=l47 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1270 450 0 0 {name=l48 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 10 610 0 0 {name=C4_0 model=cap_cmim w=2.04u l=9.08u m=1}
C {devices/lab_pin.sym} 10 580 0 0 {name=l49 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 10 640 0 0 {name=l50 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 190 610 0 0 {name=C4_1 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 190 580 0 0 {name=l51 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 190 640 0 0 {name=l52 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 370 610 0 0 {name=C4_2 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 370 580 0 0 {name=l53 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 370 640 0 0 {name=l54 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 550 610 0 0 {name=C4_3 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 550 580 0 0 {name=l55 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 550 640 0 0 {name=l56 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 730 610 0 0 {name=C4_4 model=cap_cmim w=9.08u l=9.08u m=1}
C {devices/lab_pin.sym} 730 580 0 0 {name=l57 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 730 640 0 0 {name=l58 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 910 610 0 0 {name=C4_5 model=cap_cmim w=2.04u l=9.08u m=1}
C {devices/lab_pin.sym} 910 580 0 0 {name=l59 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 910 640 0 0 {name=l60 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 1090 610 0 0 {name=C5_0 model=cap_cmim w=2.04u l=2.04u m=1}
C {devices/lab_pin.sym} 1090 580 0 0 {name=l61 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1090 640 0 0 {name=l62 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 1270 610 0 0 {name=C5_1 model=cap_cmim w=9.08u l=2.04u m=1}
C {devices/lab_pin.sym} 1270 580 0 0 {name=l63 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1270 640 0 0 {name=l64 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 10 800 0 0 {name=C5_2 model=cap_cmim w=9.08u l=2.04u m=1}
C {devices/lab_pin.sym} 10 770 0 0 {name=l65 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 10 830 0 0 {name=l66 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 190 800 0 0 {name=C5_3 model=cap_cmim w=9.08u l=2.04u m=1}
C {devices/lab_pin.sym} 190 770 0 0 {name=l67 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 190 830 0 0 {name=l68 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 370 800 0 0 {name=C5_4 model=cap_cmim w=9.08u l=2.04u m=1}
C {devices/lab_pin.sym} 370 770 0 0 {name=l69 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 370 830 0 0 {name=l70 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 550 800 0 0 {name=C5_5 model=cap_cmim w=2.04u l=2.04u m=1}
C {devices/lab_pin.sym} 550 770 0 0 {name=l71 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 550 830 0 0 {name=l72 sig_type=std_logic lab=b}
