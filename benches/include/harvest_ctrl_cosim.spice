* Sequencer co-simulated from its RTL, with the ports of the synthesised harvest_ctrl
* clk is a digital node. The clock reaches no analog block here, so the bench makes it a digital
* event, and the analog solver takes no steps on its edges.

.subckt harvest_ctrl_cosim VPWR VGND clk rst_n pol cond full test_mode
+ test_period_8 test_period_7 test_period_6 test_period_5 test_period_4 test_period_3 test_period_2
+ test_period_1 test_period_0 flip_req discharge rect_en sample
+ quarter_6 quarter_5 quarter_4 quarter_3 quarter_2 quarter_1 quarter_0

aread [rst_n pol cond full test_mode test_period_8 test_period_7 test_period_6 test_period_5
+ test_period_4 test_period_3 test_period_2 test_period_1 test_period_0]
+ [d_rst_n d_pol d_cond d_full d_test_mode d_tp8 d_tp7 d_tp6 d_tp5 d_tp4 d_tp3 d_tp2 d_tp1 d_tp0]
+ logic_in

alogic [clk d_rst_n d_pol d_cond d_full d_test_mode d_tp8 d_tp7 d_tp6 d_tp5 d_tp4 d_tp3 d_tp2 d_tp1 d_tp0]
+ [d_flip_req d_discharge d_rect_en d_sample d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] sequencer

adrive [d_flip_req d_discharge d_rect_en d_sample d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [flip_req discharge rect_en sample quarter_6 quarter_5 quarter_4 quarter_3 quarter_2 quarter_1 quarter_0]
+ logic_out

* The bridges read the VDD-domain buffers at half supply and drive with 10 ns edges, as the
* cells of the gate netlist do; the bridge's own supply is the corner's vdd.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
.model sequencer d_cosim simulation="$ROOT/build/logic/$SEQUENCER.so"
.ends
