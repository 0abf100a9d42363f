v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=LA}
C {iopin.sym} -400 120 0 0 {name=p4 lab=LB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VOUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=FLIP_REQ}
C {ipin.sym} -400 360 0 0 {name=p10 lab=DISCHARGE}
C {ipin.sym} -400 400 0 0 {name=p11 lab=POL}
C {opin.sym} -400 440 0 0 {name=p12 lab=ON_P}
C {opin.sym} -400 480 0 0 {name=p13 lab=ON_N}
C {sky130_stdcells/or2b_1.sym} 0 0 0 0 {name=XRST VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} -60 -20 0 1 {name=l0_A sig_type=std_logic lab=FLIP_REQ}
C {lab_pin.sym} -60 20 0 1 {name=l0_B_N sig_type=std_logic lab=latch}
C {lab_pin.sym} 60 0 0 0 {name=l0_X sig_type=std_logic lab=latch_reset_b}
T {clears the latch only while FLIP_REQ is low, never near its rising edge} 30 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 0 0 0 {name=XLAT VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 310 -20 0 1 {name=l1_CLK sig_type=std_logic lab=FLIP_REQ}
C {lab_pin.sym} 310 0 0 1 {name=l1_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 310 20 0 1 {name=l1_RESET_B sig_type=std_logic lab=latch_reset_b}
C {lab_pin.sym} 490 -20 0 0 {name=l1_Q sig_type=std_logic lab=latch}
T {flip latch, set by the rising edge of FLIP_REQ} 430 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 800 0 0 0 {name=XHLD VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 740 -20 0 1 {name=l2_A sig_type=std_logic lab=FLIP_REQ}
C {lab_pin.sym} 740 20 0 1 {name=l2_B sig_type=std_logic lab=latch}
C {lab_pin.sym} 860 0 0 0 {name=l2_X sig_type=std_logic lab=hold}
T {minimum size} 830 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 1200 0 0 0 {name=XDON VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 1120 -40 0 1 {name=l3_A1 sig_type=std_logic lab=done}
C {lab_pin.sym} 1120 0 0 1 {name=l3_A2 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 40 0 1 {name=l3_B1 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1280 0 0 0 {name=l3_X sig_type=std_logic lab=done}
T {done, set by the detector and held until both FLIP_REQ and the latch are low} 1230 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/and3b_1.sym} 1600 0 0 0 {name=XACT VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 1540 -40 0 1 {name=l4_A_N sig_type=std_logic lab=done}
C {lab_pin.sym} 1540 0 0 1 {name=l4_B sig_type=std_logic lab=latch}
C {lab_pin.sym} 1540 40 0 1 {name=l4_C sig_type=std_logic lab=FLIP_REQ}
C {lab_pin.sym} 1660 0 0 0 {name=l4_X sig_type=std_logic lab=flip}
T {the flip runs while latched, not done and FLIP_REQ is high} 1630 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2000 0 0 0 {name=XPOL VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 1910 -10 0 1 {name=l5_CLK sig_type=std_logic lab=FLIP_REQ}
C {lab_pin.sym} 1910 10 0 1 {name=l5_D sig_type=std_logic lab=POL}
C {lab_pin.sym} 2090 -10 0 0 {name=l5_Q sig_type=std_logic lab=pol_stored}
T {POL at the start of the flip} 2030 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 240 0 0 {name=XPLI VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} -40 240 0 1 {name=l6_A sig_type=std_logic lab=pol_stored}
C {lab_pin.sym} 40 240 0 0 {name=l6_Y sig_type=std_logic lab=pol_stored_inv}
T {minimum size} 30 170 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 400 240 0 0 {name=XSNP VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 340 220 0 1 {name=l7_A sig_type=std_logic lab=flip}
C {lab_pin.sym} 340 260 0 1 {name=l7_B sig_type=std_logic lab=pol_stored}
C {lab_pin.sym} 460 240 0 0 {name=l7_X sig_type=std_logic lab=sense_p}
T {watch SP when VP started high} 430 170 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 800 240 0 0 {name=XSNN VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 740 220 0 1 {name=l8_A_N sig_type=std_logic lab=pol_stored}
C {lab_pin.sym} 740 260 0 1 {name=l8_B sig_type=std_logic lab=flip}
C {lab_pin.sym} 860 240 0 0 {name=l8_X sig_type=std_logic lab=sense_n}
T {watch SN when VN started high} 830 170 0 0 0.2 0.2 {}
C {sky130_stdcells/a211o_2.sym} 1200 240 0 0 {name=XONP VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 1120 180 0 1 {name=l9_A1 sig_type=std_logic lab=flip_late}
C {lab_pin.sym} 1120 220 0 1 {name=l9_A2 sig_type=std_logic lab=pol_stored_inv}
C {lab_pin.sym} 1120 260 0 1 {name=l9_B1 sig_type=std_logic lab=flip}
C {lab_pin.sym} 1120 300 0 1 {name=l9_C1 sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 1280 240 0 0 {name=l9_X sig_type=std_logic lab=ON_P}
T {drives the route to the switch cell, SP opens last when VP ends high} 1230 170 0 0 0.2 0.2 {}
C {sky130_stdcells/a211o_2.sym} 1600 240 0 0 {name=XONN VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 1520 180 0 1 {name=l10_A1 sig_type=std_logic lab=flip_late}
C {lab_pin.sym} 1520 220 0 1 {name=l10_A2 sig_type=std_logic lab=pol_stored}
C {lab_pin.sym} 1520 260 0 1 {name=l10_B1 sig_type=std_logic lab=flip}
C {lab_pin.sym} 1520 300 0 1 {name=l10_C1 sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 1680 240 0 0 {name=l10_X sig_type=std_logic lab=ON_N}
T {drives the route to the switch cell, SN opens last when VN ends high} 1630 170 0 0 0.2 0.2 {}
C {capa.sym} 2000 240 0 0 {name=CWONP value=50f}
C {lab_pin.sym} 2000 210 0 0 {name=l11_p sig_type=std_logic lab=ON_P}
C {lab_pin.sym} 2000 270 0 0 {name=l11_m sig_type=std_logic lab=VSS}
T {wire estimate to the switch cell} 2030 170 0 0 0.2 0.2 {}
C {capa.sym} 0 480 0 0 {name=CWONN value=50f}
C {lab_pin.sym} 0 450 0 0 {name=l12_p sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 0 510 0 0 {name=l12_m sig_type=std_logic lab=VSS}
T {wire estimate to the switch cell} 30 410 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 480 0 0 {name=XSPI VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 360 480 0 1 {name=l13_A sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 440 480 0 0 {name=l13_Y sig_type=std_logic lab=sense_p_inv}
T {minimum size} 430 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 480 0 0 {name=MSPL1 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 450 0 0 {name=l14_D sig_type=std_logic lab=sense_p_off}
C {lab_pin.sym} 780 480 0 1 {name=l14_G sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 820 510 0 0 {name=l14_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l14_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 830 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 480 0 0 {name=MSPL2 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 450 0 0 {name=l15_D sig_type=std_logic lab=sense_p_on}
C {lab_pin.sym} 1180 480 0 1 {name=l15_G sig_type=std_logic lab=sense_p_inv}
C {lab_pin.sym} 1220 510 0 0 {name=l15_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l15_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 1230 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 480 0 0 {name=MSPL3 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 510 0 0 {name=l16_D sig_type=std_logic lab=sense_p_off}
C {lab_pin.sym} 1580 480 0 1 {name=l16_G sig_type=std_logic lab=sense_p_on}
C {lab_pin.sym} 1620 450 0 0 {name=l16_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1620 480 0 0 {name=l16_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 1630 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 480 0 0 {name=MSPL4 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 510 0 0 {name=l17_D sig_type=std_logic lab=sense_p_on}
C {lab_pin.sym} 1980 480 0 1 {name=l17_G sig_type=std_logic lab=sense_p_off}
C {lab_pin.sym} 2020 450 0 0 {name=l17_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 480 0 0 {name=l17_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 2030 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=CSPL1 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 0 690 0 0 {name=l18_c0 sig_type=std_logic lab=sense_p_off}
C {lab_pin.sym} 0 750 0 0 {name=l18_c1 sig_type=std_logic lab=VOUT}
T {with CSPL2, the shifter powers up off while VDD is absent} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 720 0 0 {name=CSPL2 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 400 690 0 0 {name=l19_c0 sig_type=std_logic lab=sense_p_on}
C {lab_pin.sym} 400 750 0 0 {name=l19_c1 sig_type=std_logic lab=VSS}
T {35 fF, outweighs the shifter's own mismatch} 430 650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 720 0 0 {name=XSNI VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 760 720 0 1 {name=l20_A sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 840 720 0 0 {name=l20_Y sig_type=std_logic lab=sense_n_inv}
T {minimum size} 830 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 720 0 0 {name=MSNL1 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 690 0 0 {name=l21_D sig_type=std_logic lab=sense_n_off}
C {lab_pin.sym} 1180 720 0 1 {name=l21_G sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1220 750 0 0 {name=l21_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l21_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 1230 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 720 0 0 {name=MSNL2 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 690 0 0 {name=l22_D sig_type=std_logic lab=sense_n_on}
C {lab_pin.sym} 1580 720 0 1 {name=l22_G sig_type=std_logic lab=sense_n_inv}
C {lab_pin.sym} 1620 750 0 0 {name=l22_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 720 0 0 {name=l22_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 1630 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 720 0 0 {name=MSNL3 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 750 0 0 {name=l23_D sig_type=std_logic lab=sense_n_off}
C {lab_pin.sym} 1980 720 0 1 {name=l23_G sig_type=std_logic lab=sense_n_on}
C {lab_pin.sym} 2020 690 0 0 {name=l23_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 720 0 0 {name=l23_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 2030 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 960 0 0 {name=MSNL4 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 990 0 0 {name=l24_D sig_type=std_logic lab=sense_n_on}
C {lab_pin.sym} -20 960 0 1 {name=l24_G sig_type=std_logic lab=sense_n_off}
C {lab_pin.sym} 20 930 0 0 {name=l24_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 960 0 0 {name=l24_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 30 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 960 0 0 {name=CSNL1 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 400 930 0 0 {name=l25_c0 sig_type=std_logic lab=sense_n_off}
C {lab_pin.sym} 400 990 0 0 {name=l25_c1 sig_type=std_logic lab=VOUT}
T {with CSNL2, the shifter powers up off while VDD is absent} 430 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 960 0 0 {name=CSNL2 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 800 930 0 0 {name=l26_c0 sig_type=std_logic lab=sense_n_on}
C {lab_pin.sym} 800 990 0 0 {name=l26_c1 sig_type=std_logic lab=VSS}
T {35 fF, outweighs the shifter's own mismatch} 830 890 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 960 0 0 {name=XLTI VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 1160 960 0 1 {name=l27_A sig_type=std_logic lab=flip}
C {lab_pin.sym} 1240 960 0 0 {name=l27_Y sig_type=std_logic lab=flip_inv}
T {minimum size} 1230 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 960 0 0 {name=MLTL1 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 930 0 0 {name=l28_D sig_type=std_logic lab=flip_off}
C {lab_pin.sym} 1580 960 0 1 {name=l28_G sig_type=std_logic lab=flip}
C {lab_pin.sym} 1620 990 0 0 {name=l28_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 960 0 0 {name=l28_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 1630 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 960 0 0 {name=MLTL2 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 930 0 0 {name=l29_D sig_type=std_logic lab=flip_on}
C {lab_pin.sym} 1980 960 0 1 {name=l29_G sig_type=std_logic lab=flip_inv}
C {lab_pin.sym} 2020 990 0 0 {name=l29_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 960 0 0 {name=l29_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 2030 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MLTL3 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1230 0 0 {name=l30_D sig_type=std_logic lab=flip_off}
C {lab_pin.sym} -20 1200 0 1 {name=l30_G sig_type=std_logic lab=flip_on}
C {lab_pin.sym} 20 1170 0 0 {name=l30_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 1200 0 0 {name=l30_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1200 0 0 {name=MLTL4 W=0.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1230 0 0 {name=l31_D sig_type=std_logic lab=flip_on}
C {lab_pin.sym} 380 1200 0 1 {name=l31_G sig_type=std_logic lab=flip_off}
C {lab_pin.sym} 420 1170 0 0 {name=l31_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 1200 0 0 {name=l31_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 430 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CLTL1 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 800 1170 0 0 {name=l32_c0 sig_type=std_logic lab=flip_off}
C {lab_pin.sym} 800 1230 0 0 {name=l32_c1 sig_type=std_logic lab=VOUT}
T {with CLTL2, the shifter powers up off while VDD is absent} 830 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CLTL2 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l33_c0 sig_type=std_logic lab=flip_on}
C {lab_pin.sym} 1200 1230 0 0 {name=l33_c1 sig_type=std_logic lab=VSS}
T {35 fF, outweighs the shifter's own mismatch} 1230 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MBD W=0.5 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1230 0 0 {name=l34_D sig_type=std_logic lab=IB}
C {lab_pin.sym} 1580 1200 0 1 {name=l34_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 1170 0 0 {name=l34_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1620 1200 0 0 {name=l34_B sig_type=std_logic lab=VOUT}
T {diode for the 25 nA bias sink} 1630 1130 0 0 0.2 0.2 {}
C {capa.sym} 2000 1200 0 0 {name=CBD value=20f}
C {lab_pin.sym} 2000 1170 0 0 {name=l35_p sig_type=std_logic lab=IB}
C {lab_pin.sym} 2000 1230 0 0 {name=l35_m sig_type=std_logic lab=VOUT}
T {wire estimate} 2030 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1440 0 0 {name=MBM W=2 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1470 0 0 {name=l36_D sig_type=std_logic lab=bias_mirror}
C {lab_pin.sym} -20 1440 0 1 {name=l36_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1410 0 0 {name=l36_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 1440 0 0 {name=l36_B sig_type=std_logic lab=VOUT}
T {100 nA} 30 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1440 0 0 {name=MBE W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1470 0 0 {name=l37_D sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 380 1440 0 1 {name=l37_G sig_type=std_logic lab=flip_off}
C {lab_pin.sym} 420 1410 0 0 {name=l37_S sig_type=std_logic lab=bias_mirror}
C {lab_pin.sym} 420 1440 0 0 {name=l37_B sig_type=std_logic lab=VOUT}
T {the chain runs only during the flip} 430 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1440 0 0 {name=MBN W=1 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1410 0 0 {name=l38_D sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 780 1440 0 1 {name=l38_G sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 820 1470 0 0 {name=l38_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1440 0 0 {name=l38_B sig_type=std_logic lab=VSS}
T {diode at 100 nA} 830 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1440 0 0 {name=MBR W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1410 0 0 {name=l39_D sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1180 1440 0 1 {name=l39_G sig_type=std_logic lab=flip_off}
C {lab_pin.sym} 1220 1470 0 0 {name=l39_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1440 0 0 {name=l39_B sig_type=std_logic lab=VSS}
T {holds the chain off at rest} 1230 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1440 0 0 {name=MBN2 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1410 0 0 {name=l40_D sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1580 1440 0 1 {name=l40_G sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1620 1470 0 0 {name=l40_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1440 0 0 {name=l40_B sig_type=std_logic lab=VSS}
T {400 nA, settles the source gates in about 50 ns} 1630 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1440 0 0 {name=MBP W=2 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1470 0 0 {name=l41_D sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1980 1440 0 1 {name=l41_G sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 2020 1410 0 0 {name=l41_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 1440 0 0 {name=l41_B sig_type=std_logic lab=VOUT}
T {mirror diode, same length as the detector sources} 2030 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1680 0 0 {name=MBN3 W=2 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1650 0 0 {name=l42_D sig_type=std_logic lab=bias_cascode}
C {lab_pin.sym} -20 1680 0 1 {name=l42_G sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 20 1710 0 0 {name=l42_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1680 0 0 {name=l42_B sig_type=std_logic lab=VSS}
T {200 nA} 30 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1680 0 0 {name=MBQ W=0.42 L=10 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1710 0 0 {name=l43_D sig_type=std_logic lab=bias_cascode}
C {lab_pin.sym} 380 1680 0 1 {name=l43_G sig_type=std_logic lab=bias_cascode}
C {lab_pin.sym} 420 1650 0 0 {name=l43_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 1680 0 0 {name=l43_B sig_type=std_logic lab=VOUT}
T {weak diode, leaves the sources about 0.2 V of drain voltage} 430 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1680 0 0 {name=RBK W=0.35 L=1070 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1710 0 0 {name=l44_M sig_type=std_logic lab=blank_ramp}
C {lab_pin.sym} 800 1650 0 0 {name=l44_P sig_type=std_logic lab=flip_on}
C {lab_pin.sym} 780 1680 0 1 {name=l44_B sig_type=std_logic lab=VSS}
T {1 Mohm, with CBK 1.0 to 1.7 us of blanking and about 1.9 us before the second switch opens} 830 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1680 0 0 {name=CBK W=32 L=32 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 1200 1650 0 0 {name=l45_c0 sig_type=std_logic lab=blank_ramp}
C {lab_pin.sym} 1200 1710 0 0 {name=l45_c1 sig_type=std_logic lab=VSS}
T {2 pF} 1230 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1680 0 0 {name=MBKI1N W=1 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1650 0 0 {name=l46_D sig_type=std_logic lab=armed_inv}
C {lab_pin.sym} 1580 1680 0 1 {name=l46_G sig_type=std_logic lab=blank_ramp}
C {lab_pin.sym} 1620 1710 0 0 {name=l46_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1680 0 0 {name=l46_B sig_type=std_logic lab=VSS}
T {long channel, little crowbar current on the slow ramp} 1630 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1680 0 0 {name=MBKI1P W=1 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1710 0 0 {name=l47_D sig_type=std_logic lab=armed_inv}
C {lab_pin.sym} 1980 1680 0 1 {name=l47_G sig_type=std_logic lab=blank_ramp}
C {lab_pin.sym} 2020 1650 0 0 {name=l47_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 1680 0 0 {name=l47_B sig_type=std_logic lab=VOUT}
T {long channel, little crowbar current on the slow ramp} 2030 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1920 0 0 {name=MBKI2N W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1890 0 0 {name=l48_D sig_type=std_logic lab=armed}
C {lab_pin.sym} -20 1920 0 1 {name=l48_G sig_type=std_logic lab=armed_inv}
C {lab_pin.sym} 20 1950 0 0 {name=l48_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l48_B sig_type=std_logic lab=VSS}
T {minimum size} 30 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1920 0 0 {name=MBKI2P W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1950 0 0 {name=l49_D sig_type=std_logic lab=armed}
C {lab_pin.sym} 380 1920 0 1 {name=l49_G sig_type=std_logic lab=armed_inv}
C {lab_pin.sym} 420 1890 0 0 {name=l49_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 1920 0 0 {name=l49_B sig_type=std_logic lab=VOUT}
T {minimum size} 430 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1920 0 0 {name=MLLN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1890 0 0 {name=l50_D sig_type=std_logic lab=flip_late}
C {lab_pin.sym} 780 1920 0 1 {name=l50_G sig_type=std_logic lab=armed_inv}
C {lab_pin.sym} 820 1950 0 0 {name=l50_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1920 0 0 {name=l50_B sig_type=std_logic lab=VSS}
T {down shift to VDD, thick oxide for the VOUT input} 830 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1920 0 0 {name=MLLP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1950 0 0 {name=l51_D sig_type=std_logic lab=flip_late}
C {lab_pin.sym} 1180 1920 0 1 {name=l51_G sig_type=std_logic lab=armed_inv}
C {lab_pin.sym} 1220 1890 0 0 {name=l51_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1920 0 0 {name=l51_B sig_type=std_logic lab=VDD}
T {down shift to VDD, thick oxide for the VOUT input} 1230 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1920 0 0 {name=MDPS1 W=40 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1950 0 0 {name=l52_D sig_type=std_logic lab=detp_source1}
C {lab_pin.sym} 1580 1920 0 1 {name=l52_G sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1620 1890 0 0 {name=l52_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1620 1920 0 0 {name=l52_B sig_type=std_logic lab=VOUT}
T {8 uA, long channel so its mismatch adds little} 1630 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1920 0 0 {name=MDPS2 W=40 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1950 0 0 {name=l53_D sig_type=std_logic lab=detp_source2}
C {lab_pin.sym} 1980 1920 0 1 {name=l53_G sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 2020 1890 0 0 {name=l53_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 1920 0 0 {name=l53_B sig_type=std_logic lab=VOUT}
T {8 uA, long channel so its mismatch adds little} 2030 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2160 0 0 {name=MDPS3 W=10 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2190 0 0 {name=l54_D sig_type=std_logic lab=detp_source3}
C {lab_pin.sym} -20 2160 0 1 {name=l54_G sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 20 2130 0 0 {name=l54_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 2160 0 0 {name=l54_B sig_type=std_logic lab=VOUT}
T {2 uA for the cascode bias} 30 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2160 0 0 {name=MDPE1 W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2190 0 0 {name=l55_D sig_type=std_logic lab=detp_switch1}
C {lab_pin.sym} 380 2160 0 1 {name=l55_G sig_type=std_logic lab=sense_p_off}
C {lab_pin.sym} 420 2130 0 0 {name=l55_S sig_type=std_logic lab=detp_source1}
C {lab_pin.sym} 420 2160 0 0 {name=l55_B sig_type=std_logic lab=VOUT}
T {enable, small drop at 8 uA} 430 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2160 0 0 {name=MDPE2 W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2190 0 0 {name=l56_D sig_type=std_logic lab=detp_switch2}
C {lab_pin.sym} 780 2160 0 1 {name=l56_G sig_type=std_logic lab=sense_p_off}
C {lab_pin.sym} 820 2130 0 0 {name=l56_S sig_type=std_logic lab=detp_source2}
C {lab_pin.sym} 820 2160 0 0 {name=l56_B sig_type=std_logic lab=VOUT}
T {enable, small drop at 8 uA} 830 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2160 0 0 {name=MDPE3 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2190 0 0 {name=l57_D sig_type=std_logic lab=detp_cascode}
C {lab_pin.sym} 1180 2160 0 1 {name=l57_G sig_type=std_logic lab=sense_p_off}
C {lab_pin.sym} 1220 2130 0 0 {name=l57_S sig_type=std_logic lab=detp_source3}
C {lab_pin.sym} 1220 2160 0 0 {name=l57_B sig_type=std_logic lab=VOUT}
T {enable} 1230 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2160 0 0 {name=MDPK1 W=20 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2190 0 0 {name=l58_D sig_type=std_logic lab=detp_gate}
C {lab_pin.sym} 1580 2160 0 1 {name=l58_G sig_type=std_logic lab=bias_cascode}
C {lab_pin.sym} 1620 2130 0 0 {name=l58_S sig_type=std_logic lab=detp_switch1}
C {lab_pin.sym} 1620 2160 0 0 {name=l58_B sig_type=std_logic lab=VOUT}
T {cascode, both sources see the same drain voltage} 1630 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2160 0 0 {name=MDPK2 W=20 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2190 0 0 {name=l59_D sig_type=std_logic lab=detp_out}
C {lab_pin.sym} 1980 2160 0 1 {name=l59_G sig_type=std_logic lab=bias_cascode}
C {lab_pin.sym} 2020 2130 0 0 {name=l59_S sig_type=std_logic lab=detp_switch2}
C {lab_pin.sym} 2020 2160 0 0 {name=l59_B sig_type=std_logic lab=VOUT}
T {cascode, also hides the source capacitance from the output} 2030 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=MDPB W=1 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2370 0 0 {name=l60_D sig_type=std_logic lab=detp_cascode}
C {lab_pin.sym} -20 2400 0 1 {name=l60_G sig_type=std_logic lab=detp_cascode}
C {lab_pin.sym} 20 2430 0 0 {name=l60_S sig_type=std_logic lab=LA}
C {lab_pin.sym} 20 2400 0 0 {name=l60_B sig_type=std_logic lab=VSS}
T {one threshold and a saturation margin above LA} 30 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2400 0 0 {name=MDPI1 W=60 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2370 0 0 {name=l61_D sig_type=std_logic lab=detp_mid1}
C {lab_pin.sym} 380 2400 0 1 {name=l61_G sig_type=std_logic lab=detp_gate}
C {lab_pin.sym} 420 2430 0 0 {name=l61_S sig_type=std_logic lab=LA}
C {lab_pin.sym} 420 2400 0 0 {name=l61_B sig_type=std_logic lab=VSS}
T {120 um2 each, 1.1 mV of pair sigma} 430 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2400 0 0 {name=MDPC1 W=8 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2370 0 0 {name=l62_D sig_type=std_logic lab=detp_gate}
C {lab_pin.sym} 780 2400 0 1 {name=l62_G sig_type=std_logic lab=detp_cascode}
C {lab_pin.sym} 820 2430 0 0 {name=l62_S sig_type=std_logic lab=detp_mid1}
C {lab_pin.sym} 820 2400 0 0 {name=l62_B sig_type=std_logic lab=VSS}
T {cascode, keeps the stack at one threshold for inputs up to 1 V} 830 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MDPI2 W=60 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2370 0 0 {name=l63_D sig_type=std_logic lab=detp_mid2}
C {lab_pin.sym} 1180 2400 0 1 {name=l63_G sig_type=std_logic lab=detp_gate}
C {lab_pin.sym} 1220 2430 0 0 {name=l63_S sig_type=std_logic lab=VP}
C {lab_pin.sym} 1220 2400 0 0 {name=l63_B sig_type=std_logic lab=VSS}
T {equal to its partner, so the detector delay alone sets a late trip} 1230 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2400 0 0 {name=MDPC2 W=8 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2370 0 0 {name=l64_D sig_type=std_logic lab=detp_out}
C {lab_pin.sym} 1580 2400 0 1 {name=l64_G sig_type=std_logic lab=detp_cascode}
C {lab_pin.sym} 1620 2430 0 0 {name=l64_S sig_type=std_logic lab=detp_mid2}
C {lab_pin.sym} 1620 2400 0 0 {name=l64_B sig_type=std_logic lab=VSS}
T {cascode, holds the input pair at equal drain voltage} 1630 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2400 0 0 {name=MDPG W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2370 0 0 {name=l65_D sig_type=std_logic lab=detp_gate}
C {lab_pin.sym} 1980 2400 0 1 {name=l65_G sig_type=std_logic lab=sense_p_off}
C {lab_pin.sym} 2020 2430 0 0 {name=l65_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2400 0 0 {name=l65_B sig_type=std_logic lab=VSS}
T {holds the inputs off while disabled} 2030 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2640 0 0 {name=MDPH W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2610 0 0 {name=l66_D sig_type=std_logic lab=detp_cascode}
C {lab_pin.sym} -20 2640 0 1 {name=l66_G sig_type=std_logic lab=sense_p_off}
C {lab_pin.sym} 20 2670 0 0 {name=l66_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2640 0 0 {name=l66_B sig_type=std_logic lab=VSS}
T {holds the inputs off while disabled} 30 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2640 0 0 {name=MDPO W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2670 0 0 {name=l67_D sig_type=std_logic lab=detp_out}
C {lab_pin.sym} 380 2640 0 1 {name=l67_G sig_type=std_logic lab=sense_p_on}
C {lab_pin.sym} 420 2610 0 0 {name=l67_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 2640 0 0 {name=l67_B sig_type=std_logic lab=VOUT}
T {idle output reads no reversal} 430 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2640 0 0 {name=MDPTN W=0.5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2610 0 0 {name=l68_D sig_type=std_logic lab=detp_trip}
C {lab_pin.sym} 780 2640 0 1 {name=l68_G sig_type=std_logic lab=detp_out}
C {lab_pin.sym} 820 2670 0 0 {name=l68_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2640 0 0 {name=l68_B sig_type=std_logic lab=VSS}
T {weak pull-down puts the threshold high, which shortens the output swing} 830 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2640 0 0 {name=MDPTP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2670 0 0 {name=l69_D sig_type=std_logic lab=detp_trip}
C {lab_pin.sym} 1180 2640 0 1 {name=l69_G sig_type=std_logic lab=detp_out}
C {lab_pin.sym} 1220 2610 0 0 {name=l69_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1220 2640 0 0 {name=l69_B sig_type=std_logic lab=VOUT}
T {weak pull-down puts the threshold high, which shortens the output swing} 1230 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2640 0 0 {name=MDNS1 W=40 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2670 0 0 {name=l70_D sig_type=std_logic lab=detn_source1}
C {lab_pin.sym} 1580 2640 0 1 {name=l70_G sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1620 2610 0 0 {name=l70_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1620 2640 0 0 {name=l70_B sig_type=std_logic lab=VOUT}
T {8 uA, long channel so its mismatch adds little} 1630 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2640 0 0 {name=MDNS2 W=40 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2670 0 0 {name=l71_D sig_type=std_logic lab=detn_source2}
C {lab_pin.sym} 1980 2640 0 1 {name=l71_G sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 2020 2610 0 0 {name=l71_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 2640 0 0 {name=l71_B sig_type=std_logic lab=VOUT}
T {8 uA, long channel so its mismatch adds little} 2030 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2880 0 0 {name=MDNS3 W=10 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2910 0 0 {name=l72_D sig_type=std_logic lab=detn_source3}
C {lab_pin.sym} -20 2880 0 1 {name=l72_G sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 20 2850 0 0 {name=l72_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 2880 0 0 {name=l72_B sig_type=std_logic lab=VOUT}
T {2 uA for the cascode bias} 30 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2880 0 0 {name=MDNE1 W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2910 0 0 {name=l73_D sig_type=std_logic lab=detn_switch1}
C {lab_pin.sym} 380 2880 0 1 {name=l73_G sig_type=std_logic lab=sense_n_off}
C {lab_pin.sym} 420 2850 0 0 {name=l73_S sig_type=std_logic lab=detn_source1}
C {lab_pin.sym} 420 2880 0 0 {name=l73_B sig_type=std_logic lab=VOUT}
T {enable, small drop at 8 uA} 430 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2880 0 0 {name=MDNE2 W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2910 0 0 {name=l74_D sig_type=std_logic lab=detn_switch2}
C {lab_pin.sym} 780 2880 0 1 {name=l74_G sig_type=std_logic lab=sense_n_off}
C {lab_pin.sym} 820 2850 0 0 {name=l74_S sig_type=std_logic lab=detn_source2}
C {lab_pin.sym} 820 2880 0 0 {name=l74_B sig_type=std_logic lab=VOUT}
T {enable, small drop at 8 uA} 830 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2880 0 0 {name=MDNE3 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2910 0 0 {name=l75_D sig_type=std_logic lab=detn_cascode}
C {lab_pin.sym} 1180 2880 0 1 {name=l75_G sig_type=std_logic lab=sense_n_off}
C {lab_pin.sym} 1220 2850 0 0 {name=l75_S sig_type=std_logic lab=detn_source3}
C {lab_pin.sym} 1220 2880 0 0 {name=l75_B sig_type=std_logic lab=VOUT}
T {enable} 1230 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2880 0 0 {name=MDNK1 W=20 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2910 0 0 {name=l76_D sig_type=std_logic lab=detn_gate}
C {lab_pin.sym} 1580 2880 0 1 {name=l76_G sig_type=std_logic lab=bias_cascode}
C {lab_pin.sym} 1620 2850 0 0 {name=l76_S sig_type=std_logic lab=detn_switch1}
C {lab_pin.sym} 1620 2880 0 0 {name=l76_B sig_type=std_logic lab=VOUT}
T {cascode, both sources see the same drain voltage} 1630 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2880 0 0 {name=MDNK2 W=20 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2910 0 0 {name=l77_D sig_type=std_logic lab=detn_out}
C {lab_pin.sym} 1980 2880 0 1 {name=l77_G sig_type=std_logic lab=bias_cascode}
C {lab_pin.sym} 2020 2850 0 0 {name=l77_S sig_type=std_logic lab=detn_switch2}
C {lab_pin.sym} 2020 2880 0 0 {name=l77_B sig_type=std_logic lab=VOUT}
T {cascode, also hides the source capacitance from the output} 2030 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3120 0 0 {name=MDNB W=1 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 3090 0 0 {name=l78_D sig_type=std_logic lab=detn_cascode}
C {lab_pin.sym} -20 3120 0 1 {name=l78_G sig_type=std_logic lab=detn_cascode}
C {lab_pin.sym} 20 3150 0 0 {name=l78_S sig_type=std_logic lab=LB}
C {lab_pin.sym} 20 3120 0 0 {name=l78_B sig_type=std_logic lab=VSS}
T {one threshold and a saturation margin above LB} 30 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3120 0 0 {name=MDNI1 W=60 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 3090 0 0 {name=l79_D sig_type=std_logic lab=detn_mid1}
C {lab_pin.sym} 380 3120 0 1 {name=l79_G sig_type=std_logic lab=detn_gate}
C {lab_pin.sym} 420 3150 0 0 {name=l79_S sig_type=std_logic lab=LB}
C {lab_pin.sym} 420 3120 0 0 {name=l79_B sig_type=std_logic lab=VSS}
T {120 um2 each, 1.1 mV of pair sigma} 430 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3120 0 0 {name=MDNC1 W=8 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 3090 0 0 {name=l80_D sig_type=std_logic lab=detn_gate}
C {lab_pin.sym} 780 3120 0 1 {name=l80_G sig_type=std_logic lab=detn_cascode}
C {lab_pin.sym} 820 3150 0 0 {name=l80_S sig_type=std_logic lab=detn_mid1}
C {lab_pin.sym} 820 3120 0 0 {name=l80_B sig_type=std_logic lab=VSS}
T {cascode, keeps the stack at one threshold for inputs up to 1 V} 830 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 3120 0 0 {name=MDNI2 W=60 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 3090 0 0 {name=l81_D sig_type=std_logic lab=detn_mid2}
C {lab_pin.sym} 1180 3120 0 1 {name=l81_G sig_type=std_logic lab=detn_gate}
C {lab_pin.sym} 1220 3150 0 0 {name=l81_S sig_type=std_logic lab=VN}
C {lab_pin.sym} 1220 3120 0 0 {name=l81_B sig_type=std_logic lab=VSS}
T {equal to its partner, so the detector delay alone sets a late trip} 1230 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3120 0 0 {name=MDNC2 W=8 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 3090 0 0 {name=l82_D sig_type=std_logic lab=detn_out}
C {lab_pin.sym} 1580 3120 0 1 {name=l82_G sig_type=std_logic lab=detn_cascode}
C {lab_pin.sym} 1620 3150 0 0 {name=l82_S sig_type=std_logic lab=detn_mid2}
C {lab_pin.sym} 1620 3120 0 0 {name=l82_B sig_type=std_logic lab=VSS}
T {cascode, holds the input pair at equal drain voltage} 1630 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 3120 0 0 {name=MDNG W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 3090 0 0 {name=l83_D sig_type=std_logic lab=detn_gate}
C {lab_pin.sym} 1980 3120 0 1 {name=l83_G sig_type=std_logic lab=sense_n_off}
C {lab_pin.sym} 2020 3150 0 0 {name=l83_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3120 0 0 {name=l83_B sig_type=std_logic lab=VSS}
T {holds the inputs off while disabled} 2030 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3360 0 0 {name=MDNH W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 3330 0 0 {name=l84_D sig_type=std_logic lab=detn_cascode}
C {lab_pin.sym} -20 3360 0 1 {name=l84_G sig_type=std_logic lab=sense_n_off}
C {lab_pin.sym} 20 3390 0 0 {name=l84_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3360 0 0 {name=l84_B sig_type=std_logic lab=VSS}
T {holds the inputs off while disabled} 30 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3360 0 0 {name=MDNO W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 3390 0 0 {name=l85_D sig_type=std_logic lab=detn_out}
C {lab_pin.sym} 380 3360 0 1 {name=l85_G sig_type=std_logic lab=sense_n_on}
C {lab_pin.sym} 420 3330 0 0 {name=l85_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 3360 0 0 {name=l85_B sig_type=std_logic lab=VOUT}
T {idle output reads no reversal} 430 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3360 0 0 {name=MDNTN W=0.5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 3330 0 0 {name=l86_D sig_type=std_logic lab=detn_trip}
C {lab_pin.sym} 780 3360 0 1 {name=l86_G sig_type=std_logic lab=detn_out}
C {lab_pin.sym} 820 3390 0 0 {name=l86_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3360 0 0 {name=l86_B sig_type=std_logic lab=VSS}
T {weak pull-down puts the threshold high, which shortens the output swing} 830 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3360 0 0 {name=MDNTP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 3390 0 0 {name=l87_D sig_type=std_logic lab=detn_trip}
C {lab_pin.sym} 1180 3360 0 1 {name=l87_G sig_type=std_logic lab=detn_out}
C {lab_pin.sym} 1220 3330 0 0 {name=l87_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1220 3360 0 0 {name=l87_B sig_type=std_logic lab=VOUT}
T {weak pull-down puts the threshold high, which shortens the output swing} 1230 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3360 0 0 {name=MCLAN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 3330 0 0 {name=l88_D sig_type=std_logic lab=clear_inv}
C {lab_pin.sym} 1580 3360 0 1 {name=l88_G sig_type=std_logic lab=armed}
C {lab_pin.sym} 1620 3390 0 0 {name=l88_S sig_type=std_logic lab=clear_mid}
C {lab_pin.sym} 1620 3360 0 0 {name=l88_B sig_type=std_logic lab=VSS}
T {minimum size} 1630 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 3360 0 0 {name=MCLPN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 3330 0 0 {name=l89_D sig_type=std_logic lab=clear_mid}
C {lab_pin.sym} 1980 3360 0 1 {name=l89_G sig_type=std_logic lab=detp_trip}
C {lab_pin.sym} 2020 3390 0 0 {name=l89_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3360 0 0 {name=l89_B sig_type=std_logic lab=VSS}
T {minimum size} 2030 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3600 0 0 {name=MCLNN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 3570 0 0 {name=l90_D sig_type=std_logic lab=clear_mid}
C {lab_pin.sym} -20 3600 0 1 {name=l90_G sig_type=std_logic lab=detn_trip}
C {lab_pin.sym} 20 3630 0 0 {name=l90_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3600 0 0 {name=l90_B sig_type=std_logic lab=VSS}
T {minimum size} 30 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3600 0 0 {name=MCLAP W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 3630 0 0 {name=l91_D sig_type=std_logic lab=clear_inv}
C {lab_pin.sym} 380 3600 0 1 {name=l91_G sig_type=std_logic lab=armed}
C {lab_pin.sym} 420 3570 0 0 {name=l91_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 3600 0 0 {name=l91_B sig_type=std_logic lab=VOUT}
T {minimum size} 430 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3600 0 0 {name=MCLPP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 3630 0 0 {name=l92_D sig_type=std_logic lab=clear_inv}
C {lab_pin.sym} 780 3600 0 1 {name=l92_G sig_type=std_logic lab=detp_trip}
C {lab_pin.sym} 820 3570 0 0 {name=l92_S sig_type=std_logic lab=clear_stack}
C {lab_pin.sym} 820 3600 0 0 {name=l92_B sig_type=std_logic lab=VOUT}
T {doubled for the series pair} 830 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3600 0 0 {name=MCLNP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 3630 0 0 {name=l93_D sig_type=std_logic lab=clear_stack}
C {lab_pin.sym} 1180 3600 0 1 {name=l93_G sig_type=std_logic lab=detn_trip}
C {lab_pin.sym} 1220 3570 0 0 {name=l93_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1220 3600 0 0 {name=l93_B sig_type=std_logic lab=VOUT}
T {doubled for the series pair} 1230 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3600 0 0 {name=MCLDN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 3570 0 0 {name=l94_D sig_type=std_logic lab=clear}
C {lab_pin.sym} 1580 3600 0 1 {name=l94_G sig_type=std_logic lab=clear_inv}
C {lab_pin.sym} 1620 3630 0 0 {name=l94_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 3600 0 0 {name=l94_B sig_type=std_logic lab=VSS}
T {down shift to VDD, thick oxide for the VOUT input} 1630 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 3600 0 0 {name=MCLDP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 3630 0 0 {name=l95_D sig_type=std_logic lab=clear}
C {lab_pin.sym} 1980 3600 0 1 {name=l95_G sig_type=std_logic lab=clear_inv}
C {lab_pin.sym} 2020 3570 0 0 {name=l95_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 3600 0 0 {name=l95_B sig_type=std_logic lab=VDD}
T {down shift to VDD, thick oxide for the VOUT input} 2030 3530 0 0 0.2 0.2 {}
