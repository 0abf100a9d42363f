* discharge of a piezo charged to the cell voltage: at rest, in conduction, in a build-up and in mid-flip
.include $ROOT/spice/haivolt.spice

* Four copies of the analog core run side by side on separate cells, each driven by the bench
* through kit buffers as the sequencer drives it. DISCHARGE lasts eight clocks, with RECT_EN low.
* - rest: the piezo is still, DISCHARGE rises at the fourth clock.
* - conduct: the piezo vibrates at 1 V and the active diode on VP conducts into the cell when
*   DISCHARGE rises at the fourth clock.
* - buildup: the piezo vibrates at 1 V and is flipped from the cell voltage at its current zero
*   (FLIP_REQ one clock from the request), and DISCHARGE rises eight clocks later, while the
*   voltage builds towards VOUT with RECT_EN low from the request.
* - midflip: the piezo is still and flipped from the cell voltage, and 3 us into the flip FLIP_REQ
*   falls and DISCHARGE rises at once, as a reset does. The discharge must wait for the flip.
.param clock=30.5176u discharge_clocks=8
.param discharge_at={4 * clock} request=0.5u
.param buildup_discharge_at={request + 8 * clock} midflip_discharge_at={request + 3u}
.param length={discharge_clocks * clock}

* piezos, pads and inductors
cpiezo_rest VP_rest VN_rest 23n
ipiezo_conduct VN_conduct VP_conduct sin(0 19.2209u 133 0 0 90)
cpiezo_conduct VP_conduct VN_conduct 23n
* current zero at the start, then out of VP, so the flipped piezo builds up
ipiezo_buildup VN_buildup VP_buildup sin(0 19.2209u 133 0 0 180)
cpiezo_buildup VP_buildup VN_buildup 23n
cpiezo_midflip VP_midflip VN_midflip 23n
cpad_vp_rest VP_rest 0 2p
cpad_vn_rest VN_rest 0 2p
cpad_la_rest LA_rest 0 2p
cpad_lb_rest LB_rest 0 2p
cpad_vp_conduct VP_conduct 0 2p
cpad_vn_conduct VN_conduct 0 2p
cpad_la_conduct LA_conduct 0 2p
cpad_lb_conduct LB_conduct 0 2p
cpad_vp_buildup VP_buildup 0 2p
cpad_vn_buildup VN_buildup 0 2p
cpad_la_buildup LA_buildup 0 2p
cpad_lb_buildup LB_buildup 0 2p
cpad_vp_midflip VP_midflip 0 2p
cpad_vn_midflip VN_midflip 0 2p
cpad_la_midflip LA_midflip 0 2p
cpad_lb_midflip LB_midflip 0 2p
linductor_rest LA_rest lmid_rest 220u
rinductor_rest lmid_rest LB_rest 4.89
linductor_conduct LA_conduct lmid_conduct 220u
rinductor_conduct lmid_conduct LB_conduct 4.89
linductor_buildup LA_buildup lmid_buildup 220u
rinductor_buildup lmid_buildup LB_buildup 4.89
linductor_midflip LA_midflip lmid_midflip 220u
rinductor_midflip lmid_midflip LB_midflip 4.89
* damped self-resonance of the inductor, as in every bench
rsnubber_rest LA_rest snubber_rest 15k
csnubber_rest snubber_rest LB_rest 5p
rsnubber_conduct LA_conduct snubber_conduct 15k
csnubber_conduct snubber_conduct LB_conduct 5p
rsnubber_buildup LA_buildup snubber_buildup 15k
csnubber_buildup snubber_buildup LB_buildup 5p
rsnubber_midflip LA_midflip snubber_midflip 15k
csnubber_midflip snubber_midflip LB_midflip 5p
.ic v(VP_rest)={vcell} v(VN_rest)=0 v(VP_conduct)={vcell} v(VN_conduct)=0
.ic v(VP_buildup)={vcell} v(VN_buildup)=0 v(VP_midflip)={vcell} v(VN_midflip)=0
* LA and LB of the flipped copies start where the freewheel switch leaves them after a flip,
* together near half of the flipped piezo voltage, as in the flip bench.
.ic v(LA_buildup)={0.4 * vcell} v(LB_buildup)={0.4 * vcell}
.ic v(LA_midflip)={0.4 * vcell} v(LB_midflip)={0.4 * vcell}
* flip_end's one-shot and done latch start cleared, as the sequencer's reset leaves them
.ic v(xrest.xend.flip)=0 v(xrest.xend.done)=0 v(xconduct.xend.flip)=0 v(xconduct.xend.done)=0
.ic v(xbuildup.xend.flip)=0 v(xbuildup.xend.done)=0 v(xmidflip.xend.flip)=0 v(xmidflip.xend.done)=0

* cells, supplies and reference
vout_rest VOUT_rest 0 {vcell}
vout_conduct VOUT_conduct 0 {vcell}
vout_buildup VOUT_buildup 0 {vcell}
vout_midflip VOUT_midflip 0 {vcell}
vdd VDD 0 {vdd}
vbench bench_vdd 0 {vdd}
vref_source vref_ideal 0 1.2
rref vref_ideal VREF 10k

* SEQUENCER OUTPUTS THROUGH KIT BUFFERS
* Each FLIP_REQ edge has corners every nanosecond, so that the steps resolve the order in which
* the kit buffers and flip_end's latches switch, as in the flip bench.
vdischarge discharge_source 0 pwl(0 0 {discharge_at} 0 {discharge_at + 10n} {vdd}
+ {discharge_at + length} {vdd} {discharge_at + length + 10n} 0)
vrect rect_source 0 pwl(0 {vdd} {discharge_at} {vdd} {discharge_at + 10n} 0
+ {discharge_at + length} 0 {discharge_at + length + 10n} {vdd})
vrequest_buildup request_buildup_source 0 pwl(0 0 {request} 0
+ {request + 1n} {0.1 * vdd} {request + 2n} {0.2 * vdd} {request + 3n} {0.3 * vdd}
+ {request + 4n} {0.4 * vdd} {request + 5n} {0.5 * vdd} {request + 6n} {0.6 * vdd}
+ {request + 7n} {0.7 * vdd} {request + 8n} {0.8 * vdd} {request + 9n} {0.9 * vdd}
+ {request + 10n} {vdd} {request + clock} {vdd}
+ {request + clock + 1n} {0.9 * vdd} {request + clock + 2n} {0.8 * vdd}
+ {request + clock + 3n} {0.7 * vdd} {request + clock + 4n} {0.6 * vdd}
+ {request + clock + 5n} {0.5 * vdd} {request + clock + 6n} {0.4 * vdd}
+ {request + clock + 7n} {0.3 * vdd} {request + clock + 8n} {0.2 * vdd}
+ {request + clock + 9n} {0.1 * vdd} {request + clock + 10n} 0)
vdischarge_buildup discharge_buildup_source 0 pwl(0 0 {buildup_discharge_at} 0
+ {buildup_discharge_at + 10n} {vdd} {buildup_discharge_at + length} {vdd}
+ {buildup_discharge_at + length + 10n} 0)
vrect_buildup rect_buildup_source 0 pwl(0 {vdd} {request} {vdd} {request + 10n} 0
+ {buildup_discharge_at + length} 0 {buildup_discharge_at + length + 10n} {vdd})
vrequest_midflip request_midflip_source 0 pwl(0 0 {request} 0
+ {request + 1n} {0.1 * vdd} {request + 2n} {0.2 * vdd} {request + 3n} {0.3 * vdd}
+ {request + 4n} {0.4 * vdd} {request + 5n} {0.5 * vdd} {request + 6n} {0.6 * vdd}
+ {request + 7n} {0.7 * vdd} {request + 8n} {0.8 * vdd} {request + 9n} {0.9 * vdd}
+ {request + 10n} {vdd} {midflip_discharge_at} {vdd}
+ {midflip_discharge_at + 1n} {0.9 * vdd} {midflip_discharge_at + 2n} {0.8 * vdd}
+ {midflip_discharge_at + 3n} {0.7 * vdd} {midflip_discharge_at + 4n} {0.6 * vdd}
+ {midflip_discharge_at + 5n} {0.5 * vdd} {midflip_discharge_at + 6n} {0.4 * vdd}
+ {midflip_discharge_at + 7n} {0.3 * vdd} {midflip_discharge_at + 8n} {0.2 * vdd}
+ {midflip_discharge_at + 9n} {0.1 * vdd} {midflip_discharge_at + 10n} 0)
vdischarge_midflip discharge_midflip_source 0 pwl(0 0 {midflip_discharge_at} 0
+ {midflip_discharge_at + 10n} {vdd} {midflip_discharge_at + length} {vdd}
+ {midflip_discharge_at + length + 10n} 0)
vrect_midflip rect_midflip_source 0 pwl(0 {vdd} {request} {vdd} {request + 10n} 0
+ {midflip_discharge_at + length} 0 {midflip_discharge_at + length + 10n} {vdd})
xdischarge_rest discharge_source 0 0 bench_vdd bench_vdd discharge_rest sky130_fd_sc_hd__buf_2
xrect_rest rect_source 0 0 bench_vdd bench_vdd rect_en_rest sky130_fd_sc_hd__buf_2
xflip_rest 0 0 0 bench_vdd bench_vdd flip_req_rest sky130_fd_sc_hd__buf_2
xsample_rest 0 0 0 bench_vdd bench_vdd sample_rest sky130_fd_sc_hd__buf_2
xdischarge_conduct discharge_source 0 0 bench_vdd bench_vdd discharge_conduct sky130_fd_sc_hd__buf_2
xrect_conduct rect_source 0 0 bench_vdd bench_vdd rect_en_conduct sky130_fd_sc_hd__buf_2
xflip_conduct 0 0 0 bench_vdd bench_vdd flip_req_conduct sky130_fd_sc_hd__buf_2
xsample_conduct 0 0 0 bench_vdd bench_vdd sample_conduct sky130_fd_sc_hd__buf_2
xdischarge_buildup discharge_buildup_source 0 0 bench_vdd bench_vdd discharge_buildup sky130_fd_sc_hd__buf_2
xrect_buildup rect_buildup_source 0 0 bench_vdd bench_vdd rect_en_buildup sky130_fd_sc_hd__buf_2
xflip_buildup request_buildup_source 0 0 bench_vdd bench_vdd flip_req_buildup sky130_fd_sc_hd__buf_2
xsample_buildup 0 0 0 bench_vdd bench_vdd sample_buildup sky130_fd_sc_hd__buf_2
xdischarge_midflip discharge_midflip_source 0 0 bench_vdd bench_vdd discharge_midflip sky130_fd_sc_hd__buf_2
xrect_midflip rect_midflip_source 0 0 bench_vdd bench_vdd rect_en_midflip sky130_fd_sc_hd__buf_2
xflip_midflip request_midflip_source 0 0 bench_vdd bench_vdd flip_req_midflip sky130_fd_sc_hd__buf_2
xsample_midflip 0 0 0 bench_vdd bench_vdd sample_midflip sky130_fd_sc_hd__buf_2

xrest VP_rest VN_rest LA_rest LB_rest VOUT_rest VDD 0 VREF flip_req_rest discharge_rest rect_en_rest
+ sample_rest pol_rest cond_rest full_rest haivolt_analog
xconduct VP_conduct VN_conduct LA_conduct LB_conduct VOUT_conduct VDD 0 VREF flip_req_conduct
+ discharge_conduct rect_en_conduct sample_conduct pol_conduct cond_conduct full_conduct haivolt_analog
xbuildup VP_buildup VN_buildup LA_buildup LB_buildup VOUT_buildup VDD 0 VREF flip_req_buildup
+ discharge_buildup rect_en_buildup sample_buildup pol_buildup cond_buildup full_buildup haivolt_analog
xmidflip VP_midflip VN_midflip LA_midflip LB_midflip VOUT_midflip VDD 0 VREF flip_req_midflip
+ discharge_midflip rect_en_midflip sample_midflip pol_midflip cond_midflip full_midflip haivolt_analog

* TIME STEP
* 5 ns steps through both flips (the second switch opens by about 9 us) and again through the fall
* of the build-up copy's FLIP_REQ, where the latch and the detector act; elsewhere the deck's own
* 0.5 us limit applies (benches/step_bound.va).
nstep VDD step_window
.model step_window step_bound fine_step=5n coarse_from=10u coarse_to={request + clock - 0.5u}
+ fine_to={request + clock + 0.5u}

.options klu chgtol=1e-16
.csparam half_vdd={vdd/2}
.csparam near_vdd={0.9*vdd}
.csparam cell={vcell}
.csparam half_cell={vcell/2}
.csparam request={request}
.csparam discharge_start={discharge_at}
.csparam discharge_stop={discharge_at + length}
.csparam buildup_start={buildup_discharge_at}
.csparam buildup_stop={buildup_discharge_at + length}
.csparam midflip_start={midflip_discharge_at}
.csparam midflip_stop={midflip_discharge_at + length}
.csparam reverse_stop={discharge_at + 20u}

.control
save time v(VP_rest) v(VN_rest) v(LA_rest) v(LB_rest) v(VP_conduct) v(VN_conduct) v(LA_conduct)
+ v(LB_conduct) v(VP_buildup) v(VN_buildup) v(LA_buildup) v(LB_buildup) v(VP_midflip)
+ v(VN_midflip) v(LA_midflip) v(LB_midflip) v(cond_conduct) v(xmidflip.on_p) v(xmidflip.xrect.dsg)
+ i(vout_rest) i(vout_conduct) i(linductor_rest) i(linductor_conduct) i(linductor_buildup)
+ i(linductor_midflip)
let stop = buildup_stop + 50u
tran 0.5u $&stop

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
meas tran vp_buildup_min min v(VP_buildup)
meas tran vn_buildup_min min v(VN_buildup)
meas tran la_buildup_min min v(LA_buildup)
meas tran lb_buildup_min min v(LB_buildup)
meas tran vp_buildup_max max v(VP_buildup)
meas tran vn_buildup_max max v(VN_buildup)
meas tran la_buildup_max max v(LA_buildup)
meas tran lb_buildup_max max v(LB_buildup)
meas tran vp_midflip_min min v(VP_midflip)
meas tran vn_midflip_min min v(VN_midflip)
meas tran la_midflip_min min v(LA_midflip)
meas tran lb_midflip_min min v(LB_midflip)
meas tran vp_midflip_max max v(VP_midflip)
meas tran vn_midflip_max max v(VN_midflip)
meas tran la_midflip_max max v(LA_midflip)
meas tran lb_midflip_max max v(LB_midflip)
compose rest_lows values vp_rest_min vn_rest_min la_rest_min lb_rest_min
compose rest_highs values vp_rest_max vn_rest_max la_rest_max lb_rest_max
compose conduct_lows values vp_conduct_min vn_conduct_min la_conduct_min lb_conduct_min
compose conduct_highs values vp_conduct_max vn_conduct_max la_conduct_max lb_conduct_max
compose buildup_lows values vp_buildup_min vn_buildup_min la_buildup_min lb_buildup_min
compose buildup_highs values vp_buildup_max vn_buildup_max la_buildup_max lb_buildup_max
compose midflip_lows values vp_midflip_min vn_midflip_min la_midflip_min lb_midflip_min
compose midflip_highs values vp_midflip_max vn_midflip_max la_midflip_max lb_midflip_max
let rest_min_v = vecmin(rest_lows)
let rest_max_v = vecmax(rest_highs)
let conduct_min_v = vecmin(conduct_lows)
let conduct_max_v = vecmax(conduct_highs)
let buildup_min_v = vecmin(buildup_lows)
let buildup_max_v = vecmax(buildup_highs)
let midflip_min_v = vecmin(midflip_lows)
let midflip_max_v = vecmax(midflip_highs)
compose lows values rest_min_v conduct_min_v buildup_min_v midflip_min_v
compose highs values rest_max_v conduct_max_v buildup_max_v midflip_max_v
let pin_min_v = vecmin(lows)
let pin_max_v = vecmax(highs)
let pin_over_vout_v = pin_max_v - cell

* CURRENT LEFT IN THE INDUCTORS
* SP and SN stay open through a discharge, so none should be left.
meas tran ring_rest find i(linductor_rest) at=$&discharge_stop
meas tran ring_conduct find i(linductor_conduct) at=$&discharge_stop
meas tran ring_buildup find i(linductor_buildup) at=$&buildup_stop
meas tran ring_midflip find i(linductor_midflip) at=$&midflip_stop
let ring_rest_ma = abs(ring_rest) * 1e3
let ring_conduct_ma = abs(ring_conduct) * 1e3
let ring_buildup_ma = abs(ring_buildup) * 1e3
let ring_midflip_ma = abs(ring_midflip) * 1e3

* PIEZO LEFT AT THE END OF EACH DISCHARGE
* The vibrating copies keep their piezo current through the discharge resistance, about 40 mV at 1 V.
let piezo_rest = v(VP_rest) - v(VN_rest)
let piezo_conduct = v(VP_conduct) - v(VN_conduct)
let piezo_buildup = v(VP_buildup) - v(VN_buildup)
let piezo_midflip = v(VP_midflip) - v(VN_midflip)
meas tran left_rest find piezo_rest at=$&discharge_stop
meas tran left_conduct find piezo_conduct at=$&discharge_stop
meas tran left_buildup find piezo_buildup at=$&buildup_stop
meas tran left_midflip find piezo_midflip at=$&midflip_stop
let residue_v = max(max(abs(left_rest), abs(left_conduct)), max(abs(left_buildup), abs(left_midflip)))

* BUILD-UP WHEN DISCHARGE RISES
* The flip must have inverted the piezo, its voltage must be growing since the flip ended, and the
* high pin must still be below VOUT, so that the copy is in a build-up, not in conduction.
let flip_settled = request + 20u
let rise_before = buildup_start - 1u
meas tran buildup_after_flip find piezo_buildup at=$&flip_settled
meas tran buildup_at_rise find piezo_buildup at=$&rise_before
meas tran buildup_vn_at_rise find v(VN_buildup) at=$&rise_before
let buildup_growth_mv = (abs(buildup_at_rise) - abs(buildup_after_flip)) * 1e3
let building = (buildup_after_flip lt -half_cell) and (buildup_growth_mv gt 1) and (buildup_vn_at_rise lt cell)

* DISCHARGE REQUESTED IN MID-FLIP
* The discharge switch may close only once the flip has ended at its current zero, that is once
* ON_P starts to fall, and the flip must have inverted the piezo as a whole flip does.
meas tran midflip_open when v(xmidflip.on_p)=near_vdd fall=1
meas tran midflip_closing when v(xmidflip.xrect.dsg)=half_cell rise=1
meas tran midflip_before find piezo_midflip at=$&request
meas tran midflip_after find piezo_midflip at=$&midflip_closing
let midflip_wait_us = (midflip_closing - midflip_open) * 1e6
let midflip_flip_pct = -100 * midflip_after / midflip_before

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

print conducting pin_min_v pin_max_v pin_over_vout_v residue_v
print ring_rest_ma ring_conduct_ma ring_buildup_ma ring_midflip_ma
print rest_min_v rest_max_v conduct_min_v conduct_max_v buildup_min_v buildup_max_v
print midflip_min_v midflip_max_v
print left_rest left_conduct left_buildup left_midflip
print building buildup_after_flip buildup_at_rise buildup_growth_mv buildup_vn_at_rise
print midflip_wait_us midflip_flip_pct midflip_open midflip_closing
print reverse_current_ua reverse_charge_nc
shell bash $ROOT/scripts/deck_cpu_time.sh
.endc
.end
