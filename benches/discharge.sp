* discharge of a piezo charged to the cell voltage: at rest, in conduction, in a build-up and in mid-flip
.include $ROOT/spice/haivolt.spice

* Two copies of the analog core run side by side on separate cells, each driven by the bench
* through kit buffers as the sequencer drives it, in two runs. DISCHARGE lasts eight clocks, with
* RECT_EN low.
* - Run 0, first copy at rest: the piezo is still, DISCHARGE rises at the fourth clock.
* - Run 0, second copy in conduction: the piezo vibrates at 1 V and the active diode on VP conducts
*   into the cell when DISCHARGE rises at the fourth clock.
* - Run 1, first copy in a build-up: the piezo vibrates at 1 V and is flipped from the cell voltage
*   at its current zero (FLIP_REQ one clock from the request), and DISCHARGE rises eight clocks
*   later, while the voltage builds towards VOUT with RECT_EN low from the request.
* - Run 1, second copy in mid-flip: the piezo is still and flipped from the cell voltage, and 3 us
*   into the flip FLIP_REQ falls and DISCHARGE rises at once, as a reset does. The discharge must
*   wait for the flip.
* Only run 1 holds flips, so only run 1 takes the fine steps that they need, on two copies.
.param run=0
.param clock=30.5176u discharge_clocks=8 discharge_length={discharge_clocks * clock} request=0.5u
.param first_discharge_at={run == 1 ? request + 8 * clock : 4 * clock}
.param second_discharge_at={run == 1 ? request + 3u : 4 * clock}
.param rect_off={run == 1 ? request : 4 * clock}
.param piezo_first={run == 1 ? 19.2209u : 0} piezo_second={run == 1 ? 0 : 19.2209u}

* piezos, pads and inductors
* The second copy's current is a cosine, so that it conducts from the start. The first copy's
* crosses zero at the start and then flows out of VP, so that the flipped piezo builds up.
ipiezo_first VN_first VP_first sin(0 {piezo_first} 133 0 0 180)
cpiezo_first VP_first VN_first 23n
ipiezo_second VN_second VP_second sin(0 {piezo_second} 133 0 0 90)
cpiezo_second VP_second VN_second 23n
cpad_vp_first VP_first 0 2p
cpad_vn_first VN_first 0 2p
cpad_la_first LA_first 0 2p
cpad_lb_first LB_first 0 2p
cpad_vp_second VP_second 0 2p
cpad_vn_second VN_second 0 2p
cpad_la_second LA_second 0 2p
cpad_lb_second LB_second 0 2p
linductor_first LA_first lmid_first 220u
rinductor_first lmid_first LB_first 4.89
linductor_second LA_second lmid_second 220u
rinductor_second lmid_second LB_second 4.89
* damped self-resonance of the inductor, as in every bench
rsnubber_first LA_first snubber_first 15k
csnubber_first snubber_first LB_first 5p
rsnubber_second LA_second snubber_second 15k
csnubber_second snubber_second LB_second 5p
.ic v(VP_first)={vcell} v(VN_first)=0 v(VP_second)={vcell} v(VN_second)=0
* LA and LB start where the freewheel switch leaves them after a flip, together near half of the
* flipped piezo voltage, as in the flip bench.
.ic v(LA_first)={0.4 * vcell} v(LB_first)={0.4 * vcell}
.ic v(LA_second)={0.4 * vcell} v(LB_second)={0.4 * vcell}
* flip_end's one-shot and done latch start cleared, as the sequencer's reset leaves them
.ic v(xfirst.xend.flip)=0 v(xfirst.xend.done)=0 v(xsecond.xend.flip)=0 v(xsecond.xend.done)=0

* cells, supplies and reference
vout_first VOUT_first 0 {vcell}
vout_second VOUT_second 0 {vcell}
vdd VDD 0 {vdd}
vbench bench_vdd 0 {vdd}
vref_source vref_ideal 0 1.2
rref vref_ideal VREF 10k

* SEQUENCER OUTPUTS THROUGH KIT BUFFERS
* Each FLIP_REQ edge has corners every nanosecond, so that the steps resolve the order in which
* the kit buffers and flip_end's latches switch, as in the flip bench. In run 0 FLIP_REQ stays low.
vrequest_first request_first_source 0 pwl(0 0 {request} 0
+ {request + 1n} {0.1 * run * vdd} {request + 2n} {0.2 * run * vdd} {request + 3n} {0.3 * run * vdd}
+ {request + 4n} {0.4 * run * vdd} {request + 5n} {0.5 * run * vdd} {request + 6n} {0.6 * run * vdd}
+ {request + 7n} {0.7 * run * vdd} {request + 8n} {0.8 * run * vdd} {request + 9n} {0.9 * run * vdd}
+ {request + 10n} {run * vdd} {request + clock} {run * vdd}
+ {request + clock + 1n} {0.9 * run * vdd} {request + clock + 2n} {0.8 * run * vdd}
+ {request + clock + 3n} {0.7 * run * vdd} {request + clock + 4n} {0.6 * run * vdd}
+ {request + clock + 5n} {0.5 * run * vdd} {request + clock + 6n} {0.4 * run * vdd}
+ {request + clock + 7n} {0.3 * run * vdd} {request + clock + 8n} {0.2 * run * vdd}
+ {request + clock + 9n} {0.1 * run * vdd} {request + clock + 10n} 0)
vrequest_second request_second_source 0 pwl(0 0 {request} 0
+ {request + 1n} {0.1 * run * vdd} {request + 2n} {0.2 * run * vdd} {request + 3n} {0.3 * run * vdd}
+ {request + 4n} {0.4 * run * vdd} {request + 5n} {0.5 * run * vdd} {request + 6n} {0.6 * run * vdd}
+ {request + 7n} {0.7 * run * vdd} {request + 8n} {0.8 * run * vdd} {request + 9n} {0.9 * run * vdd}
+ {request + 10n} {run * vdd} {request + 3u} {run * vdd}
+ {request + 3u + 1n} {0.9 * run * vdd} {request + 3u + 2n} {0.8 * run * vdd}
+ {request + 3u + 3n} {0.7 * run * vdd} {request + 3u + 4n} {0.6 * run * vdd}
+ {request + 3u + 5n} {0.5 * run * vdd} {request + 3u + 6n} {0.4 * run * vdd}
+ {request + 3u + 7n} {0.3 * run * vdd} {request + 3u + 8n} {0.2 * run * vdd}
+ {request + 3u + 9n} {0.1 * run * vdd} {request + 3u + 10n} 0)
vdischarge_first discharge_first_source 0 pwl(0 0 {first_discharge_at} 0
+ {first_discharge_at + 10n} {vdd} {first_discharge_at + discharge_length} {vdd}
+ {first_discharge_at + discharge_length + 10n} 0)
vdischarge_second discharge_second_source 0 pwl(0 0 {second_discharge_at} 0
+ {second_discharge_at + 10n} {vdd} {second_discharge_at + discharge_length} {vdd}
+ {second_discharge_at + discharge_length + 10n} 0)
vrect_first rect_first_source 0 pwl(0 {vdd} {rect_off} {vdd} {rect_off + 10n} 0
+ {first_discharge_at + discharge_length} 0 {first_discharge_at + discharge_length + 10n} {vdd})
vrect_second rect_second_source 0 pwl(0 {vdd} {rect_off} {vdd} {rect_off + 10n} 0
+ {second_discharge_at + discharge_length} 0 {second_discharge_at + discharge_length + 10n} {vdd})
xflip_first request_first_source 0 0 bench_vdd bench_vdd flip_req_first sky130_fd_sc_hd__buf_2
xdischarge_first discharge_first_source 0 0 bench_vdd bench_vdd discharge_first sky130_fd_sc_hd__buf_2
xrect_first rect_first_source 0 0 bench_vdd bench_vdd rect_en_first sky130_fd_sc_hd__buf_2
xsample_first 0 0 0 bench_vdd bench_vdd sample_first sky130_fd_sc_hd__buf_2
xflip_second request_second_source 0 0 bench_vdd bench_vdd flip_req_second sky130_fd_sc_hd__buf_2
xdischarge_second discharge_second_source 0 0 bench_vdd bench_vdd discharge_second sky130_fd_sc_hd__buf_2
xrect_second rect_second_source 0 0 bench_vdd bench_vdd rect_en_second sky130_fd_sc_hd__buf_2
xsample_second 0 0 0 bench_vdd bench_vdd sample_second sky130_fd_sc_hd__buf_2
* the monitor's reset, released after the first microsecond
vreset reset_source 0 pwl(0 0 1u 0 1.01u {vdd})
xreset_first reset_source 0 0 bench_vdd bench_vdd rst_n_first sky130_fd_sc_hd__buf_2
xreset_second reset_source 0 0 bench_vdd bench_vdd rst_n_second sky130_fd_sc_hd__buf_2

xfirst VP_first VN_first LA_first LB_first VOUT_first VDD 0 VREF flip_req_first discharge_first
+ rect_en_first sample_first pol_first cond_first full_first rst_n_first haivolt_analog
xsecond VP_second VN_second LA_second LB_second VOUT_second VDD 0 VREF flip_req_second
+ discharge_second rect_en_second sample_second pol_second cond_second full_second rst_n_second
+ haivolt_analog

* TIME STEP
* In run 1, 5 ns steps through both flips (the second switch opens by about 9 us) and again through
* the fall of the first copy's FLIP_REQ, where the latch and the detector act; elsewhere, and in
* run 0, the deck's own 0.5 us limit applies (benches/step_bound.va).
nstep VDD step_window
.model step_window step_bound fine_step=5n coarse_from={run == 1 ? 10u : 0}
+ coarse_to={run == 1 ? request + clock - 0.5u : 1} fine_to={run == 1 ? request + clock + 0.5u : 1}

.options klu chgtol=1e-16
.csparam half_vdd={vdd/2}
.csparam near_vdd={0.9*vdd}
.csparam cell={vcell}
.csparam half_cell={vcell/2}
.csparam clock={clock}
.csparam request={request}
.csparam discharge_length={discharge_length}

.control
save time v(VP_first) v(VN_first) v(LA_first) v(LB_first) v(VP_second) v(VN_second) v(LA_second)
+ v(LB_second) v(cond_second) v(xsecond.on_p) v(xsecond.xrect.dsg) i(vout_first) i(vout_second)
+ i(linductor_first) i(linductor_second)
* Every figure starts at a value that fails its row, so that a run or a measure that does not
* complete never reads as met.
let lows = vector(4) * 0 - 1e3
let highs = vector(4) * 0 + 1e3
let lefts = vector(4) * 0 + 1e3
let rings = vector(4) * 0 + 1e3
let complete = vector(2) * 0
let conducting = 0
let reverse_current_ua = 1e3
let reverse_charge_nc = 1e3
let run_index = 0
while run_index < 2
  if run_index = 1
    alterparam run = 1
    reset
  end
  if run_index = 0
    let first_stop = 4 * clock + discharge_length
    let second_stop = first_stop
    let stop = first_stop + 54u
  else
    let first_stop = request + 8 * clock + discharge_length
    let second_stop = request + 3u + discharge_length
    let stop = first_stop + 50u
  end
  tran 0.5u $&stop
  let complete[run_index] = time[length(time) - 1] ge (stop - 1n)

  * PINS
  meas tran vp_first_min min v(VP_first)
  meas tran vn_first_min min v(VN_first)
  meas tran la_first_min min v(LA_first)
  meas tran lb_first_min min v(LB_first)
  meas tran vp_first_max max v(VP_first)
  meas tran vn_first_max max v(VN_first)
  meas tran la_first_max max v(LA_first)
  meas tran lb_first_max max v(LB_first)
  meas tran vp_second_min min v(VP_second)
  meas tran vn_second_min min v(VN_second)
  meas tran la_second_min min v(LA_second)
  meas tran lb_second_min min v(LB_second)
  meas tran vp_second_max max v(VP_second)
  meas tran vn_second_max max v(VN_second)
  meas tran la_second_max max v(LA_second)
  meas tran lb_second_max max v(LB_second)
  let lows[2 * run_index] = min(min(vp_first_min, vn_first_min), min(la_first_min, lb_first_min))
  let highs[2 * run_index] = max(max(vp_first_max, vn_first_max), max(la_first_max, lb_first_max))
  let lows[2 * run_index + 1] = min(min(vp_second_min, vn_second_min), min(la_second_min, lb_second_min))
  let highs[2 * run_index + 1] = max(max(vp_second_max, vn_second_max), max(la_second_max, lb_second_max))

  * CURRENT LEFT IN THE INDUCTORS
  * SP and SN stay open through a discharge, so none should be left.
  meas tran ring_first find i(linductor_first) at=$&first_stop
  meas tran ring_second find i(linductor_second) at=$&second_stop
  let rings[2 * run_index] = abs(ring_first) * 1e3
  let rings[2 * run_index + 1] = abs(ring_second) * 1e3

  * PIEZO LEFT AT THE END OF EACH DISCHARGE
  * A vibrating copy keeps its piezo current through the discharge resistance, about 40 mV at 1 V.
  let piezo_first = v(VP_first) - v(VN_first)
  let piezo_second = v(VP_second) - v(VN_second)
  meas tran left_first find piezo_first at=$&first_stop
  meas tran left_second find piezo_second at=$&second_stop
  let lefts[2 * run_index] = left_first
  let lefts[2 * run_index + 1] = left_second

  if run_index = 0
    * CONDUCTION WHEN DISCHARGE RISES
    * The second copy must be conducting, or it shows nothing of a discharge during conduction.
    let discharge_start = 4 * clock
    let before = discharge_start - 1u
    meas tran cond_before find v(cond_second) at=$&before
    let conducting = cond_before gt half_vdd

    * CHARGE FROM THE CELL
    * The copy at rest draws the same supply current from its cell, so the difference between the
    * two cells is the current through the active diode, positive out of the cell. The drivers'
    * spikes do not line up exactly between the copies, so the charge over the first 20 us, while
    * VP falls through VOUT, is the figure and the peak is printed beside it.
    let reverse_stop = discharge_start + 20u
    let reverse = i(vout_first) - i(vout_second)
    meas tran reverse_peak max reverse from=$&discharge_start to=$&reverse_stop
    meas tran reverse_charge integ reverse from=$&discharge_start to=$&reverse_stop
    let reverse_current_ua = reverse_peak * 1e6
    let reverse_charge_nc = reverse_charge * 1e9
  else
    * BUILD-UP WHEN DISCHARGE RISES
    * The flip must have inverted the piezo, its voltage must be growing since the flip ended, and
    * the high pin must still be below VOUT, so that the copy is in a build-up, not in conduction.
    let flip_settled = request + 20u
    let rise_before = request + 8 * clock - 1u
    meas tran buildup_after_flip find piezo_first at=$&flip_settled
    meas tran buildup_at_rise find piezo_first at=$&rise_before
    meas tran buildup_vn_at_rise find v(VN_first) at=$&rise_before
    let buildup_growth_mv = (abs(buildup_at_rise) - abs(buildup_after_flip)) * 1e3
    let building = (buildup_after_flip lt -half_cell) and (buildup_growth_mv gt 1) and (buildup_vn_at_rise lt cell)

    * DISCHARGE REQUESTED IN MID-FLIP
    * The discharge switch may close only once the flip has ended at its current zero, that is
    * once ON_P starts to fall, and the flip must have inverted the piezo as a whole flip does.
    meas tran midflip_open when v(xsecond.on_p)=near_vdd fall=1
    meas tran midflip_closing when v(xsecond.xrect.dsg)=half_cell rise=1
    meas tran midflip_before find piezo_second at=$&request
    meas tran midflip_after find piezo_second at=$&midflip_closing
    let midflip_wait_us = (midflip_closing - midflip_open) * 1e6
    let midflip_flip_pct = -100 * midflip_after / midflip_before
  end
  let run_index = run_index + 1
end

* PIN RANGE AND RESIDUE OVER THE FOUR COPIES
* in the order rest, conduct, buildup, midflip
let rest_min_v = lows[0]
let conduct_min_v = lows[1]
let buildup_min_v = lows[2]
let midflip_min_v = lows[3]
let rest_max_v = highs[0]
let conduct_max_v = highs[1]
let buildup_max_v = highs[2]
let midflip_max_v = highs[3]
let pin_min_v = vecmin(lows)
let pin_max_v = vecmax(highs)
let pin_over_vout_v = pin_max_v - cell
let ring_rest_ma = rings[0]
let ring_conduct_ma = rings[1]
let ring_buildup_ma = rings[2]
let ring_midflip_ma = rings[3]
let left_rest = lefts[0]
let left_conduct = lefts[1]
let left_buildup = lefts[2]
let left_midflip = lefts[3]
let residue_v = vecmax(abs(lefts))

let complete_runs = complete[0] * complete[1]
if complete_runs = 1
  print conducting pin_min_v pin_max_v pin_over_vout_v residue_v
  print ring_rest_ma ring_conduct_ma ring_buildup_ma ring_midflip_ma
  print rest_min_v rest_max_v conduct_min_v conduct_max_v buildup_min_v buildup_max_v
  print midflip_min_v midflip_max_v
  print left_rest left_conduct left_buildup left_midflip
  print building buildup_after_flip buildup_at_rise buildup_growth_mv buildup_vn_at_rise
  print midflip_wait_us midflip_flip_pct midflip_open midflip_closing
  print reverse_current_ua reverse_charge_nc
else
  echo discharge bench: a run stopped before its end, so no figure is printed
end
shell bash $ROOT/scripts/deck_cpu_time.sh
.endc
.end
