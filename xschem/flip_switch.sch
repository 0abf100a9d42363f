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
C {ipin.sym} -400 280 0 0 {name=p8 lab=ON_P}
C {ipin.sym} -400 320 0 0 {name=p9 lab=ON_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MSPN W=1200 L=0.5 nf=40 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l4_D sig_type=std_logic lab=LA}
C {lab_pin.sym} 1580 0 0 1 {name=l4_G sig_type=std_logic lab=sp_ngate}
C {lab_pin.sym} 1620 30 0 0 {name=l4_S sig_type=std_logic lab=VP}
C {lab_pin.sym} 1620 0 0 0 {name=l4_B sig_type=std_logic lab=VSS}
T {carries the flip current near VSS, with MSPP 4.3 ohm over a flip at ss_hot and 3.0 V} 1630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MSPP W=1600 L=0.5 nf=40 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 30 0 0 {name=l5_D sig_type=std_logic lab=LA}
C {lab_pin.sym} 1980 0 0 1 {name=l5_G sig_type=std_logic lab=sp_pgate}
C {lab_pin.sym} 2020 -30 0 0 {name=l5_S sig_type=std_logic lab=VP}
C {lab_pin.sym} 2020 0 0 0 {name=l5_B sig_type=std_logic lab=sp_well}
T {carries the flip current near VOUT} 2030 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=MSPW1 W=40 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 270 0 0 {name=l6_D sig_type=std_logic lab=sp_well}
C {lab_pin.sym} -20 240 0 1 {name=l6_G sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 210 0 0 {name=l6_S sig_type=std_logic lab=VP}
C {lab_pin.sym} 20 240 0 0 {name=l6_B sig_type=std_logic lab=sp_well}
T {well follows VP above VOUT} 30 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 240 0 0 {name=MSPW2 W=40 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 270 0 0 {name=l7_D sig_type=std_logic lab=sp_well}
C {lab_pin.sym} 380 240 0 1 {name=l7_G sig_type=std_logic lab=VP}
C {lab_pin.sym} 420 210 0 0 {name=l7_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 240 0 0 {name=l7_B sig_type=std_logic lab=sp_well}
T {well follows VOUT above VP} 430 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 240 0 0 {name=CSPW W=50 L=50 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 800 210 0 0 {name=l8_c0 sig_type=std_logic lab=sp_well}
C {lab_pin.sym} 800 270 0 0 {name=l8_c1 sig_type=std_logic lab=VSS}
T {5 pF, holds the well while the gate is charged and while LA rings into it} 830 170 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 240 0 0 {name=XSPI1 VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 1960 240 0 1 {name=l11_A sig_type=std_logic lab=ON_P}
C {lab_pin.sym} 2040 240 0 0 {name=l11_Y sig_type=std_logic lab=on_p_inv}
T {minimum size, light input load} 2030 170 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 480 0 0 {name=XSPI2 VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} -40 480 0 1 {name=l12_A sig_type=std_logic lab=on_p_inv}
C {lab_pin.sym} 40 480 0 0 {name=l12_Y sig_type=std_logic lab=on_p_buf}
T {minimum size, light input load} 30 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 480 0 0 {name=MSPL1 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 450 0 0 {name=l13_D sig_type=std_logic lab=sp_shift_off}
C {lab_pin.sym} 380 480 0 1 {name=l13_G sig_type=std_logic lab=on_p_buf}
C {lab_pin.sym} 420 510 0 0 {name=l13_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 480 0 0 {name=l13_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 430 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 480 0 0 {name=MSPL2 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 450 0 0 {name=l14_D sig_type=std_logic lab=sp_shift_on}
C {lab_pin.sym} 780 480 0 1 {name=l14_G sig_type=std_logic lab=on_p_inv}
C {lab_pin.sym} 820 510 0 0 {name=l14_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l14_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 830 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 480 0 0 {name=MSPL3 W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 510 0 0 {name=l15_D sig_type=std_logic lab=sp_shift_off}
C {lab_pin.sym} 1180 480 0 1 {name=l15_G sig_type=std_logic lab=sp_shift_on}
C {lab_pin.sym} 1220 450 0 0 {name=l15_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1220 480 0 0 {name=l15_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 1230 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 480 0 0 {name=MSPL4 W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 510 0 0 {name=l16_D sig_type=std_logic lab=sp_shift_on}
C {lab_pin.sym} 1580 480 0 1 {name=l16_G sig_type=std_logic lab=sp_shift_off}
C {lab_pin.sym} 1620 450 0 0 {name=l16_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1620 480 0 0 {name=l16_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 1630 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 480 0 0 {name=CSPL1 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 2000 450 0 0 {name=l17_c0 sig_type=std_logic lab=sp_shift_off}
C {lab_pin.sym} 2000 510 0 0 {name=l17_c1 sig_type=std_logic lab=VOUT}
T {with CSPL2, the shifter powers up open while VDD is absent} 2030 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=CSPL2 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 0 690 0 0 {name=l18_c0 sig_type=std_logic lab=sp_shift_on}
C {lab_pin.sym} 0 750 0 0 {name=l18_c1 sig_type=std_logic lab=VSS}
T {35 fF, outweighs the shifter's own mismatch} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 720 0 0 {name=MSPD1N W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 690 0 0 {name=l19_D sig_type=std_logic lab=sp_ndrive1}
C {lab_pin.sym} 380 720 0 1 {name=l19_G sig_type=std_logic lab=sp_shift_off}
C {lab_pin.sym} 420 750 0 0 {name=l19_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 720 0 0 {name=l19_B sig_type=std_logic lab=VSS}
T {light load on the shifter} 430 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 720 0 0 {name=MSPD1P W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 750 0 0 {name=l20_D sig_type=std_logic lab=sp_ndrive1}
C {lab_pin.sym} 780 720 0 1 {name=l20_G sig_type=std_logic lab=sp_shift_off}
C {lab_pin.sym} 820 690 0 0 {name=l20_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 820 720 0 0 {name=l20_B sig_type=std_logic lab=VOUT}
T {light load on the shifter} 830 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 720 0 0 {name=MSPD2N W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 690 0 0 {name=l21_D sig_type=std_logic lab=sp_ndrive2}
C {lab_pin.sym} 1180 720 0 1 {name=l21_G sig_type=std_logic lab=sp_ndrive1}
C {lab_pin.sym} 1220 750 0 0 {name=l21_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l21_B sig_type=std_logic lab=VSS}
T {drives only the weak output stage} 1230 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 720 0 0 {name=MSPD2P W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 750 0 0 {name=l22_D sig_type=std_logic lab=sp_ndrive2}
C {lab_pin.sym} 1580 720 0 1 {name=l22_G sig_type=std_logic lab=sp_ndrive1}
C {lab_pin.sym} 1620 690 0 0 {name=l22_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1620 720 0 0 {name=l22_B sig_type=std_logic lab=VOUT}
T {drives only the weak output stage} 1630 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 720 0 0 {name=MSPD3N W=2 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 690 0 0 {name=l23_D sig_type=std_logic lab=sp_ngate}
C {lab_pin.sym} 1980 720 0 1 {name=l23_G sig_type=std_logic lab=sp_ndrive2}
C {lab_pin.sym} 2020 750 0 0 {name=l23_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 720 0 0 {name=l23_B sig_type=std_logic lab=VSS}
T {weak on purpose, a slow turn-off returns the channel charge to the piezo} 2030 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 960 0 0 {name=MSPD3P W=4 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 990 0 0 {name=l24_D sig_type=std_logic lab=sp_ngate}
C {lab_pin.sym} -20 960 0 1 {name=l24_G sig_type=std_logic lab=sp_ndrive2}
C {lab_pin.sym} 20 930 0 0 {name=l24_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 960 0 0 {name=l24_B sig_type=std_logic lab=VOUT}
T {weak on purpose, 20 ns edges keep injected charge off the pins} 30 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 960 0 0 {name=MSPK1 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 930 0 0 {name=l25_D sig_type=std_logic lab=sp_wshift_off}
C {lab_pin.sym} 380 960 0 1 {name=l25_G sig_type=std_logic lab=on_p_buf}
C {lab_pin.sym} 420 990 0 0 {name=l25_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 960 0 0 {name=l25_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 430 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 960 0 0 {name=MSPK2 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 930 0 0 {name=l26_D sig_type=std_logic lab=sp_wshift_on}
C {lab_pin.sym} 780 960 0 1 {name=l26_G sig_type=std_logic lab=on_p_inv}
C {lab_pin.sym} 820 990 0 0 {name=l26_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 960 0 0 {name=l26_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 830 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 960 0 0 {name=MSPK3 W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 990 0 0 {name=l27_D sig_type=std_logic lab=sp_wshift_off}
C {lab_pin.sym} 1180 960 0 1 {name=l27_G sig_type=std_logic lab=sp_wshift_on}
C {lab_pin.sym} 1220 930 0 0 {name=l27_S sig_type=std_logic lab=sp_well}
C {lab_pin.sym} 1220 960 0 0 {name=l27_B sig_type=std_logic lab=sp_well}
T {weak cross-coupled load on the well} 1230 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 960 0 0 {name=MSPK4 W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 990 0 0 {name=l28_D sig_type=std_logic lab=sp_wshift_on}
C {lab_pin.sym} 1580 960 0 1 {name=l28_G sig_type=std_logic lab=sp_wshift_off}
C {lab_pin.sym} 1620 930 0 0 {name=l28_S sig_type=std_logic lab=sp_well}
C {lab_pin.sym} 1620 960 0 0 {name=l28_B sig_type=std_logic lab=sp_well}
T {weak cross-coupled load on the well} 1630 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 960 0 0 {name=CSPK1 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 2000 930 0 0 {name=l29_c0 sig_type=std_logic lab=sp_wshift_off}
C {lab_pin.sym} 2000 990 0 0 {name=l29_c1 sig_type=std_logic lab=sp_well}
T {with CSPK2, the shifter powers up open while VDD is absent} 2030 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CSPK2 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 0 1170 0 0 {name=l30_c0 sig_type=std_logic lab=sp_wshift_on}
C {lab_pin.sym} 0 1230 0 0 {name=l30_c1 sig_type=std_logic lab=VSS}
T {35 fF, outweighs the shifter's own mismatch} 30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MSPE1N W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1170 0 0 {name=l31_D sig_type=std_logic lab=sp_pdrive1}
C {lab_pin.sym} 380 1200 0 1 {name=l31_G sig_type=std_logic lab=sp_wshift_on}
C {lab_pin.sym} 420 1230 0 0 {name=l31_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l31_B sig_type=std_logic lab=VSS}
T {light load on the shifter} 430 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=MSPE1P W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1230 0 0 {name=l32_D sig_type=std_logic lab=sp_pdrive1}
C {lab_pin.sym} 780 1200 0 1 {name=l32_G sig_type=std_logic lab=sp_wshift_on}
C {lab_pin.sym} 820 1170 0 0 {name=l32_S sig_type=std_logic lab=sp_well}
C {lab_pin.sym} 820 1200 0 0 {name=l32_B sig_type=std_logic lab=sp_well}
T {light load on the shifter} 830 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MSPE2N W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l33_D sig_type=std_logic lab=sp_pdrive2}
C {lab_pin.sym} 1180 1200 0 1 {name=l33_G sig_type=std_logic lab=sp_pdrive1}
C {lab_pin.sym} 1220 1230 0 0 {name=l33_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l33_B sig_type=std_logic lab=VSS}
T {drives only the weak output stage} 1230 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MSPE2P W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1230 0 0 {name=l34_D sig_type=std_logic lab=sp_pdrive2}
C {lab_pin.sym} 1580 1200 0 1 {name=l34_G sig_type=std_logic lab=sp_pdrive1}
C {lab_pin.sym} 1620 1170 0 0 {name=l34_S sig_type=std_logic lab=sp_well}
C {lab_pin.sym} 1620 1200 0 0 {name=l34_B sig_type=std_logic lab=sp_well}
T {drives only the weak output stage} 1630 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1200 0 0 {name=MSPE3N W=2 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1170 0 0 {name=l35_D sig_type=std_logic lab=sp_pgate}
C {lab_pin.sym} 1980 1200 0 1 {name=l35_G sig_type=std_logic lab=sp_pdrive2}
C {lab_pin.sym} 2020 1230 0 0 {name=l35_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l35_B sig_type=std_logic lab=VSS}
T {weak on purpose, 20 ns edges keep injected charge off the pins} 2030 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1440 0 0 {name=MSPE3P W=4 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1470 0 0 {name=l36_D sig_type=std_logic lab=sp_pgate}
C {lab_pin.sym} -20 1440 0 1 {name=l36_G sig_type=std_logic lab=sp_pdrive2}
C {lab_pin.sym} 20 1410 0 0 {name=l36_S sig_type=std_logic lab=sp_well}
C {lab_pin.sym} 20 1440 0 0 {name=l36_B sig_type=std_logic lab=sp_well}
T {weak on purpose, slow turn-off to the well level} 30 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1440 0 0 {name=MSNN W=1200 L=0.5 nf=40 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1410 0 0 {name=l41_D sig_type=std_logic lab=LB}
C {lab_pin.sym} 1980 1440 0 1 {name=l41_G sig_type=std_logic lab=sn_ngate}
C {lab_pin.sym} 2020 1470 0 0 {name=l41_S sig_type=std_logic lab=VN}
C {lab_pin.sym} 2020 1440 0 0 {name=l41_B sig_type=std_logic lab=VSS}
T {carries the flip current near VSS, with MSNP 4.3 ohm over a flip at ss_hot and 3.0 V} 2030 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1680 0 0 {name=MSNP W=1600 L=0.5 nf=40 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1710 0 0 {name=l42_D sig_type=std_logic lab=LB}
C {lab_pin.sym} -20 1680 0 1 {name=l42_G sig_type=std_logic lab=sn_pgate}
C {lab_pin.sym} 20 1650 0 0 {name=l42_S sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 1680 0 0 {name=l42_B sig_type=std_logic lab=sn_well}
T {carries the flip current near VOUT} 30 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1680 0 0 {name=MSNW1 W=40 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1710 0 0 {name=l43_D sig_type=std_logic lab=sn_well}
C {lab_pin.sym} 380 1680 0 1 {name=l43_G sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 1650 0 0 {name=l43_S sig_type=std_logic lab=VN}
C {lab_pin.sym} 420 1680 0 0 {name=l43_B sig_type=std_logic lab=sn_well}
T {well follows VN above VOUT} 430 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1680 0 0 {name=MSNW2 W=40 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1710 0 0 {name=l44_D sig_type=std_logic lab=sn_well}
C {lab_pin.sym} 780 1680 0 1 {name=l44_G sig_type=std_logic lab=VN}
C {lab_pin.sym} 820 1650 0 0 {name=l44_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 820 1680 0 0 {name=l44_B sig_type=std_logic lab=sn_well}
T {well follows VOUT above VN} 830 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1680 0 0 {name=CSNW W=50 L=50 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 1200 1650 0 0 {name=l45_c0 sig_type=std_logic lab=sn_well}
C {lab_pin.sym} 1200 1710 0 0 {name=l45_c1 sig_type=std_logic lab=VSS}
T {5 pF, holds the well while the gate is charged and while LB rings into it} 1230 1610 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1920 0 0 {name=XSNI1 VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} -40 1920 0 1 {name=l48_A sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 40 1920 0 0 {name=l48_Y sig_type=std_logic lab=on_n_inv}
T {minimum size, light input load} 30 1850 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1920 0 0 {name=XSNI2 VPWR=VDD VGND=VSS VPB=VDD VNB=VSS}
C {lab_pin.sym} 360 1920 0 1 {name=l49_A sig_type=std_logic lab=on_n_inv}
C {lab_pin.sym} 440 1920 0 0 {name=l49_Y sig_type=std_logic lab=on_n_buf}
T {minimum size, light input load} 430 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1920 0 0 {name=MSNL1 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1890 0 0 {name=l50_D sig_type=std_logic lab=sn_shift_off}
C {lab_pin.sym} 780 1920 0 1 {name=l50_G sig_type=std_logic lab=on_n_buf}
C {lab_pin.sym} 820 1950 0 0 {name=l50_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1920 0 0 {name=l50_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 830 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1920 0 0 {name=MSNL2 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1890 0 0 {name=l51_D sig_type=std_logic lab=sn_shift_on}
C {lab_pin.sym} 1180 1920 0 1 {name=l51_G sig_type=std_logic lab=on_n_inv}
C {lab_pin.sym} 1220 1950 0 0 {name=l51_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1920 0 0 {name=l51_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 1230 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1920 0 0 {name=MSNL3 W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1950 0 0 {name=l52_D sig_type=std_logic lab=sn_shift_off}
C {lab_pin.sym} 1580 1920 0 1 {name=l52_G sig_type=std_logic lab=sn_shift_on}
C {lab_pin.sym} 1620 1890 0 0 {name=l52_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1620 1920 0 0 {name=l52_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 1630 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1920 0 0 {name=MSNL4 W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1950 0 0 {name=l53_D sig_type=std_logic lab=sn_shift_on}
C {lab_pin.sym} 1980 1920 0 1 {name=l53_G sig_type=std_logic lab=sn_shift_off}
C {lab_pin.sym} 2020 1890 0 0 {name=l53_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 1920 0 0 {name=l53_B sig_type=std_logic lab=VOUT}
T {weak cross-coupled load} 2030 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2160 0 0 {name=CSNL1 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 0 2130 0 0 {name=l54_c0 sig_type=std_logic lab=sn_shift_off}
C {lab_pin.sym} 0 2190 0 0 {name=l54_c1 sig_type=std_logic lab=VOUT}
T {with CSNL2, the shifter powers up open while VDD is absent} 30 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2160 0 0 {name=CSNL2 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 400 2130 0 0 {name=l55_c0 sig_type=std_logic lab=sn_shift_on}
C {lab_pin.sym} 400 2190 0 0 {name=l55_c1 sig_type=std_logic lab=VSS}
T {35 fF, outweighs the shifter's own mismatch} 430 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2160 0 0 {name=MSND1N W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2130 0 0 {name=l56_D sig_type=std_logic lab=sn_ndrive1}
C {lab_pin.sym} 780 2160 0 1 {name=l56_G sig_type=std_logic lab=sn_shift_off}
C {lab_pin.sym} 820 2190 0 0 {name=l56_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2160 0 0 {name=l56_B sig_type=std_logic lab=VSS}
T {light load on the shifter} 830 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2160 0 0 {name=MSND1P W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2190 0 0 {name=l57_D sig_type=std_logic lab=sn_ndrive1}
C {lab_pin.sym} 1180 2160 0 1 {name=l57_G sig_type=std_logic lab=sn_shift_off}
C {lab_pin.sym} 1220 2130 0 0 {name=l57_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1220 2160 0 0 {name=l57_B sig_type=std_logic lab=VOUT}
T {light load on the shifter} 1230 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2160 0 0 {name=MSND2N W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2130 0 0 {name=l58_D sig_type=std_logic lab=sn_ndrive2}
C {lab_pin.sym} 1580 2160 0 1 {name=l58_G sig_type=std_logic lab=sn_ndrive1}
C {lab_pin.sym} 1620 2190 0 0 {name=l58_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2160 0 0 {name=l58_B sig_type=std_logic lab=VSS}
T {drives only the weak output stage} 1630 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2160 0 0 {name=MSND2P W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2190 0 0 {name=l59_D sig_type=std_logic lab=sn_ndrive2}
C {lab_pin.sym} 1980 2160 0 1 {name=l59_G sig_type=std_logic lab=sn_ndrive1}
C {lab_pin.sym} 2020 2130 0 0 {name=l59_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 2160 0 0 {name=l59_B sig_type=std_logic lab=VOUT}
T {drives only the weak output stage} 2030 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=MSND3N W=2 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2370 0 0 {name=l60_D sig_type=std_logic lab=sn_ngate}
C {lab_pin.sym} -20 2400 0 1 {name=l60_G sig_type=std_logic lab=sn_ndrive2}
C {lab_pin.sym} 20 2430 0 0 {name=l60_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l60_B sig_type=std_logic lab=VSS}
T {weak on purpose, a slow turn-off returns the channel charge to the piezo} 30 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2400 0 0 {name=MSND3P W=4 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2430 0 0 {name=l61_D sig_type=std_logic lab=sn_ngate}
C {lab_pin.sym} 380 2400 0 1 {name=l61_G sig_type=std_logic lab=sn_ndrive2}
C {lab_pin.sym} 420 2370 0 0 {name=l61_S sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 2400 0 0 {name=l61_B sig_type=std_logic lab=VOUT}
T {weak on purpose, 20 ns edges keep injected charge off the pins} 430 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2400 0 0 {name=MSNK1 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2370 0 0 {name=l62_D sig_type=std_logic lab=sn_wshift_off}
C {lab_pin.sym} 780 2400 0 1 {name=l62_G sig_type=std_logic lab=on_n_buf}
C {lab_pin.sym} 820 2430 0 0 {name=l62_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2400 0 0 {name=l62_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 830 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MSNK2 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2370 0 0 {name=l63_D sig_type=std_logic lab=sn_wshift_on}
C {lab_pin.sym} 1180 2400 0 1 {name=l63_G sig_type=std_logic lab=on_n_inv}
C {lab_pin.sym} 1220 2430 0 0 {name=l63_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2400 0 0 {name=l63_B sig_type=std_logic lab=VSS}
T {overrides the load with 1.62 V on its gate} 1230 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2400 0 0 {name=MSNK3 W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2430 0 0 {name=l64_D sig_type=std_logic lab=sn_wshift_off}
C {lab_pin.sym} 1580 2400 0 1 {name=l64_G sig_type=std_logic lab=sn_wshift_on}
C {lab_pin.sym} 1620 2370 0 0 {name=l64_S sig_type=std_logic lab=sn_well}
C {lab_pin.sym} 1620 2400 0 0 {name=l64_B sig_type=std_logic lab=sn_well}
T {weak cross-coupled load on the well} 1630 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2400 0 0 {name=MSNK4 W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2430 0 0 {name=l65_D sig_type=std_logic lab=sn_wshift_on}
C {lab_pin.sym} 1980 2400 0 1 {name=l65_G sig_type=std_logic lab=sn_wshift_off}
C {lab_pin.sym} 2020 2370 0 0 {name=l65_S sig_type=std_logic lab=sn_well}
C {lab_pin.sym} 2020 2400 0 0 {name=l65_B sig_type=std_logic lab=sn_well}
T {weak cross-coupled load on the well} 2030 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2640 0 0 {name=CSNK1 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 0 2610 0 0 {name=l66_c0 sig_type=std_logic lab=sn_wshift_off}
C {lab_pin.sym} 0 2670 0 0 {name=l66_c1 sig_type=std_logic lab=sn_well}
T {with CSNK2, the shifter powers up open while VDD is absent} 30 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2640 0 0 {name=CSNK2 W=4 L=4 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 400 2610 0 0 {name=l67_c0 sig_type=std_logic lab=sn_wshift_on}
C {lab_pin.sym} 400 2670 0 0 {name=l67_c1 sig_type=std_logic lab=VSS}
T {35 fF, outweighs the shifter's own mismatch} 430 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2640 0 0 {name=MSNE1N W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2610 0 0 {name=l68_D sig_type=std_logic lab=sn_pdrive1}
C {lab_pin.sym} 780 2640 0 1 {name=l68_G sig_type=std_logic lab=sn_wshift_on}
C {lab_pin.sym} 820 2670 0 0 {name=l68_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2640 0 0 {name=l68_B sig_type=std_logic lab=VSS}
T {light load on the shifter} 830 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2640 0 0 {name=MSNE1P W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2670 0 0 {name=l69_D sig_type=std_logic lab=sn_pdrive1}
C {lab_pin.sym} 1180 2640 0 1 {name=l69_G sig_type=std_logic lab=sn_wshift_on}
C {lab_pin.sym} 1220 2610 0 0 {name=l69_S sig_type=std_logic lab=sn_well}
C {lab_pin.sym} 1220 2640 0 0 {name=l69_B sig_type=std_logic lab=sn_well}
T {light load on the shifter} 1230 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2640 0 0 {name=MSNE2N W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 2610 0 0 {name=l70_D sig_type=std_logic lab=sn_pdrive2}
C {lab_pin.sym} 1580 2640 0 1 {name=l70_G sig_type=std_logic lab=sn_pdrive1}
C {lab_pin.sym} 1620 2670 0 0 {name=l70_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2640 0 0 {name=l70_B sig_type=std_logic lab=VSS}
T {drives only the weak output stage} 1630 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2640 0 0 {name=MSNE2P W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2670 0 0 {name=l71_D sig_type=std_logic lab=sn_pdrive2}
C {lab_pin.sym} 1980 2640 0 1 {name=l71_G sig_type=std_logic lab=sn_pdrive1}
C {lab_pin.sym} 2020 2610 0 0 {name=l71_S sig_type=std_logic lab=sn_well}
C {lab_pin.sym} 2020 2640 0 0 {name=l71_B sig_type=std_logic lab=sn_well}
T {drives only the weak output stage} 2030 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2880 0 0 {name=MSNE3N W=2 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2850 0 0 {name=l72_D sig_type=std_logic lab=sn_pgate}
C {lab_pin.sym} -20 2880 0 1 {name=l72_G sig_type=std_logic lab=sn_pdrive2}
C {lab_pin.sym} 20 2910 0 0 {name=l72_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2880 0 0 {name=l72_B sig_type=std_logic lab=VSS}
T {weak on purpose, 20 ns edges keep injected charge off the pins} 30 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2880 0 0 {name=MSNE3P W=4 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2910 0 0 {name=l73_D sig_type=std_logic lab=sn_pgate}
C {lab_pin.sym} 380 2880 0 1 {name=l73_G sig_type=std_logic lab=sn_pdrive2}
C {lab_pin.sym} 420 2850 0 0 {name=l73_S sig_type=std_logic lab=sn_well}
C {lab_pin.sym} 420 2880 0 0 {name=l73_B sig_type=std_logic lab=sn_well}
T {weak on purpose, slow turn-off to the well level} 430 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2400 0 0 0 {name=QSPC model=pnp_05v5_W3p40L3p40 m=64 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l90_E sig_type=std_logic lab=LA}
C {lab_pin.sym} 2380 0 0 1 {name=l90_B sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2420 30 0 0 {name=l90_C sig_type=std_logic lab=VSS}
T {clamp on LA, 5.4 mA at VOUT + 0.9 V at ss and -40 C, mostly into the substrate} 2430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2400 1680 0 0 {name=QSNC model=pnp_05v5_W3p40L3p40 m=64 spiceprefix=X}
C {lab_pin.sym} 2420 1650 0 0 {name=l91_E sig_type=std_logic lab=LB}
C {lab_pin.sym} 2380 1680 0 1 {name=l91_B sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2420 1710 0 0 {name=l91_C sig_type=std_logic lab=VSS}
T {clamp on LB, as QSPC} 2430 1610 0 0 0.2 0.2 {}
