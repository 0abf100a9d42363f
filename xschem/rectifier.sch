v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=RECT_EN}
C {opin.sym} -400 280 0 0 {name=p8 lab=COND}
C {ipin.sym} -400 320 0 0 {name=p9 lab=DISCHARGE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MB1 W=2 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 30 0 0 {name=l0_D sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l0_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l0_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 0 0 0 {name=l0_B sig_type=std_logic lab=VOUT}
T {diode for the 15 to 40 nA from the bias cell} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MB2 W=2 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 30 0 0 {name=l1_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 380 0 0 1 {name=l1_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 -30 0 0 {name=l1_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 0 0 0 {name=l1_B sig_type=std_logic lab=VOUT}
T {1:1 copy into the NMOS reference} 430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MB3 W=4 L=16 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -30 0 0 {name=l2_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 780 0 0 1 {name=l2_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 30 0 0 {name=l2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l2_B sig_type=std_logic lab=VSS}
T {NMOS reference, as large as the sinks} 830 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=PP W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 30 0 0 {name=l3_D sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1180 0 0 1 {name=l3_G sig_type=std_logic lab=PGP}
C {lab_pin.sym} 1220 -30 0 0 {name=l3_S sig_type=std_logic lab=VP}
C {lab_pin.sym} 1220 0 0 0 {name=l3_B sig_type=std_logic lab=VMP}
T {about 1.9 kohm on at tt, so 1 mV of offset moves turn-off by 0.5 uA} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=PN W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 30 0 0 {name=l4_D sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1580 0 0 1 {name=l4_G sig_type=std_logic lab=PGN}
C {lab_pin.sym} 1620 -30 0 0 {name=l4_S sig_type=std_logic lab=VN}
C {lab_pin.sym} 1620 0 0 0 {name=l4_B sig_type=std_logic lab=VMN}
T {same as PP} 1630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=GP W=40 L=0.5 nf=4 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l5_D sig_type=std_logic lab=VP}
C {lab_pin.sym} 1980 0 0 1 {name=l5_G sig_type=std_logic lab=VN}
C {lab_pin.sym} 2020 30 0 0 {name=l5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l5_B sig_type=std_logic lab=VSS}
T {about 50 ohm, holds the low pin for some mA} 2030 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=GN W=40 L=0.5 nf=4 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 210 0 0 {name=l6_D sig_type=std_logic lab=VN}
C {lab_pin.sym} -20 240 0 1 {name=l6_G sig_type=std_logic lab=VP}
C {lab_pin.sym} 20 270 0 0 {name=l6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l6_B sig_type=std_logic lab=VSS}
T {same as GP} 30 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 240 0 0 {name=MXP1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 270 0 0 {name=l7_D sig_type=std_logic lab=VMP}
C {lab_pin.sym} 380 240 0 1 {name=l7_G sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 210 0 0 {name=l7_S sig_type=std_logic lab=VP}
C {lab_pin.sym} 420 240 0 0 {name=l7_B sig_type=std_logic lab=VMP}
T {well follows VP once it is a threshold above VOUT} 430 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 240 0 0 {name=MXP2 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 270 0 0 {name=l8_D sig_type=std_logic lab=VMP}
C {lab_pin.sym} 780 240 0 1 {name=l8_G sig_type=std_logic lab=VP}
C {lab_pin.sym} 820 210 0 0 {name=l8_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 820 240 0 0 {name=l8_B sig_type=std_logic lab=VMP}
T {well follows VOUT once VP is a threshold below} 830 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 240 0 0 {name=MTP1 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 270 0 0 {name=l9_D sig_type=std_logic lab=VMP}
C {lab_pin.sym} 1180 240 0 1 {name=l9_G sig_type=std_logic lab=XQP}
C {lab_pin.sym} 1220 210 0 0 {name=l9_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1220 240 0 0 {name=l9_B sig_type=std_logic lab=VMP}
T {ties the well to VOUT while the comparator sees VP low} 1230 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 240 0 0 {name=MTP2 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 270 0 0 {name=l10_D sig_type=std_logic lab=VMP}
C {lab_pin.sym} 1580 240 0 1 {name=l10_G sig_type=std_logic lab=XBP}
C {lab_pin.sym} 1620 210 0 0 {name=l10_S sig_type=std_logic lab=VP}
C {lab_pin.sym} 1620 240 0 0 {name=l10_B sig_type=std_logic lab=VMP}
T {ties the well to VP while the comparator sees VP high} 1630 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 240 0 0 {name=CXP W=15 L=15 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 2000 210 0 0 {name=l11_c0 sig_type=std_logic lab=VMP}
C {lab_pin.sym} 2000 270 0 0 {name=l11_c1 sig_type=std_logic lab=VSS}
T {reservoir for the driver edges} 2030 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MIP1 W=0.5 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 510 0 0 {name=l12_D sig_type=std_logic lab=SUP}
C {lab_pin.sym} -20 480 0 1 {name=l12_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 450 0 0 {name=l12_S sig_type=std_logic lab=VMP}
C {lab_pin.sym} 20 480 0 0 {name=l12_B sig_type=std_logic lab=VMP}
T {Schmitt trigger on XP, a kick on XP after the decision must not undo it} 30 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 480 0 0 {name=MIP2 W=0.5 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 510 0 0 {name=l13_D sig_type=std_logic lab=XBP}
C {lab_pin.sym} 380 480 0 1 {name=l13_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 420 450 0 0 {name=l13_S sig_type=std_logic lab=SUP}
C {lab_pin.sym} 420 480 0 0 {name=l13_B sig_type=std_logic lab=VMP}
T {Schmitt trigger, long for low crossover current} 430 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 480 0 0 {name=MIP3 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 510 0 0 {name=l14_D sig_type=std_logic lab=SUP}
C {lab_pin.sym} 780 480 0 1 {name=l14_G sig_type=std_logic lab=XBP}
C {lab_pin.sym} 820 450 0 0 {name=l14_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l14_B sig_type=std_logic lab=VMP}
T {Schmitt feedback} 830 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 480 0 0 {name=MIP4 W=0.5 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 450 0 0 {name=l15_D sig_type=std_logic lab=SDP}
C {lab_pin.sym} 1180 480 0 1 {name=l15_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 1220 510 0 0 {name=l15_S sig_type=std_logic lab=LP}
C {lab_pin.sym} 1220 480 0 0 {name=l15_B sig_type=std_logic lab=VSS}
T {Schmitt trigger} 1230 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 480 0 0 {name=MIP5 W=0.5 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 450 0 0 {name=l16_D sig_type=std_logic lab=XBP}
C {lab_pin.sym} 1580 480 0 1 {name=l16_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 1620 510 0 0 {name=l16_S sig_type=std_logic lab=SDP}
C {lab_pin.sym} 1620 480 0 0 {name=l16_B sig_type=std_logic lab=VSS}
T {Schmitt trigger} 1630 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 480 0 0 {name=MIP6 W=0.5 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 450 0 0 {name=l17_D sig_type=std_logic lab=SDP}
C {lab_pin.sym} 1980 480 0 1 {name=l17_G sig_type=std_logic lab=XBP}
C {lab_pin.sym} 2020 510 0 0 {name=l17_S sig_type=std_logic lab=VMP}
C {lab_pin.sym} 2020 480 0 0 {name=l17_B sig_type=std_logic lab=VSS}
T {Schmitt feedback} 2030 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=MIP7 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 690 0 0 {name=l18_D sig_type=std_logic lab=LP}
C {lab_pin.sym} -20 720 0 1 {name=l18_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 750 0 0 {name=l18_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l18_B sig_type=std_logic lab=VSS}
T {starves the pull-down at about 100 nA, XP can sit mid-rail for 100 us at the end of conduction} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 720 0 0 {name=MXN1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 750 0 0 {name=l19_D sig_type=std_logic lab=VMN}
C {lab_pin.sym} 380 720 0 1 {name=l19_G sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 690 0 0 {name=l19_S sig_type=std_logic lab=VN}
C {lab_pin.sym} 420 720 0 0 {name=l19_B sig_type=std_logic lab=VMN}
T {same as MXP1} 430 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 720 0 0 {name=MXN2 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 750 0 0 {name=l20_D sig_type=std_logic lab=VMN}
C {lab_pin.sym} 780 720 0 1 {name=l20_G sig_type=std_logic lab=VN}
C {lab_pin.sym} 820 690 0 0 {name=l20_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 820 720 0 0 {name=l20_B sig_type=std_logic lab=VMN}
T {same as MXP2} 830 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 720 0 0 {name=MTN1 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 750 0 0 {name=l21_D sig_type=std_logic lab=VMN}
C {lab_pin.sym} 1180 720 0 1 {name=l21_G sig_type=std_logic lab=XQN}
C {lab_pin.sym} 1220 690 0 0 {name=l21_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1220 720 0 0 {name=l21_B sig_type=std_logic lab=VMN}
T {same as MTP1} 1230 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 720 0 0 {name=MTN2 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 750 0 0 {name=l22_D sig_type=std_logic lab=VMN}
C {lab_pin.sym} 1580 720 0 1 {name=l22_G sig_type=std_logic lab=XBN}
C {lab_pin.sym} 1620 690 0 0 {name=l22_S sig_type=std_logic lab=VN}
C {lab_pin.sym} 1620 720 0 0 {name=l22_B sig_type=std_logic lab=VMN}
T {same as MTP2} 1630 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 720 0 0 {name=CXN W=15 L=15 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 2000 690 0 0 {name=l23_c0 sig_type=std_logic lab=VMN}
C {lab_pin.sym} 2000 750 0 0 {name=l23_c1 sig_type=std_logic lab=VSS}
T {same as CXP} 2030 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 960 0 0 {name=MIN1 W=0.5 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 990 0 0 {name=l24_D sig_type=std_logic lab=SUN}
C {lab_pin.sym} -20 960 0 1 {name=l24_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 930 0 0 {name=l24_S sig_type=std_logic lab=VMN}
C {lab_pin.sym} 20 960 0 0 {name=l24_B sig_type=std_logic lab=VMN}
T {same as MIP1} 30 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 960 0 0 {name=MIN2 W=0.5 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 990 0 0 {name=l25_D sig_type=std_logic lab=XBN}
C {lab_pin.sym} 380 960 0 1 {name=l25_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 930 0 0 {name=l25_S sig_type=std_logic lab=SUN}
C {lab_pin.sym} 420 960 0 0 {name=l25_B sig_type=std_logic lab=VMN}
T {same as MIP2} 430 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 960 0 0 {name=MIN3 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 990 0 0 {name=l26_D sig_type=std_logic lab=SUN}
C {lab_pin.sym} 780 960 0 1 {name=l26_G sig_type=std_logic lab=XBN}
C {lab_pin.sym} 820 930 0 0 {name=l26_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 960 0 0 {name=l26_B sig_type=std_logic lab=VMN}
T {same as MIP3} 830 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 960 0 0 {name=MIN4 W=0.5 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 930 0 0 {name=l27_D sig_type=std_logic lab=SDN}
C {lab_pin.sym} 1180 960 0 1 {name=l27_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 1220 990 0 0 {name=l27_S sig_type=std_logic lab=LN}
C {lab_pin.sym} 1220 960 0 0 {name=l27_B sig_type=std_logic lab=VSS}
T {same as MIP4} 1230 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 960 0 0 {name=MIN5 W=0.5 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 930 0 0 {name=l28_D sig_type=std_logic lab=XBN}
C {lab_pin.sym} 1580 960 0 1 {name=l28_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 1620 990 0 0 {name=l28_S sig_type=std_logic lab=SDN}
C {lab_pin.sym} 1620 960 0 0 {name=l28_B sig_type=std_logic lab=VSS}
T {same as MIP5} 1630 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 960 0 0 {name=MIN6 W=0.5 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 930 0 0 {name=l29_D sig_type=std_logic lab=SDN}
C {lab_pin.sym} 1980 960 0 1 {name=l29_G sig_type=std_logic lab=XBN}
C {lab_pin.sym} 2020 990 0 0 {name=l29_S sig_type=std_logic lab=VMN}
C {lab_pin.sym} 2020 960 0 0 {name=l29_B sig_type=std_logic lab=VSS}
T {same as MIP6} 2030 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MIN7 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1170 0 0 {name=l30_D sig_type=std_logic lab=LN}
C {lab_pin.sym} -20 1200 0 1 {name=l30_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 1230 0 0 {name=l30_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l30_B sig_type=std_logic lab=VSS}
T {same as MIP7} 30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1200 0 0 {name=MAP W=15 L=4 nf=3 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1230 0 0 {name=l31_D sig_type=std_logic lab=GCP}
C {lab_pin.sym} 380 1200 0 1 {name=l31_G sig_type=std_logic lab=GCP}
C {lab_pin.sym} 420 1170 0 0 {name=l31_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 1200 0 0 {name=l31_B sig_type=std_logic lab=VMP}
T {reference side, 1.7 mV sigma} 430 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=MBP W=13 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1230 0 0 {name=l32_D sig_type=std_logic lab=XP}
C {lab_pin.sym} 780 1200 0 1 {name=l32_G sig_type=std_logic lab=GCP}
C {lab_pin.sym} 820 1170 0 0 {name=l32_S sig_type=std_logic lab=VP}
C {lab_pin.sym} 820 1200 0 0 {name=l32_B sig_type=std_logic lab=VMP}
T {pin side at 0.87x of MAP, turn-off within 3 mV of VOUT} 830 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MSP W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l33_D sig_type=std_logic lab=XP}
C {lab_pin.sym} 1180 1200 0 1 {name=l33_G sig_type=std_logic lab=XBP}
C {lab_pin.sym} 1220 1230 0 0 {name=l33_S sig_type=std_logic lab=KP}
C {lab_pin.sym} 1220 1200 0 0 {name=l33_B sig_type=std_logic lab=VSS}
T {hysteresis switch, open while PP conducts} 1230 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MKP3 W=2 L=16 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l34_D sig_type=std_logic lab=KP}
C {lab_pin.sym} 1580 1200 0 1 {name=l34_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 1230 0 0 {name=l34_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l34_B sig_type=std_logic lab=VSS}
T {half sink, turn-on about 20 mV above VOUT} 1630 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1200 0 0 {name=MKP1 W=4 L=16 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1170 0 0 {name=l35_D sig_type=std_logic lab=GCP}
C {lab_pin.sym} 1980 1200 0 1 {name=l35_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 2020 1230 0 0 {name=l35_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l35_B sig_type=std_logic lab=VSS}
T {1x sink, 64 um2 keeps its share of the offset near 1 mV} 2030 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=CGP W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 0 1410 0 0 {name=l36_c0 sig_type=std_logic lab=GCP}
C {lab_pin.sym} 0 1470 0 0 {name=l36_c1 sig_type=std_logic lab=VOUT}
T {holds GCP to VOUT against the kick through MBP when XP swings} 30 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1440 0 0 {name=MKP2 W=4 L=16 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1410 0 0 {name=l37_D sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 1440 0 1 {name=l37_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 1470 0 0 {name=l37_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1440 0 0 {name=l37_B sig_type=std_logic lab=VSS}
T {1x sink, 64 um2} 430 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1440 0 0 {name=MAN W=15 L=4 nf=3 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1470 0 0 {name=l38_D sig_type=std_logic lab=GCN}
C {lab_pin.sym} 780 1440 0 1 {name=l38_G sig_type=std_logic lab=GCN}
C {lab_pin.sym} 820 1410 0 0 {name=l38_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 820 1440 0 0 {name=l38_B sig_type=std_logic lab=VMN}
T {same as MAP} 830 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1440 0 0 {name=MBN W=13 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1470 0 0 {name=l39_D sig_type=std_logic lab=XN}
C {lab_pin.sym} 1180 1440 0 1 {name=l39_G sig_type=std_logic lab=GCN}
C {lab_pin.sym} 1220 1410 0 0 {name=l39_S sig_type=std_logic lab=VN}
C {lab_pin.sym} 1220 1440 0 0 {name=l39_B sig_type=std_logic lab=VMN}
T {same as MBP} 1230 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1440 0 0 {name=MSN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1410 0 0 {name=l40_D sig_type=std_logic lab=XN}
C {lab_pin.sym} 1580 1440 0 1 {name=l40_G sig_type=std_logic lab=XBN}
C {lab_pin.sym} 1620 1470 0 0 {name=l40_S sig_type=std_logic lab=KN}
C {lab_pin.sym} 1620 1440 0 0 {name=l40_B sig_type=std_logic lab=VSS}
T {same as MSP} 1630 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1440 0 0 {name=MKN3 W=2 L=16 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1410 0 0 {name=l41_D sig_type=std_logic lab=KN}
C {lab_pin.sym} 1980 1440 0 1 {name=l41_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 2020 1470 0 0 {name=l41_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1440 0 0 {name=l41_B sig_type=std_logic lab=VSS}
T {same as MKP3} 2030 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1680 0 0 {name=MKN1 W=4 L=16 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1650 0 0 {name=l42_D sig_type=std_logic lab=GCN}
C {lab_pin.sym} -20 1680 0 1 {name=l42_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 1710 0 0 {name=l42_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1680 0 0 {name=l42_B sig_type=std_logic lab=VSS}
T {same as MKP1} 30 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1680 0 0 {name=CGN W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 400 1650 0 0 {name=l43_c0 sig_type=std_logic lab=GCN}
C {lab_pin.sym} 400 1710 0 0 {name=l43_c1 sig_type=std_logic lab=VOUT}
T {same as CGP} 430 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1680 0 0 {name=MKN2 W=4 L=16 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1650 0 0 {name=l44_D sig_type=std_logic lab=XN}
C {lab_pin.sym} 780 1680 0 1 {name=l44_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 1710 0 0 {name=l44_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1680 0 0 {name=l44_B sig_type=std_logic lab=VSS}
T {same as MKP2} 830 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1680 0 0 {name=MQP1 W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1710 0 0 {name=l45_D sig_type=std_logic lab=XQP}
C {lab_pin.sym} 1180 1680 0 1 {name=l45_G sig_type=std_logic lab=XBP}
C {lab_pin.sym} 1220 1650 0 0 {name=l45_S sig_type=std_logic lab=VMP}
C {lab_pin.sym} 1220 1680 0 0 {name=l45_B sig_type=std_logic lab=VMP}
T {sharp edge for the well ties and the driver} 1230 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1680 0 0 {name=MQP2 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1650 0 0 {name=l46_D sig_type=std_logic lab=XQP}
C {lab_pin.sym} 1580 1680 0 1 {name=l46_G sig_type=std_logic lab=XBP}
C {lab_pin.sym} 1620 1710 0 0 {name=l46_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1680 0 0 {name=l46_B sig_type=std_logic lab=VSS}
T {sharp edge} 1630 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1680 0 0 {name=MDP1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1710 0 0 {name=l47_D sig_type=std_logic lab=PGP}
C {lab_pin.sym} 1980 1680 0 1 {name=l47_G sig_type=std_logic lab=XQP}
C {lab_pin.sym} 2020 1650 0 0 {name=l47_S sig_type=std_logic lab=VMP}
C {lab_pin.sym} 2020 1680 0 0 {name=l47_B sig_type=std_logic lab=VMP}
T {drives the PP gate, about 10 fF} 2030 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1920 0 0 {name=MDP2 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1950 0 0 {name=l48_D sig_type=std_logic lab=PGP}
C {lab_pin.sym} -20 1920 0 1 {name=l48_G sig_type=std_logic lab=ENH}
C {lab_pin.sym} 20 1890 0 0 {name=l48_S sig_type=std_logic lab=VMP}
C {lab_pin.sym} 20 1920 0 0 {name=l48_B sig_type=std_logic lab=VMP}
T {holds PP off while disabled} 30 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1920 0 0 {name=MDP3 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1890 0 0 {name=l49_D sig_type=std_logic lab=PGP}
C {lab_pin.sym} 380 1920 0 1 {name=l49_G sig_type=std_logic lab=XQP}
C {lab_pin.sym} 420 1950 0 0 {name=l49_S sig_type=std_logic lab=DP}
C {lab_pin.sym} 420 1920 0 0 {name=l49_B sig_type=std_logic lab=VSS}
T {drives the PP gate} 430 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1920 0 0 {name=MDP4 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1890 0 0 {name=l50_D sig_type=std_logic lab=DP}
C {lab_pin.sym} 780 1920 0 1 {name=l50_G sig_type=std_logic lab=ENH}
C {lab_pin.sym} 820 1950 0 0 {name=l50_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1920 0 0 {name=l50_B sig_type=std_logic lab=VSS}
T {enable in the pull-down stack} 830 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1920 0 0 {name=MQN1 W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1950 0 0 {name=l51_D sig_type=std_logic lab=XQN}
C {lab_pin.sym} 1180 1920 0 1 {name=l51_G sig_type=std_logic lab=XBN}
C {lab_pin.sym} 1220 1890 0 0 {name=l51_S sig_type=std_logic lab=VMN}
C {lab_pin.sym} 1220 1920 0 0 {name=l51_B sig_type=std_logic lab=VMN}
T {same as MQP1} 1230 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1920 0 0 {name=MQN2 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1890 0 0 {name=l52_D sig_type=std_logic lab=XQN}
C {lab_pin.sym} 1580 1920 0 1 {name=l52_G sig_type=std_logic lab=XBN}
C {lab_pin.sym} 1620 1950 0 0 {name=l52_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1920 0 0 {name=l52_B sig_type=std_logic lab=VSS}
T {same as MQP2} 1630 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1920 0 0 {name=MDN1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1950 0 0 {name=l53_D sig_type=std_logic lab=PGN}
C {lab_pin.sym} 1980 1920 0 1 {name=l53_G sig_type=std_logic lab=XQN}
C {lab_pin.sym} 2020 1890 0 0 {name=l53_S sig_type=std_logic lab=VMN}
C {lab_pin.sym} 2020 1920 0 0 {name=l53_B sig_type=std_logic lab=VMN}
T {same as MDP1} 2030 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2160 0 0 {name=MDN2 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2190 0 0 {name=l54_D sig_type=std_logic lab=PGN}
C {lab_pin.sym} -20 2160 0 1 {name=l54_G sig_type=std_logic lab=ENH}
C {lab_pin.sym} 20 2130 0 0 {name=l54_S sig_type=std_logic lab=VMN}
C {lab_pin.sym} 20 2160 0 0 {name=l54_B sig_type=std_logic lab=VMN}
T {same as MDP2} 30 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2160 0 0 {name=MDN3 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2130 0 0 {name=l55_D sig_type=std_logic lab=PGN}
C {lab_pin.sym} 380 2160 0 1 {name=l55_G sig_type=std_logic lab=XQN}
C {lab_pin.sym} 420 2190 0 0 {name=l55_S sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 2160 0 0 {name=l55_B sig_type=std_logic lab=VSS}
T {same as MDP3} 430 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2160 0 0 {name=MDN4 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2130 0 0 {name=l56_D sig_type=std_logic lab=DN}
C {lab_pin.sym} 780 2160 0 1 {name=l56_G sig_type=std_logic lab=ENH}
C {lab_pin.sym} 820 2190 0 0 {name=l56_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2160 0 0 {name=l56_B sig_type=std_logic lab=VSS}
T {same as MDP4} 830 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2160 0 0 {name=MEI1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2190 0 0 {name=l57_D sig_type=std_logic lab=ENBL}
C {lab_pin.sym} 1180 2160 0 1 {name=l57_G sig_type=std_logic lab=RECT_EN}
C {lab_pin.sym} 1220 2130 0 0 {name=l57_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2160 0 0 {name=l57_B sig_type=std_logic lab=VDD}
T {thick oxide on VDD, thin devices leak 10s of nA at ff and 105 C} 1230 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2160 0 0 {name=MEI2 W=0.5 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2130 0 0 {name=l58_D sig_type=std_logic lab=ENBL}
C {lab_pin.sym} 1580 2160 0 1 {name=l58_G sig_type=std_logic lab=RECT_EN}
C {lab_pin.sym} 1620 2190 0 0 {name=l58_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2160 0 0 {name=l58_B sig_type=std_logic lab=VSS}
T {thick oxide for leakage} 1630 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2160 0 0 {name=MEL1 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2130 0 0 {name=l59_D sig_type=std_logic lab=ENBH}
C {lab_pin.sym} 1980 2160 0 1 {name=l59_G sig_type=std_logic lab=RECT_EN}
C {lab_pin.sym} 2020 2190 0 0 {name=l59_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2160 0 0 {name=l59_B sig_type=std_logic lab=VSS}
T {overrides MEL4 from 1.62 V at ss} 2030 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=MEL2 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2370 0 0 {name=l60_D sig_type=std_logic lab=ENH}
C {lab_pin.sym} -20 2400 0 1 {name=l60_G sig_type=std_logic lab=ENBL}
C {lab_pin.sym} 20 2430 0 0 {name=l60_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l60_B sig_type=std_logic lab=VSS}
T {overrides MEL3 from 1.62 V at ss} 30 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2400 0 0 {name=MEL3 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2430 0 0 {name=l61_D sig_type=std_logic lab=ENH}
C {lab_pin.sym} 380 2400 0 1 {name=l61_G sig_type=std_logic lab=ENBH}
C {lab_pin.sym} 420 2370 0 0 {name=l61_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 2400 0 0 {name=l61_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 430 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2400 0 0 {name=MEL4 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2430 0 0 {name=l62_D sig_type=std_logic lab=ENBH}
C {lab_pin.sym} 780 2400 0 1 {name=l62_G sig_type=std_logic lab=ENH}
C {lab_pin.sym} 820 2370 0 0 {name=l62_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 820 2400 0 0 {name=l62_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 830 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MEL5 W=4 L=16 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2370 0 0 {name=l63_D sig_type=std_logic lab=ENBH}
C {lab_pin.sym} 1180 2400 0 1 {name=l63_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 2430 0 0 {name=l63_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2400 0 0 {name=l63_B sig_type=std_logic lab=VSS}
T {1x sink, rests enabled while VDD is absent} 1230 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2400 0 0 {name=MC1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2430 0 0 {name=l64_D sig_type=std_logic lab=CONDX}
C {lab_pin.sym} 1580 2400 0 1 {name=l64_G sig_type=std_logic lab=PGP}
C {lab_pin.sym} 1620 2370 0 0 {name=l64_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2400 0 0 {name=l64_B sig_type=std_logic lab=VDD}
T {thick oxide, gate swings to VMP} 1630 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2400 0 0 {name=MC2 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2430 0 0 {name=l65_D sig_type=std_logic lab=CONDX}
C {lab_pin.sym} 1980 2400 0 1 {name=l65_G sig_type=std_logic lab=PGN}
C {lab_pin.sym} 2020 2370 0 0 {name=l65_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2400 0 0 {name=l65_B sig_type=std_logic lab=VDD}
T {thick oxide, gate swings to VMN} 2030 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2640 0 0 {name=MC3 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2610 0 0 {name=l66_D sig_type=std_logic lab=CONDX}
C {lab_pin.sym} -20 2640 0 1 {name=l66_G sig_type=std_logic lab=PGP}
C {lab_pin.sym} 20 2670 0 0 {name=l66_S sig_type=std_logic lab=CS}
C {lab_pin.sym} 20 2640 0 0 {name=l66_B sig_type=std_logic lab=VSS}
T {thick oxide} 30 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2640 0 0 {name=MC4 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2610 0 0 {name=l67_D sig_type=std_logic lab=CS}
C {lab_pin.sym} 380 2640 0 1 {name=l67_G sig_type=std_logic lab=PGN}
C {lab_pin.sym} 420 2670 0 0 {name=l67_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2640 0 0 {name=l67_B sig_type=std_logic lab=VSS}
T {thick oxide} 430 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2640 0 0 {name=MC5 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2670 0 0 {name=l68_D sig_type=std_logic lab=CONDB}
C {lab_pin.sym} 780 2640 0 1 {name=l68_G sig_type=std_logic lab=CONDX}
C {lab_pin.sym} 820 2610 0 0 {name=l68_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2640 0 0 {name=l68_B sig_type=std_logic lab=VDD}
T {thick oxide for leakage} 830 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2640 0 0 {name=MC6 W=0.5 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2610 0 0 {name=l69_D sig_type=std_logic lab=CONDB}
C {lab_pin.sym} 1180 2640 0 1 {name=l69_G sig_type=std_logic lab=CONDX}
C {lab_pin.sym} 1220 2670 0 0 {name=l69_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2640 0 0 {name=l69_B sig_type=std_logic lab=VSS}
T {thick oxide for leakage} 1230 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2640 0 0 {name=MC7 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2670 0 0 {name=l70_D sig_type=std_logic lab=COND}
C {lab_pin.sym} 1580 2640 0 1 {name=l70_G sig_type=std_logic lab=CONDB}
C {lab_pin.sym} 1620 2610 0 0 {name=l70_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2640 0 0 {name=l70_B sig_type=std_logic lab=VDD}
T {output drive, thick oxide for leakage} 1630 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2640 0 0 {name=MC8 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2610 0 0 {name=l71_D sig_type=std_logic lab=COND}
C {lab_pin.sym} 1980 2640 0 1 {name=l71_G sig_type=std_logic lab=CONDB}
C {lab_pin.sym} 2020 2670 0 0 {name=l71_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2640 0 0 {name=l71_B sig_type=std_logic lab=VSS}
T {output drive, thick oxide for leakage} 2030 2570 0 0 0.2 0.2 {}
C {capa.sym} 0 2880 0 0 {name=CW1 value=30f}
C {lab_pin.sym} 0 2850 0 0 {name=l72_p sig_type=std_logic lab=VP}
C {lab_pin.sym} 0 2910 0 0 {name=l72_m sig_type=std_logic lab=VSS}
T {wire estimate} 30 2810 0 0 0.2 0.2 {}
C {capa.sym} 400 2880 0 0 {name=CW2 value=30f}
C {lab_pin.sym} 400 2850 0 0 {name=l73_p sig_type=std_logic lab=VN}
C {lab_pin.sym} 400 2910 0 0 {name=l73_m sig_type=std_logic lab=VSS}
T {wire estimate} 430 2810 0 0 0.2 0.2 {}
C {capa.sym} 800 2880 0 0 {name=CW3 value=30f}
C {lab_pin.sym} 800 2850 0 0 {name=l74_p sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 800 2910 0 0 {name=l74_m sig_type=std_logic lab=VSS}
T {wire estimate} 830 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2880 0 0 {name=MDSI1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2910 0 0 {name=l75_D sig_type=std_logic lab=DSBL}
C {lab_pin.sym} 1180 2880 0 1 {name=l75_G sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 1220 2850 0 0 {name=l75_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2880 0 0 {name=l75_B sig_type=std_logic lab=VDD}
T {same as MEI1} 1230 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2880 0 0 {name=MDSI2 W=0.5 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2850 0 0 {name=l76_D sig_type=std_logic lab=DSBL}
C {lab_pin.sym} 1580 2880 0 1 {name=l76_G sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 1620 2910 0 0 {name=l76_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2880 0 0 {name=l76_B sig_type=std_logic lab=VSS}
T {same as MEI2} 1630 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2880 0 0 {name=MDSL1 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2850 0 0 {name=l77_D sig_type=std_logic lab=DSBH}
C {lab_pin.sym} 1980 2880 0 1 {name=l77_G sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 2020 2910 0 0 {name=l77_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2880 0 0 {name=l77_B sig_type=std_logic lab=VSS}
T {overrides MDSL4 from 1.62 V at ss} 2030 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3120 0 0 {name=MDSL2 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 3090 0 0 {name=l78_D sig_type=std_logic lab=DSH}
C {lab_pin.sym} -20 3120 0 1 {name=l78_G sig_type=std_logic lab=DSBL}
C {lab_pin.sym} 20 3150 0 0 {name=l78_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3120 0 0 {name=l78_B sig_type=std_logic lab=VSS}
T {overrides MDSL3 from 1.62 V at ss} 30 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3120 0 0 {name=MDSL3 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 3150 0 0 {name=l79_D sig_type=std_logic lab=DSH}
C {lab_pin.sym} 380 3120 0 1 {name=l79_G sig_type=std_logic lab=DSBH}
C {lab_pin.sym} 420 3090 0 0 {name=l79_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 3120 0 0 {name=l79_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 430 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3120 0 0 {name=MDSL4 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 3150 0 0 {name=l80_D sig_type=std_logic lab=DSBH}
C {lab_pin.sym} 780 3120 0 1 {name=l80_G sig_type=std_logic lab=DSH}
C {lab_pin.sym} 820 3090 0 0 {name=l80_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 820 3120 0 0 {name=l80_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 830 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3120 0 0 {name=CDSL1 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 1200 3090 0 0 {name=l81_c0 sig_type=std_logic lab=DSBH}
C {lab_pin.sym} 1200 3150 0 0 {name=l81_c1 sig_type=std_logic lab=VOUT}
T {with CDSL2, the shifter powers up off while VDD is absent} 1230 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3120 0 0 {name=CDSL2 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 1600 3090 0 0 {name=l82_c0 sig_type=std_logic lab=DSH}
C {lab_pin.sym} 1600 3150 0 0 {name=l82_c1 sig_type=std_logic lab=VSS}
T {35 fF, outweighs the shifter's own mismatch} 1630 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 3120 0 0 {name=MDSG1 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 3150 0 0 {name=l83_D sig_type=std_logic lab=DSG}
C {lab_pin.sym} 1980 3120 0 1 {name=l83_G sig_type=std_logic lab=DSBH}
C {lab_pin.sym} 2020 3090 0 0 {name=l83_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 3120 0 0 {name=l83_B sig_type=std_logic lab=VOUT}
T {drives MDS to VOUT, about 60 fF of gate} 2030 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3360 0 0 {name=MDSG2 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 3330 0 0 {name=l84_D sig_type=std_logic lab=DSG}
C {lab_pin.sym} -20 3360 0 1 {name=l84_G sig_type=std_logic lab=DSBH}
C {lab_pin.sym} 20 3390 0 0 {name=l84_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3360 0 0 {name=l84_B sig_type=std_logic lab=VSS}
T {holds MDS off} 30 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 3360 0 0 {name=RDSP W=5.73 L=66 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 400 3330 0 0 {name=l85_P sig_type=std_logic lab=VP}
C {lab_pin.sym} 400 3390 0 0 {name=l85_M sig_type=std_logic lab=DSP}
C {lab_pin.sym} 380 3360 0 1 {name=l85_B sig_type=std_logic lab=VSS}
T {half of about 2 kohm, in four 5.73 um legs for under 100 uA/um from a 3.6 V piezo} 430 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3360 0 0 {name=MDS W=40 L=0.5 nf=4 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 3330 0 0 {name=l86_D sig_type=std_logic lab=DSP}
C {lab_pin.sym} 780 3360 0 1 {name=l86_G sig_type=std_logic lab=DSG}
C {lab_pin.sym} 820 3390 0 0 {name=l86_S sig_type=std_logic lab=DSN}
C {lab_pin.sym} 820 3360 0 0 {name=l86_B sig_type=std_logic lab=VSS}
T {between equal halves of the resistor, so it turns on alike whichever pin is high (50 to 80 ohm)} 830 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 3360 0 0 {name=RDSN W=5.73 L=66 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 1200 3330 0 0 {name=l87_P sig_type=std_logic lab=DSN}
C {lab_pin.sym} 1200 3390 0 0 {name=l87_M sig_type=std_logic lab=VN}
C {lab_pin.sym} 1180 3360 0 1 {name=l87_B sig_type=std_logic lab=VSS}
T {same as RDSP} 1230 3290 0 0 0.2 0.2 {}
