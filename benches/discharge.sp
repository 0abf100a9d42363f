* discharge of a piezo charged to the cell voltage, at rest and during conduction
.include $ROOT/spice/haivolt.spice

* Two copies of the analog core run side by side on separate cells. In the first the piezo is
* still, in the second it vibrates at 1 V and the active diode on VP conducts into the cell when
* DISCHARGE rises. DISCHARGE is high and RECT_EN low for eight clocks from the fourth rising edge,
* as the sequencer drives them, each from the bench through a kit buffer.
.param clock=30.5176u
.param discharge_at={4 * clock} discharge_clocks=8

* piezos, pads and inductors
cpiezo_rest VP_rest VN_rest 23n
ipiezo_conduct VN_conduct VP_conduct sin(0 19.2209u 133 0 0 90)
cpiezo_conduct VP_conduct VN_conduct 23n
cpad_vp_rest VP_rest 0 2p
cpad_vn_rest VN_rest 0 2p
cpad_la_rest LA_rest 0 2p
cpad_lb_rest LB_rest 0 2p
cpad_vp_conduct VP_conduct 0 2p
cpad_vn_conduct VN_conduct 0 2p
cpad_la_conduct LA_conduct 0 2p
cpad_lb_conduct LB_conduct 0 2p
linductor_rest LA_rest lmid_rest 220u
rinductor_rest lmid_rest LB_rest 4.89
linductor_conduct LA_conduct lmid_conduct 220u
rinductor_conduct lmid_conduct LB_conduct 4.89
* damped self-resonance of the inductor, as in every bench
rsnubber_rest LA_rest snubber_rest 15k
csnubber_rest snubber_rest LB_rest 5p
rsnubber_conduct LA_conduct snubber_conduct 15k
csnubber_conduct snubber_conduct LB_conduct 5p
.ic v(VP_rest)={vcell} v(VN_rest)=0 v(VP_conduct)={vcell} v(VN_conduct)=0
* flip_end's one-shot and done latch start cleared, as the sequencer's reset leaves them
.ic v(xrest.xend.flip)=0 v(xrest.xend.done)=0 v(xconduct.xend.flip)=0 v(xconduct.xend.done)=0

* cells, supplies and reference
vout_rest VOUT_rest 0 {vcell}
vout_conduct VOUT_conduct 0 {vcell}
vdd VDD 0 {vdd}
vbench bench_vdd 0 {vdd}
vref_source vref_ideal 0 1.2
rref vref_ideal VREF 10k

* sequencer outputs through kit buffers
vdischarge discharge_source 0 pwl(0 0 {discharge_at} 0 {discharge_at + 10n} {vdd}
+ {discharge_at + discharge_clocks * clock} {vdd} {discharge_at + discharge_clocks * clock + 10n} 0)
vrect rect_source 0 pwl(0 {vdd} {discharge_at} {vdd} {discharge_at + 10n} 0
+ {discharge_at + discharge_clocks * clock} 0 {discharge_at + discharge_clocks * clock + 10n} {vdd})
xdischarge_rest discharge_source 0 0 bench_vdd bench_vdd discharge_rest sky130_fd_sc_hd__buf_2
xrect_rest rect_source 0 0 bench_vdd bench_vdd rect_en_rest sky130_fd_sc_hd__buf_2
xflip_rest 0 0 0 bench_vdd bench_vdd flip_req_rest sky130_fd_sc_hd__buf_2
xsample_rest 0 0 0 bench_vdd bench_vdd sample_rest sky130_fd_sc_hd__buf_2
xdischarge_conduct discharge_source 0 0 bench_vdd bench_vdd discharge_conduct sky130_fd_sc_hd__buf_2
xrect_conduct rect_source 0 0 bench_vdd bench_vdd rect_en_conduct sky130_fd_sc_hd__buf_2
xflip_conduct 0 0 0 bench_vdd bench_vdd flip_req_conduct sky130_fd_sc_hd__buf_2
xsample_conduct 0 0 0 bench_vdd bench_vdd sample_conduct sky130_fd_sc_hd__buf_2

xrest VP_rest VN_rest LA_rest LB_rest VOUT_rest VDD 0 VREF flip_req_rest discharge_rest rect_en_rest
+ sample_rest pol_rest cond_rest full_rest haivolt_analog
xconduct VP_conduct VN_conduct LA_conduct LB_conduct VOUT_conduct VDD 0 VREF flip_req_conduct
+ discharge_conduct rect_en_conduct sample_conduct pol_conduct cond_conduct full_conduct haivolt_analog

.options klu chgtol=1e-16
.csparam half_vdd={vdd/2}
.csparam cell={vcell}
.csparam discharge_start={discharge_at}
.csparam discharge_stop={discharge_at + discharge_clocks * clock}
.csparam reverse_stop={discharge_at + 20u}

.control
save time v(VP_rest) v(VN_rest) v(LA_rest) v(LB_rest) v(VP_conduct) v(VN_conduct) v(LA_conduct)
+ v(LB_conduct) v(cond_conduct) i(vout_rest) i(vout_conduct) i(linductor_rest) i(linductor_conduct)
tran 0.5u 420u

* CONDUCTION WHEN DISCHARGE RISES
* The second copy must be conducting, or it shows nothing of a discharge during conduction.
let before = discharge_start - 1u
meas tran cond_before find v(cond_conduct) at=$&before
let conducting = cond_before gt half_vdd

* PINS
meas tran vp_rest_min min v(VP_rest)
meas tran vn_rest_min min v(VN_rest)
meas tran la_rest_min min v(LA_rest)
meas tran lb_rest_min min v(LB_rest)
meas tran vp_rest_max max v(VP_rest)
meas tran vn_rest_max max v(VN_rest)
meas tran la_rest_max max v(LA_rest)
meas tran lb_rest_max max v(LB_rest)
meas tran vp_conduct_min min v(VP_conduct)
meas tran vn_conduct_min min v(VN_conduct)
meas tran la_conduct_min min v(LA_conduct)
meas tran lb_conduct_min min v(LB_conduct)
meas tran vp_conduct_max max v(VP_conduct)
meas tran vn_conduct_max max v(VN_conduct)
meas tran la_conduct_max max v(LA_conduct)
meas tran lb_conduct_max max v(LB_conduct)
compose rest_lows values vp_rest_min vn_rest_min la_rest_min lb_rest_min
compose rest_highs values vp_rest_max vn_rest_max la_rest_max lb_rest_max
compose conduct_lows values vp_conduct_min vn_conduct_min la_conduct_min lb_conduct_min
compose conduct_highs values vp_conduct_max vn_conduct_max la_conduct_max lb_conduct_max
let rest_min_v = vecmin(rest_lows)
let rest_max_v = vecmax(rest_highs)
let conduct_min_v = vecmin(conduct_lows)
let conduct_max_v = vecmax(conduct_highs)
compose lows values rest_min_v conduct_min_v
compose highs values rest_max_v conduct_max_v
let pin_min_v = vecmin(lows)
let pin_max_v = vecmax(highs)
let pin_over_vout_v = pin_max_v - cell

* RING LEFT WHEN THE SWITCHES OPEN
meas tran ring_rest find i(linductor_rest) at=$&discharge_stop
meas tran ring_conduct find i(linductor_conduct) at=$&discharge_stop
let ring_rest_ma = abs(ring_rest) * 1e3
let ring_conduct_ma = abs(ring_conduct) * 1e3

* CHARGE FROM THE CELL
* The copy at rest draws the same supply current from its cell, so the difference between the two
* cells is the current through the active diode, positive out of the cell. The drivers' spikes do
* not line up exactly between the copies, so the charge over the first 20 us, while VP falls
* through VOUT, is the figure and the peak is printed beside it.
let reverse = i(vout_rest) - i(vout_conduct)
meas tran reverse_peak max reverse from=$&discharge_start to=$&reverse_stop
meas tran reverse_charge integ reverse from=$&discharge_start to=$&reverse_stop
let reverse_current_ua = reverse_peak * 1e6
let reverse_charge_nc = reverse_charge * 1e9

print conducting pin_min_v pin_max_v pin_over_vout_v ring_rest_ma ring_conduct_ma
print rest_min_v rest_max_v conduct_min_v conduct_max_v reverse_current_ua reverse_charge_nc
shell bash $ROOT/scripts/deck_cpu_time.sh
.endc
.end
