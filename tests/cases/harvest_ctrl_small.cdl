* hand-made CDL in the form that OpenROAD writes

*.BUSDELIMITER [

.SUBCKT harvest_ctrl clk cond discharge flip_req full pol
+ quarter[0] quarter[1] quarter[2] quarter[3] quarter[4] quarter[5]
+ quarter[6] rect_en rst_n sample test_mode test_period[0] test_period[1]
+ test_period[2] test_period[3] test_period[4] test_period[5]
+ test_period[6] test_period[7] test_period[8]
Xcell1 test_period[3] VGND VGND VPWR VPWR quarter[0]
+ sky130_fd_sc_hd__inv_1
.ENDS harvest_ctrl
