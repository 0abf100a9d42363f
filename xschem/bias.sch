v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IB_FLIP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IB_RECT}
C {iopin.sym} -400 160 0 0 {name=p5 lab=IB_POL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB_MON}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 W=2 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 0 0 1 {name=l0_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0_B sig_type=std_logic lab=VSS}
T {unit diode, weak inversion at 25 nA} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MN2 W=16 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l1_D sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 0 0 1 {name=l1_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 30 0 0 {name=l1_S sig_type=std_logic lab=RS}
C {lab_pin.sym} 420 0 0 0 {name=l1_B sig_type=std_logic lab=VSS}
T {8 units, sets n*UT*ln(8) across R} 430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MP1 W=2 L=8 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 30 0 0 {name=l2_D sig_type=std_logic lab=VBN}
C {lab_pin.sym} 780 0 0 1 {name=l2_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -30 0 0 {name=l2_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 820 0 0 0 {name=l2_B sig_type=std_logic lab=VOUT}
T {1:1 mirror, long for low CLM} 830 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MP2 W=2 L=8 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 30 0 0 {name=l3_D sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 0 0 1 {name=l3_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 -30 0 0 {name=l3_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1220 0 0 0 {name=l3_B sig_type=std_logic lab=VOUT}
T {1:1 mirror diode} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 30 0 0 {name=l4_M sig_type=std_logic lab=RS}
C {lab_pin.sym} 1600 -30 0 0 {name=l4_P sig_type=std_logic lab=R1}
C {lab_pin.sym} 1580 0 0 1 {name=l4_B sig_type=std_logic lab=VSS}
T {300 kohm segment, 13 give 3.9 Mohm for 25 nA} 1630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 30 0 0 {name=l5_M sig_type=std_logic lab=R1}
C {lab_pin.sym} 2000 -30 0 0 {name=l5_P sig_type=std_logic lab=R2}
C {lab_pin.sym} 1980 0 0 1 {name=l5_B sig_type=std_logic lab=VSS}
T {segment} 2030 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l6_M sig_type=std_logic lab=R2}
C {lab_pin.sym} 0 210 0 0 {name=l6_P sig_type=std_logic lab=R3}
C {lab_pin.sym} -20 240 0 1 {name=l6_B sig_type=std_logic lab=VSS}
T {segment} 30 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 240 0 0 {name=R4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l7_M sig_type=std_logic lab=R3}
C {lab_pin.sym} 400 210 0 0 {name=l7_P sig_type=std_logic lab=R4}
C {lab_pin.sym} 380 240 0 1 {name=l7_B sig_type=std_logic lab=VSS}
T {segment} 430 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 240 0 0 {name=R5 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l8_M sig_type=std_logic lab=R4}
C {lab_pin.sym} 800 210 0 0 {name=l8_P sig_type=std_logic lab=R5}
C {lab_pin.sym} 780 240 0 1 {name=l8_B sig_type=std_logic lab=VSS}
T {segment} 830 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 240 0 0 {name=R6 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l9_M sig_type=std_logic lab=R5}
C {lab_pin.sym} 1200 210 0 0 {name=l9_P sig_type=std_logic lab=R6}
C {lab_pin.sym} 1180 240 0 1 {name=l9_B sig_type=std_logic lab=VSS}
T {segment} 1230 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 240 0 0 {name=R7 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l10_M sig_type=std_logic lab=R6}
C {lab_pin.sym} 1600 210 0 0 {name=l10_P sig_type=std_logic lab=R7}
C {lab_pin.sym} 1580 240 0 1 {name=l10_B sig_type=std_logic lab=VSS}
T {segment} 1630 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 240 0 0 {name=R8 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=l11_M sig_type=std_logic lab=R7}
C {lab_pin.sym} 2000 210 0 0 {name=l11_P sig_type=std_logic lab=R8}
C {lab_pin.sym} 1980 240 0 1 {name=l11_B sig_type=std_logic lab=VSS}
T {segment} 2030 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R9 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 510 0 0 {name=l12_M sig_type=std_logic lab=R8}
C {lab_pin.sym} 0 450 0 0 {name=l12_P sig_type=std_logic lab=R9}
C {lab_pin.sym} -20 480 0 1 {name=l12_B sig_type=std_logic lab=VSS}
T {segment} 30 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 480 0 0 {name=R10 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 510 0 0 {name=l13_M sig_type=std_logic lab=R9}
C {lab_pin.sym} 400 450 0 0 {name=l13_P sig_type=std_logic lab=R10}
C {lab_pin.sym} 380 480 0 1 {name=l13_B sig_type=std_logic lab=VSS}
T {segment} 430 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 480 0 0 {name=R11 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 510 0 0 {name=l14_M sig_type=std_logic lab=R10}
C {lab_pin.sym} 800 450 0 0 {name=l14_P sig_type=std_logic lab=R11}
C {lab_pin.sym} 780 480 0 1 {name=l14_B sig_type=std_logic lab=VSS}
T {segment} 830 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 480 0 0 {name=R12 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 510 0 0 {name=l15_M sig_type=std_logic lab=R11}
C {lab_pin.sym} 1200 450 0 0 {name=l15_P sig_type=std_logic lab=R12}
C {lab_pin.sym} 1180 480 0 1 {name=l15_B sig_type=std_logic lab=VSS}
T {segment} 1230 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 480 0 0 {name=R13 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 510 0 0 {name=l16_M sig_type=std_logic lab=R12}
C {lab_pin.sym} 1600 450 0 0 {name=l16_P sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 480 0 1 {name=l16_B sig_type=std_logic lab=VSS}
T {segment} 1630 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 480 0 0 {name=MSU W=0.42 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 510 0 0 {name=l17_D sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1980 480 0 1 {name=l17_G sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 450 0 0 {name=l17_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 480 0 0 {name=l17_B sig_type=std_logic lab=VOUT}
T {injects into MN1 while X is low} 2030 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 720 0 0 {name=MXP W=2 L=8 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 750 0 0 {name=l18_D sig_type=std_logic lab=X}
C {lab_pin.sym} -20 720 0 1 {name=l18_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 690 0 0 {name=l18_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 720 0 0 {name=l18_B sig_type=std_logic lab=VOUT}
T {lifts X once the loop carries current} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 720 0 0 {name=MXN W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 690 0 0 {name=l19_D sig_type=std_logic lab=X}
C {lab_pin.sym} 380 720 0 1 {name=l19_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 750 0 0 {name=l19_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 720 0 0 {name=l19_B sig_type=std_logic lab=VSS}
T {leakage holds X low when the loop is off} 430 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 720 0 0 {name=CX W=5 L=5 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 800 690 0 0 {name=l20_c0 sig_type=std_logic lab=X}
C {lab_pin.sym} 800 750 0 0 {name=l20_c1 sig_type=std_logic lab=VSS}
T {50 fF keeps X low while VOUT ramps} 830 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 720 0 0 {name=MO1 W=2 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 690 0 0 {name=l21_D sig_type=std_logic lab=IB_FLIP}
C {lab_pin.sym} 1180 720 0 1 {name=l21_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 750 0 0 {name=l21_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l21_B sig_type=std_logic lab=VSS}
T {25 nA sink, copy of MN1} 1230 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 720 0 0 {name=MO2 W=2 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 690 0 0 {name=l22_D sig_type=std_logic lab=IB_RECT}
C {lab_pin.sym} 1580 720 0 1 {name=l22_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 750 0 0 {name=l22_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 720 0 0 {name=l22_B sig_type=std_logic lab=VSS}
T {25 nA sink, copy of MN1} 1630 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 720 0 0 {name=MO3 W=2 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 690 0 0 {name=l23_D sig_type=std_logic lab=IB_POL}
C {lab_pin.sym} 1980 720 0 1 {name=l23_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 750 0 0 {name=l23_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 720 0 0 {name=l23_B sig_type=std_logic lab=VSS}
T {25 nA sink, copy of MN1} 2030 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=MO4 W=2 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 930 0 0 {name=l24_D sig_type=std_logic lab=IB_MON}
C {lab_pin.sym} -20 960 0 1 {name=l24_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 990 0 0 {name=l24_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l24_B sig_type=std_logic lab=VSS}
T {25 nA sink, copy of MN1} 30 890 0 0 0.2 0.2 {}
C {capa.sym} 400 960 0 0 {name=CW1 value=50f}
C {lab_pin.sym} 400 930 0 0 {name=l25_p sig_type=std_logic lab=IB_FLIP}
C {lab_pin.sym} 400 990 0 0 {name=l25_m sig_type=std_logic lab=VSS}
T {wire estimate, IB line to flip_end} 430 890 0 0 0.2 0.2 {}
C {capa.sym} 800 960 0 0 {name=CW2 value=50f}
C {lab_pin.sym} 800 930 0 0 {name=l26_p sig_type=std_logic lab=IB_RECT}
C {lab_pin.sym} 800 990 0 0 {name=l26_m sig_type=std_logic lab=VSS}
T {wire estimate, IB line to the rectifier} 830 890 0 0 0.2 0.2 {}
C {capa.sym} 1200 960 0 0 {name=CW3 value=50f}
C {lab_pin.sym} 1200 930 0 0 {name=l27_p sig_type=std_logic lab=IB_POL}
C {lab_pin.sym} 1200 990 0 0 {name=l27_m sig_type=std_logic lab=VSS}
T {wire estimate, IB line to polarity} 1230 890 0 0 0.2 0.2 {}
C {capa.sym} 1600 960 0 0 {name=CW4 value=50f}
C {lab_pin.sym} 1600 930 0 0 {name=l28_p sig_type=std_logic lab=IB_MON}
C {lab_pin.sym} 1600 990 0 0 {name=l28_m sig_type=std_logic lab=VSS}
T {wire estimate, IB line to vout_monitor} 1630 890 0 0 0.2 0.2 {}
