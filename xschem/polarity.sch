v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB}
C {opin.sym} -400 240 0 0 {name=p7 lab=POL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MB1 W=2 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 30 0 0 {name=l0_D sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l0_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l0_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 0 0 0 {name=l0_B sig_type=std_logic lab=VOUT}
T {diode for the 15 to 40 nA from the bias cell} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MB2 W=4 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 30 0 0 {name=l1_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 0 0 1 {name=l1_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 -30 0 0 {name=l1_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 0 0 0 {name=l1_B sig_type=std_logic lab=VOUT}
T {2x tail, sets the decision time} 430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MI1 W=4 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 30 0 0 {name=l2_D sig_type=std_logic lab=A}
C {lab_pin.sym} 780 0 0 1 {name=l2_G sig_type=std_logic lab=VP}
C {lab_pin.sym} 820 -30 0 0 {name=l2_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l2_B sig_type=std_logic lab=VOUT}
T {PMOS pair works down to -0.3 V, well at VOUT lifts TAIL for headroom at 0 V} 830 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MI2 W=4 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 30 0 0 {name=l3_D sig_type=std_logic lab=B}
C {lab_pin.sym} 1180 0 0 1 {name=l3_G sig_type=std_logic lab=VN}
C {lab_pin.sym} 1220 -30 0 0 {name=l3_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l3_B sig_type=std_logic lab=VOUT}
T {same as MI1} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=ML1 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l4_D sig_type=std_logic lab=A}
C {lab_pin.sym} 1580 0 0 1 {name=l4_G sig_type=std_logic lab=A}
C {lab_pin.sym} 1620 30 0 0 {name=l4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l4_B sig_type=std_logic lab=VSS}
T {diode load} 1630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=ML2 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l5_D sig_type=std_logic lab=B}
C {lab_pin.sym} 1980 0 0 1 {name=l5_G sig_type=std_logic lab=B}
C {lab_pin.sym} 2020 30 0 0 {name=l5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l5_B sig_type=std_logic lab=VSS}
T {diode load} 2030 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=ML3 W=1.2 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 210 0 0 {name=l6_D sig_type=std_logic lab=A}
C {lab_pin.sym} -20 240 0 1 {name=l6_G sig_type=std_logic lab=B}
C {lab_pin.sym} 20 270 0 0 {name=l6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l6_B sig_type=std_logic lab=VSS}
T {1.2x cross-coupled, about 10 mV of hysteresis} 30 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 240 0 0 {name=ML4 W=1.2 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 210 0 0 {name=l7_D sig_type=std_logic lab=B}
C {lab_pin.sym} 380 240 0 1 {name=l7_G sig_type=std_logic lab=A}
C {lab_pin.sym} 420 270 0 0 {name=l7_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 240 0 0 {name=l7_B sig_type=std_logic lab=VSS}
T {same as ML3} 430 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 240 0 0 {name=MO1 W=0.5 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 210 0 0 {name=l8_D sig_type=std_logic lab=C}
C {lab_pin.sym} 780 240 0 1 {name=l8_G sig_type=std_logic lab=B}
C {lab_pin.sym} 820 270 0 0 {name=l8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 240 0 0 {name=l8_B sig_type=std_logic lab=VSS}
T {half copy of ML2, small load on B} 830 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 240 0 0 {name=MO2 W=0.5 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 210 0 0 {name=l9_D sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 240 0 1 {name=l9_G sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 270 0 0 {name=l9_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 240 0 0 {name=l9_B sig_type=std_logic lab=VSS}
T {half copy of ML1, small load on A} 1230 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 240 0 0 {name=MO3 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 270 0 0 {name=l10_D sig_type=std_logic lab=C}
C {lab_pin.sym} 1580 240 0 1 {name=l10_G sig_type=std_logic lab=C}
C {lab_pin.sym} 1620 210 0 0 {name=l10_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 240 0 0 {name=l10_B sig_type=std_logic lab=VDD}
T {mirror on VDD, thick oxide for leakage} 1630 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 240 0 0 {name=MO4 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 270 0 0 {name=l11_D sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 240 0 1 {name=l11_G sig_type=std_logic lab=C}
C {lab_pin.sym} 2020 210 0 0 {name=l11_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 240 0 0 {name=l11_B sig_type=std_logic lab=VDD}
T {mirror on VDD, thick oxide for leakage} 2030 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MO5 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 510 0 0 {name=l12_D sig_type=std_logic lab=POLB}
C {lab_pin.sym} -20 480 0 1 {name=l12_G sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 450 0 0 {name=l12_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l12_B sig_type=std_logic lab=VDD}
T {long to limit crossover current on the slow OUT edge} 30 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 480 0 0 {name=MO6 W=0.5 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 450 0 0 {name=l13_D sig_type=std_logic lab=POLB}
C {lab_pin.sym} 380 480 0 1 {name=l13_G sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 510 0 0 {name=l13_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 480 0 0 {name=l13_B sig_type=std_logic lab=VSS}
T {long to limit crossover current} 430 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 480 0 0 {name=MO7 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 510 0 0 {name=l14_D sig_type=std_logic lab=POL}
C {lab_pin.sym} 780 480 0 1 {name=l14_G sig_type=std_logic lab=POLB}
C {lab_pin.sym} 820 450 0 0 {name=l14_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 480 0 0 {name=l14_B sig_type=std_logic lab=VDD}
T {output drive, thick oxide for leakage} 830 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 480 0 0 {name=MO8 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 450 0 0 {name=l15_D sig_type=std_logic lab=POL}
C {lab_pin.sym} 1180 480 0 1 {name=l15_G sig_type=std_logic lab=POLB}
C {lab_pin.sym} 1220 510 0 0 {name=l15_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l15_B sig_type=std_logic lab=VSS}
T {output drive, thick oxide for leakage} 1230 410 0 0 0.2 0.2 {}
