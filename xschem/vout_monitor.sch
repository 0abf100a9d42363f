v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 160 0 0 {name=p5 lab=IB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=SAMPLE}
C {opin.sym} -400 240 0 0 {name=p7 lab=FULL}
C {ipin.sym} -400 280 0 0 {name=p8 lab=RST_N}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP0 W=2 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 30 0 0 {name=l0_D sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l0_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l0_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 0 0 0 {name=l0_B sig_type=std_logic lab=VOUT}
T {diode for the 25 nA IB sink} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPSW W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 30 0 0 {name=l1_D sig_type=std_logic lab=VSW}
C {lab_pin.sym} 380 0 0 1 {name=l1_G sig_type=std_logic lab=SHB}
C {lab_pin.sym} 420 -30 0 0 {name=l1_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 0 0 0 {name=l1_B sig_type=std_logic lab=VOUT}
T {gates the mirrors off between samples} 430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPT W=16 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 30 0 0 {name=l2_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 0 0 1 {name=l2_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 -30 0 0 {name=l2_S sig_type=std_logic lab=VSW}
C {lab_pin.sym} 820 0 0 0 {name=l2_B sig_type=std_logic lab=VOUT}
T {8x IB tail while sampling, decides a 17 mV step within the delay} 830 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPSW2 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 30 0 0 {name=l3_D sig_type=std_logic lab=VSW2}
C {lab_pin.sym} 1180 0 0 1 {name=l3_G sig_type=std_logic lab=SHB}
C {lab_pin.sym} 1220 -30 0 0 {name=l3_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1220 0 0 0 {name=l3_B sig_type=std_logic lab=VOUT}
T {own switch, so the O2 hold-up cannot feed the tail through MPL} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPL W=16 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 30 0 0 {name=l4_D sig_type=std_logic lab=O2}
C {lab_pin.sym} 1580 0 0 1 {name=l4_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 -30 0 0 {name=l4_S sig_type=std_logic lab=VSW2}
C {lab_pin.sym} 1620 0 0 0 {name=l4_B sig_type=std_logic lab=VOUT}
T {8x IB second stage load} 1630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPD W=2 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 30 0 0 {name=l5_D sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1980 0 0 1 {name=l5_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 2020 -30 0 0 {name=l5_S sig_type=std_logic lab=VSW}
C {lab_pin.sym} 2020 0 0 0 {name=l5_B sig_type=std_logic lab=VOUT}
T {1x IB charges the settle delay} 2030 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=MPDIV W=20 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 270 0 0 {name=l6_D sig_type=std_logic lab=DTOP}
C {lab_pin.sym} -20 240 0 1 {name=l6_G sig_type=std_logic lab=SHB}
C {lab_pin.sym} 20 210 0 0 {name=l6_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 240 0 0 {name=l6_B sig_type=std_logic lab=VOUT}
T {divider on only while sampling, Ron under 0.03% of the string} 30 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 240 0 0 {name=RT1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l7_M sig_type=std_logic lab=DTOP}
C {lab_pin.sym} 400 210 0 0 {name=l7_P sig_type=std_logic lab=T1}
C {lab_pin.sym} 380 240 0 1 {name=l7_B sig_type=std_logic lab=VSS}
T {unit segment, 105 um2} 430 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 240 0 0 {name=RT2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l8_M sig_type=std_logic lab=T1}
C {lab_pin.sym} 800 210 0 0 {name=l8_P sig_type=std_logic lab=T2}
C {lab_pin.sym} 780 240 0 1 {name=l8_B sig_type=std_logic lab=VSS}
T {unit segment} 830 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 240 0 0 {name=RT3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l9_M sig_type=std_logic lab=T2}
C {lab_pin.sym} 1200 210 0 0 {name=l9_P sig_type=std_logic lab=T3}
C {lab_pin.sym} 1180 240 0 1 {name=l9_B sig_type=std_logic lab=VSS}
T {unit segment} 1230 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 240 0 0 {name=RT4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l10_M sig_type=std_logic lab=T3}
C {lab_pin.sym} 1600 210 0 0 {name=l10_P sig_type=std_logic lab=T4}
C {lab_pin.sym} 1580 240 0 1 {name=l10_B sig_type=std_logic lab=VSS}
T {unit segment} 1630 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 240 0 0 {name=RT5 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=l11_M sig_type=std_logic lab=T4}
C {lab_pin.sym} 2000 210 0 0 {name=l11_P sig_type=std_logic lab=T5}
C {lab_pin.sym} 1980 240 0 1 {name=l11_B sig_type=std_logic lab=VSS}
T {unit segment} 2030 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=RT6 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 510 0 0 {name=l12_M sig_type=std_logic lab=T5}
C {lab_pin.sym} 0 450 0 0 {name=l12_P sig_type=std_logic lab=T6}
C {lab_pin.sym} -20 480 0 1 {name=l12_B sig_type=std_logic lab=VSS}
T {unit segment} 30 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 480 0 0 {name=RT7 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 510 0 0 {name=l13_M sig_type=std_logic lab=T6}
C {lab_pin.sym} 400 450 0 0 {name=l13_P sig_type=std_logic lab=T7}
C {lab_pin.sym} 380 480 0 1 {name=l13_B sig_type=std_logic lab=VSS}
T {unit segment} 430 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 480 0 0 {name=RT8 W=0.35 L=265.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 510 0 0 {name=l14_M sig_type=std_logic lab=T7}
C {lab_pin.sym} 800 450 0 0 {name=l14_P sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 780 480 0 1 {name=l14_B sig_type=std_logic lab=VSS}
T {trims the top leg to 8 units less the step} 830 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 480 0 0 {name=RM W=0.35 L=33.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 510 0 0 {name=l15_M sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1200 450 0 0 {name=l15_P sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 1180 480 0 1 {name=l15_B sig_type=std_logic lab=VSS}
T {hysteresis step, 1/105 of the string} 1230 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 480 0 0 {name=RB1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 510 0 0 {name=l16_M sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 1600 450 0 0 {name=l16_P sig_type=std_logic lab=B1}
C {lab_pin.sym} 1580 480 0 1 {name=l16_B sig_type=std_logic lab=VSS}
T {unit segment, bottom leg 420 um2} 1630 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 480 0 0 {name=RB2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 510 0 0 {name=l17_M sig_type=std_logic lab=B1}
C {lab_pin.sym} 2000 450 0 0 {name=l17_P sig_type=std_logic lab=B2}
C {lab_pin.sym} 1980 480 0 1 {name=l17_B sig_type=std_logic lab=VSS}
T {unit segment} 2030 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=RB3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l18_M sig_type=std_logic lab=B2}
C {lab_pin.sym} 0 690 0 0 {name=l18_P sig_type=std_logic lab=B3}
C {lab_pin.sym} -20 720 0 1 {name=l18_B sig_type=std_logic lab=VSS}
T {unit segment} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 720 0 0 {name=RB4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 750 0 0 {name=l19_M sig_type=std_logic lab=B3}
C {lab_pin.sym} 400 690 0 0 {name=l19_P sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 720 0 1 {name=l19_B sig_type=std_logic lab=VSS}
T {unit segment} 430 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 720 0 0 {name=MNTA W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 690 0 0 {name=l20_D sig_type=std_logic lab=VIN}
C {lab_pin.sym} 780 720 0 1 {name=l20_G sig_type=std_logic lab=FULLHB}
C {lab_pin.sym} 820 750 0 0 {name=l20_S sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 820 720 0 0 {name=l20_B sig_type=std_logic lab=VSS}
T {tap 1/3 while FULL is low, no DC current} 830 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 720 0 0 {name=MNTB W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 690 0 0 {name=l21_D sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1180 720 0 1 {name=l21_G sig_type=std_logic lab=FULLH}
C {lab_pin.sym} 1220 750 0 0 {name=l21_S sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1220 720 0 0 {name=l21_B sig_type=std_logic lab=VSS}
T {tap 12/35 while FULL is high} 1230 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 720 0 0 {name=MPA W=20 L=10 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 750 0 0 {name=l22_D sig_type=std_logic lab=DA}
C {lab_pin.sym} 1580 720 0 1 {name=l22_G sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1620 690 0 0 {name=l22_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1620 720 0 0 {name=l22_B sig_type=std_logic lab=VOUT}
T {input pair, 200 um2 for 1.2 mV sigma} 1630 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 720 0 0 {name=MPB W=20 L=10 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 750 0 0 {name=l23_D sig_type=std_logic lab=O1}
C {lab_pin.sym} 1980 720 0 1 {name=l23_G sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2020 690 0 0 {name=l23_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2020 720 0 0 {name=l23_B sig_type=std_logic lab=VOUT}
T {input pair} 2030 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=MNA W=1 L=20 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 930 0 0 {name=l24_D sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 960 0 1 {name=l24_G sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 990 0 0 {name=l24_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l24_B sig_type=std_logic lab=VSS}
T {long load, low gm keeps its mismatch small} 30 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 960 0 0 {name=MNB W=1 L=20 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 930 0 0 {name=l25_D sig_type=std_logic lab=O1}
C {lab_pin.sym} 380 960 0 1 {name=l25_G sig_type=std_logic lab=DA}
C {lab_pin.sym} 420 990 0 0 {name=l25_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 960 0 0 {name=l25_B sig_type=std_logic lab=VSS}
T {long load} 430 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 960 0 0 {name=MNS W=1 L=10 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 930 0 0 {name=l26_D sig_type=std_logic lab=O2}
C {lab_pin.sym} 780 960 0 1 {name=l26_G sig_type=std_logic lab=O1}
C {lab_pin.sym} 820 990 0 0 {name=l26_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 960 0 0 {name=l26_B sig_type=std_logic lab=VSS}
T {twice the load W/L for no systematic offset, small gate for speed} 830 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 960 0 0 {name=MNR1 W=0.5 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 930 0 0 {name=l27_D sig_type=std_logic lab=O1}
C {lab_pin.sym} 1180 960 0 1 {name=l27_G sig_type=std_logic lab=SAB}
C {lab_pin.sym} 1220 990 0 0 {name=l27_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 960 0 0 {name=l27_B sig_type=std_logic lab=VSS}
T {holds O1 low between samples} 1230 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 960 0 0 {name=MPR2 W=0.5 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 990 0 0 {name=l28_D sig_type=std_logic lab=O2}
C {lab_pin.sym} 1580 960 0 1 {name=l28_G sig_type=std_logic lab=SH}
C {lab_pin.sym} 1620 930 0 0 {name=l28_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1620 960 0 0 {name=l28_B sig_type=std_logic lab=VOUT}
T {holds O2 high between samples} 1630 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 960 0 0 {name=MPO W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 990 0 0 {name=l29_D sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1980 960 0 1 {name=l29_G sig_type=std_logic lab=O2}
C {lab_pin.sym} 2020 930 0 0 {name=l29_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 960 0 0 {name=l29_B sig_type=std_logic lab=VDD}
T {VOUT-level input, VDD output} 2030 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MNO W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1170 0 0 {name=l30_D sig_type=std_logic lab=CMP}
C {lab_pin.sym} -20 1200 0 1 {name=l30_G sig_type=std_logic lab=O2}
C {lab_pin.sym} 20 1230 0 0 {name=l30_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l30_B sig_type=std_logic lab=VSS}
T {VOUT-level input, VDD output} 30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MND W=0.5 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1170 0 0 {name=l31_D sig_type=std_logic lab=DLY}
C {lab_pin.sym} 380 1200 0 1 {name=l31_G sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 1230 0 0 {name=l31_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l31_B sig_type=std_logic lab=VSS}
T {resets the delay between samples} 430 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CD W=15 L=15 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 800 1170 0 0 {name=l32_c0 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 800 1230 0 0 {name=l32_c1 sig_type=std_logic lab=VSS}
T {about 13 us at 25 nA, under half the sample window} 830 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MPE W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1230 0 0 {name=l33_D sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1180 1200 0 1 {name=l33_G sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1220 1170 0 0 {name=l33_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l33_B sig_type=std_logic lab=VDD}
T {delay threshold} 1230 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MNE W=0.5 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l34_D sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1580 1200 0 1 {name=l34_G sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1620 1230 0 0 {name=l34_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l34_B sig_type=std_logic lab=VSS}
T {delay threshold} 1630 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MSBP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1230 0 0 {name=l35_D sig_type=std_logic lab=SB}
C {lab_pin.sym} 1980 1200 0 1 {name=l35_G sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 2020 1170 0 0 {name=l35_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1200 0 0 {name=l35_B sig_type=std_logic lab=VDD}
T {SAMPLE complement} 2030 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MSBN W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1410 0 0 {name=l36_D sig_type=std_logic lab=SB}
C {lab_pin.sym} -20 1440 0 1 {name=l36_G sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 20 1470 0 0 {name=l36_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1440 0 0 {name=l36_B sig_type=std_logic lab=VSS}
T {SAMPLE complement} 30 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=MENP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1470 0 0 {name=l37_D sig_type=std_logic lab=EN1}
C {lab_pin.sym} 380 1440 0 1 {name=l37_G sig_type=std_logic lab=DLB}
C {lab_pin.sym} 420 1410 0 0 {name=l37_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1440 0 0 {name=l37_B sig_type=std_logic lab=VDD}
T {EN opens the latch once the comparator has settled} 430 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1440 0 0 {name=MENP2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1470 0 0 {name=l38_D sig_type=std_logic lab=EN}
C {lab_pin.sym} 780 1440 0 1 {name=l38_G sig_type=std_logic lab=SB}
C {lab_pin.sym} 820 1410 0 0 {name=l38_S sig_type=std_logic lab=EN1}
C {lab_pin.sym} 820 1440 0 0 {name=l38_B sig_type=std_logic lab=VDD}
T {EN nor} 830 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MENN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1410 0 0 {name=l39_D sig_type=std_logic lab=EN}
C {lab_pin.sym} 1180 1440 0 1 {name=l39_G sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1220 1470 0 0 {name=l39_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1440 0 0 {name=l39_B sig_type=std_logic lab=VSS}
T {EN nor} 1230 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1440 0 0 {name=MENN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1410 0 0 {name=l40_D sig_type=std_logic lab=EN}
C {lab_pin.sym} 1580 1440 0 1 {name=l40_G sig_type=std_logic lab=SB}
C {lab_pin.sym} 1620 1470 0 0 {name=l40_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1440 0 0 {name=l40_B sig_type=std_logic lab=VSS}
T {EN nor} 1630 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1440 0 0 {name=MEBP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1470 0 0 {name=l41_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1980 1440 0 1 {name=l41_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 2020 1410 0 0 {name=l41_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1440 0 0 {name=l41_B sig_type=std_logic lab=VDD}
T {EN complement} 2030 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MEBN W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1650 0 0 {name=l42_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 1680 0 1 {name=l42_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1710 0 0 {name=l42_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1680 0 0 {name=l42_B sig_type=std_logic lab=VSS}
T {EN complement} 30 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1680 0 0 {name=MSAP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1710 0 0 {name=l43_D sig_type=std_logic lab=SA}
C {lab_pin.sym} 380 1680 0 1 {name=l43_G sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 1650 0 0 {name=l43_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1680 0 0 {name=l43_B sig_type=std_logic lab=VDD}
T {SA keeps the analog on until DLY is discharged, after the latch has closed} 430 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1680 0 0 {name=MSAP2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1710 0 0 {name=l44_D sig_type=std_logic lab=SA}
C {lab_pin.sym} 780 1680 0 1 {name=l44_G sig_type=std_logic lab=DLB}
C {lab_pin.sym} 820 1650 0 0 {name=l44_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1680 0 0 {name=l44_B sig_type=std_logic lab=VDD}
T {SA nand} 830 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1680 0 0 {name=MSAN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1650 0 0 {name=l45_D sig_type=std_logic lab=SA}
C {lab_pin.sym} 1180 1680 0 1 {name=l45_G sig_type=std_logic lab=SB}
C {lab_pin.sym} 1220 1710 0 0 {name=l45_S sig_type=std_logic lab=SA1}
C {lab_pin.sym} 1220 1680 0 0 {name=l45_B sig_type=std_logic lab=VSS}
T {SA nand} 1230 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1680 0 0 {name=MSAN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1650 0 0 {name=l46_D sig_type=std_logic lab=SA1}
C {lab_pin.sym} 1580 1680 0 1 {name=l46_G sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1620 1710 0 0 {name=l46_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1680 0 0 {name=l46_B sig_type=std_logic lab=VSS}
T {SA nand} 1630 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1680 0 0 {name=MSCP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1710 0 0 {name=l47_D sig_type=std_logic lab=SAB}
C {lab_pin.sym} 1980 1680 0 1 {name=l47_G sig_type=std_logic lab=SA}
C {lab_pin.sym} 2020 1650 0 0 {name=l47_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1680 0 0 {name=l47_B sig_type=std_logic lab=VDD}
T {SA complement} 2030 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MSCN W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1890 0 0 {name=l48_D sig_type=std_logic lab=SAB}
C {lab_pin.sym} -20 1920 0 1 {name=l48_G sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 1950 0 0 {name=l48_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l48_B sig_type=std_logic lab=VSS}
T {SA complement} 30 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1920 0 0 {name=MLP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1950 0 0 {name=l49_D sig_type=std_logic lab=LA}
C {lab_pin.sym} 380 1920 0 1 {name=l49_G sig_type=std_logic lab=CMP}
C {lab_pin.sym} 420 1890 0 0 {name=l49_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1920 0 0 {name=l49_B sig_type=std_logic lab=VDD}
T {clocked input inverter} 430 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1920 0 0 {name=MLP2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1950 0 0 {name=l50_D sig_type=std_logic lab=FULLB}
C {lab_pin.sym} 780 1920 0 1 {name=l50_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 1890 0 0 {name=l50_S sig_type=std_logic lab=LA}
C {lab_pin.sym} 820 1920 0 0 {name=l50_B sig_type=std_logic lab=VDD}
T {clocked input inverter} 830 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1920 0 0 {name=MLN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1890 0 0 {name=l51_D sig_type=std_logic lab=FULLB}
C {lab_pin.sym} 1180 1920 0 1 {name=l51_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 1950 0 0 {name=l51_S sig_type=std_logic lab=LB}
C {lab_pin.sym} 1220 1920 0 0 {name=l51_B sig_type=std_logic lab=VSS}
T {clocked input inverter} 1230 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1920 0 0 {name=MLN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1890 0 0 {name=l52_D sig_type=std_logic lab=LB}
C {lab_pin.sym} 1580 1920 0 1 {name=l52_G sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1620 1950 0 0 {name=l52_S sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1620 1920 0 0 {name=l52_B sig_type=std_logic lab=VSS}
T {clocked input inverter} 1630 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1920 0 0 {name=MQP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1950 0 0 {name=l53_D sig_type=std_logic lab=FULL}
C {lab_pin.sym} 1980 1920 0 1 {name=l53_G sig_type=std_logic lab=FULLB}
C {lab_pin.sym} 2020 1890 0 0 {name=l53_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1920 0 0 {name=l53_B sig_type=std_logic lab=VDD}
T {output inverter, drives the logic and the level shifter} 2030 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MQN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2130 0 0 {name=l54_D sig_type=std_logic lab=FULL}
C {lab_pin.sym} -20 2160 0 1 {name=l54_G sig_type=std_logic lab=FULLB}
C {lab_pin.sym} 20 2190 0 0 {name=l54_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2160 0 0 {name=l54_B sig_type=std_logic lab=VSS}
T {output inverter} 30 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2160 0 0 {name=MFP1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2190 0 0 {name=l55_D sig_type=std_logic lab=LC}
C {lab_pin.sym} 380 2160 0 1 {name=l55_G sig_type=std_logic lab=FULL}
C {lab_pin.sym} 420 2130 0 0 {name=l55_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2160 0 0 {name=l55_B sig_type=std_logic lab=VDD}
T {clocked keeper} 430 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2160 0 0 {name=MFP2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2190 0 0 {name=l56_D sig_type=std_logic lab=FULLB}
C {lab_pin.sym} 780 2160 0 1 {name=l56_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 2130 0 0 {name=l56_S sig_type=std_logic lab=LC}
C {lab_pin.sym} 820 2160 0 0 {name=l56_B sig_type=std_logic lab=VDD}
T {clocked keeper} 830 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2160 0 0 {name=MFN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2130 0 0 {name=l57_D sig_type=std_logic lab=FULLB}
C {lab_pin.sym} 1180 2160 0 1 {name=l57_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 2190 0 0 {name=l57_S sig_type=std_logic lab=LD}
C {lab_pin.sym} 1220 2160 0 0 {name=l57_B sig_type=std_logic lab=VSS}
T {clocked keeper} 1230 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2160 0 0 {name=MFN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2130 0 0 {name=l58_D sig_type=std_logic lab=LD}
C {lab_pin.sym} 1580 2160 0 1 {name=l58_G sig_type=std_logic lab=FULL}
C {lab_pin.sym} 1620 2190 0 0 {name=l58_S sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1620 2160 0 0 {name=l58_B sig_type=std_logic lab=VSS}
T {clocked keeper} 1630 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2160 0 0 {name=MNLS1 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2130 0 0 {name=l59_D sig_type=std_logic lab=SHB}
C {lab_pin.sym} 1980 2160 0 1 {name=l59_G sig_type=std_logic lab=SA}
C {lab_pin.sym} 2020 2190 0 0 {name=l59_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2160 0 0 {name=l59_B sig_type=std_logic lab=VSS}
T {must beat the cross-coupled pfets at VDD 1.62 V} 2030 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MRP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2430 0 0 {name=l70_D sig_type=std_logic lab=FULLB}
C {lab_pin.sym} -20 2400 0 1 {name=l70_G sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 20 2370 0 0 {name=l70_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2400 0 0 {name=l70_B sig_type=std_logic lab=VDD}
T {reset, holds FULL low while RST_N is low, so a cell between the thresholds starts not full} 30 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MRN W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2370 0 0 {name=l71_D sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 380 2400 0 1 {name=l71_G sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 420 2430 0 0 {name=l71_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2400 0 0 {name=l71_B sig_type=std_logic lab=VSS}
T {reset, opens both pull-downs of FULLB so that MRP never fights them; twice their width} 430 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2640 0 0 {name=MNLS2 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2610 0 0 {name=l60_D sig_type=std_logic lab=SH}
C {lab_pin.sym} -20 2640 0 1 {name=l60_G sig_type=std_logic lab=SAB}
C {lab_pin.sym} 20 2670 0 0 {name=l60_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2640 0 0 {name=l60_B sig_type=std_logic lab=VSS}
T {must beat the cross-coupled pfets at VDD 1.62 V} 30 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2640 0 0 {name=MPLS1 W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2670 0 0 {name=l61_D sig_type=std_logic lab=SHB}
C {lab_pin.sym} 380 2640 0 1 {name=l61_G sig_type=std_logic lab=SH}
C {lab_pin.sym} 420 2610 0 0 {name=l61_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 2640 0 0 {name=l61_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled pull-up} 430 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2640 0 0 {name=MPLS2 W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2670 0 0 {name=l62_D sig_type=std_logic lab=SH}
C {lab_pin.sym} 780 2640 0 1 {name=l62_G sig_type=std_logic lab=SHB}
C {lab_pin.sym} 820 2610 0 0 {name=l62_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 820 2640 0 0 {name=l62_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled pull-up} 830 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2640 0 0 {name=MNLS3 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2610 0 0 {name=l63_D sig_type=std_logic lab=FULLHB}
C {lab_pin.sym} 1180 2640 0 1 {name=l63_G sig_type=std_logic lab=FULL}
C {lab_pin.sym} 1220 2670 0 0 {name=l63_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2640 0 0 {name=l63_B sig_type=std_logic lab=VSS}
T {must beat the cross-coupled pfets at VDD 1.62 V} 1230 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2640 0 0 {name=MNLS4 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2610 0 0 {name=l64_D sig_type=std_logic lab=FULLH}
C {lab_pin.sym} 1580 2640 0 1 {name=l64_G sig_type=std_logic lab=FULLB}
C {lab_pin.sym} 1620 2670 0 0 {name=l64_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2640 0 0 {name=l64_B sig_type=std_logic lab=VSS}
T {must beat the cross-coupled pfets at VDD 1.62 V} 1630 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2640 0 0 {name=MPLS3 W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2670 0 0 {name=l65_D sig_type=std_logic lab=FULLHB}
C {lab_pin.sym} 1980 2640 0 1 {name=l65_G sig_type=std_logic lab=FULLH}
C {lab_pin.sym} 2020 2610 0 0 {name=l65_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 2640 0 0 {name=l65_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled pull-up} 2030 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2880 0 0 {name=MPLS4 W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2910 0 0 {name=l66_D sig_type=std_logic lab=FULLH}
C {lab_pin.sym} -20 2880 0 1 {name=l66_G sig_type=std_logic lab=FULLHB}
C {lab_pin.sym} 20 2850 0 0 {name=l66_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 2880 0 0 {name=l66_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled pull-up} 30 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2880 0 0 {name=CFH1 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 400 2850 0 0 {name=l72_c0 sig_type=std_logic lab=FULLHB}
C {lab_pin.sym} 400 2910 0 0 {name=l72_c1 sig_type=std_logic lab=VOUT}
T {with CFH2, the shifter powers up with FULLH low while VDD is absent} 430 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2880 0 0 {name=CFH2 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 800 2850 0 0 {name=l73_c0 sig_type=std_logic lab=FULLH}
C {lab_pin.sym} 800 2910 0 0 {name=l73_c1 sig_type=std_logic lab=VSS}
T {35 fF, outweighs the shifter's own mismatch} 830 2810 0 0 0.2 0.2 {}
C {capa.sym} 1200 2880 0 0 {name=CW1 value=30f}
C {lab_pin.sym} 1200 2850 0 0 {name=l67_p sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1200 2910 0 0 {name=l67_m sig_type=std_logic lab=VSS}
T {wire estimate, VREF from its pin} 1230 2810 0 0 0.2 0.2 {}
C {capa.sym} 1600 2880 0 0 {name=CW2 value=30f}
C {lab_pin.sym} 1600 2850 0 0 {name=l68_p sig_type=std_logic lab=IB}
C {lab_pin.sym} 1600 2910 0 0 {name=l68_m sig_type=std_logic lab=VSS}
T {wire estimate, IB from the bias cell} 1630 2810 0 0 0.2 0.2 {}
C {capa.sym} 2000 2880 0 0 {name=CW3 value=20f}
C {lab_pin.sym} 2000 2850 0 0 {name=l69_p sig_type=std_logic lab=FULL}
C {lab_pin.sym} 2000 2910 0 0 {name=l69_m sig_type=std_logic lab=VSS}
T {wire estimate, FULL to the logic} 2030 2810 0 0 0.2 0.2 {}
