* Haivolt macro top

.include ../build/logic/harvest_ctrl.spice
.include flip_wiring.spice

* ANALOG CORE WITH ITS LOGIC INTERFACE
* Every logic signal crosses between the sequencer and an analog block through a kit buffer
* on VDD, so both ends see real drive and real load.
.subckt haivolt_analog VP VN LA LB VOUT VDD VSS VREF flip_req discharge rect_en sample pol cond full
+ rst_n

* bias
xbias VOUT VSS ib_flip ib_rect ib_pol ib_mon bias

* power path
xswitch vp_switch vn_switch la_switch lb_switch VOUT VDD VSS on_p on_n flip_switch
xend VP VN LA LB VOUT VDD VSS ib_flip flip_req_buf discharge_buf pol on_p on_n discharge_go flip_end
xrect VP VN VOUT VDD VSS ib_rect rect_en_buf cond_cell discharge_go rectifier

* sensing
xpol VP VN VOUT VDD VSS ib_pol pol_cell polarity
xmon VOUT VDD VSS VREF ib_mon sample_buf full_cell rst_n_buf vout_monitor

* sequencer to analog
xbuf_flip flip_req VSS VSS VDD VDD flip_req_buf sky130_fd_sc_hd__buf_2
xbuf_discharge discharge VSS VSS VDD VDD discharge_buf sky130_fd_sc_hd__buf_2
xbuf_rect rect_en VSS VSS VDD VDD rect_en_buf sky130_fd_sc_hd__buf_2
xbuf_sample sample VSS VSS VDD VDD sample_buf sky130_fd_sc_hd__buf_2
xbuf_rst rst_n VSS VSS VDD VDD rst_n_buf sky130_fd_sc_hd__buf_2

* analog to sequencer
xbuf_pol pol_cell VSS VSS VDD VDD pol sky130_fd_sc_hd__buf_2
xbuf_cond cond_cell VSS VSS VDD VDD cond sky130_fd_sc_hd__buf_2
xbuf_full full_cell VSS VSS VDD VDD full sky130_fd_sc_hd__buf_2

* wire estimates
* pad routes to the switch matrix, outside its drawn cell, then its drawn wiring
rroute_vp VP vp_route 0.25
rroute_vn VN vn_route 0.25
rroute_la la_route LA 0.25
rroute_lb lb_route LB 0.25
rwire_vp vp_route vp_switch {wire_vp}
rwire_vn vn_route vn_switch {wire_vn}
rwire_la la_switch la_route {wire_la}
rwire_lb lb_switch lb_route {wire_lb}
croute_vp vp_switch VSS 150f
croute_vn vn_switch VSS 150f
croute_la la_switch VSS 150f
croute_lb lb_switch VSS 150f
cw_flip flip_req_buf VSS 30f
cw_discharge discharge_buf VSS 30f
cw_discharge_go discharge_go VSS 20f
cw_rect rect_en_buf VSS 30f
cw_sample sample_buf VSS 20f
cw_rst rst_n_buf VSS 30f
cw_pol pol VSS 40f
cw_cond cond VSS 20f
cw_full full VSS 20f
.ends

* MACRO
.subckt haivolt VP VN LA LB VOUT VDD VSS VREF CLK RST_N TEST_MODE
+ TEST_PERIOD8 TEST_PERIOD7 TEST_PERIOD6 TEST_PERIOD5 TEST_PERIOD4 TEST_PERIOD3 TEST_PERIOD2
+ TEST_PERIOD1 TEST_PERIOD0 QUARTER6 QUARTER5 QUARTER4 QUARTER3 QUARTER2 QUARTER1 QUARTER0

xanalog VP VN LA LB VOUT VDD VSS VREF flip_req discharge rect_en sample pol cond full RST_N
+ haivolt_analog

xlogic VDD VSS CLK RST_N pol cond full TEST_MODE
+ TEST_PERIOD8 TEST_PERIOD7 TEST_PERIOD6 TEST_PERIOD5 TEST_PERIOD4 TEST_PERIOD3 TEST_PERIOD2
+ TEST_PERIOD1 TEST_PERIOD0 flip_req discharge rect_en sample
+ QUARTER6 QUARTER5 QUARTER4 QUARTER3 QUARTER2 QUARTER1 QUARTER0 harvest_ctrl
.ends
