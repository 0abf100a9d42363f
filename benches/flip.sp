Flip bench: one flip of each polarity from the cell voltage, one from 0.8 V and one from 0.2 V

.param pair_width=20 pair_length=0.5
.param flip_case=0 fine_step=5n coarse_step=50n
* detector_shift in volts (DETECTOR SHIFT); tiny_flip = 1 adds the flip from 0.2 V, and
* tiny_only = 1 runs that flip alone; pins_only = 1 ends the other flips early and prints no
* efficiency (WINDOWS)
.param detector_shift=0 tiny_flip=0 tiny_only=0 pins_only=0
* starting pins of each case: VP high, VN high, VP high at 0.8 V, VP high at 0.2 V
.param start_p={flip_case == 1 ? 0 : (flip_case == 2 ? 0.8 : (flip_case == 3 ? 0.2 : vcell))}
.param start_n={flip_case == 1 ? vcell : 0}

* The logic cells switch a few fF, far below the default charge tolerance, so the
* step control would jump over their edges and miss the latch clock. KLU solves the
* deck's 2900 equations in 14% less time than the default solver.
.option chgtol=1e-16 klu
* Steps of 10 ns or more flipped a kit latch in some runs with no input moving, because
* a Newton iterate of the waking detector passed through a trip. 5 ns steps did not, so
* the deck keeps them wherever the latch or the detector acts (TIME STEP below).

* SUPPLIES
VOUT vout 0 {vcell}
VDD vdd 0 {vdd}

* BIAS
xbias vout 0 ib_flip ib_rect ib_pol ib_mon bias
xrect_load ib_rect vout consumer
xmon_load ib_mon vout consumer

* consumer diode, as at the rectifier's and the monitor's IB pins
.subckt consumer ib vout
xp ib ib vout vout sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* LOGIC INPUTS
* FLIP_REQ is one clock period from the sequencer's flip-flop, then its kit buffer.
* Corners every nanosecond through each 10 ns edge put breakpoints where the kit
* buffers switch, so the solver resolves the order of the latch's events there.
VREQ request_source 0 PWL(0 0 500n 0 501n {0.1*vdd} 502n {0.2*vdd} 503n {0.3*vdd}
+ 504n {0.4*vdd} 505n {0.5*vdd} 506n {0.6*vdd} 507n {0.7*vdd} 508n {0.8*vdd} 509n {0.9*vdd}
+ 510n {vdd} 31010n {vdd} 31011n {0.9*vdd} 31012n {0.8*vdd} 31013n {0.7*vdd} 31014n {0.6*vdd}
+ 31015n {0.5*vdd} 31016n {0.4*vdd} 31017n {0.3*vdd} 31018n {0.2*vdd} 31019n {0.1*vdd} 31020n 0)
XREQ request_source 0 0 vdd vdd request_logic sky130_fd_sc_hd__buf_2
XREQB request_logic 0 0 vdd vdd flip_req sky130_fd_sc_hd__buf_2
CREQ flip_req 0 30f
VDIS discharge_source 0 0
XDIS discharge_source 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2
CDIS discharge 0 30f

* POLARITY
xpolarity vp vn vout vdd 0 ib_pol pol_cell polarity
XPOL pol_cell 0 0 vdd vdd pol sky130_fd_sc_hd__buf_2
CPOL pol 0 40f

* FLIP PATH
XSW vp_sw vn_sw la_sw lb_sw vout vdd 0 on_p on_n flip_switch
XFE vp_det vn_det la lb vout vdd 0 ib_flip flip_req discharge pol on_p on_n discharge_go flip_end
* DETECTOR SHIFT
* flip_end's VP and VN feed only the zero-current detectors, which compare them with LA and LB.
* A positive shift makes each detector need that much more reversed voltage to trip.
VSHP vp_det vp {detector_shift}
VSHN vn_det vn {detector_shift}
* pad routes to the switch matrix, then its drawn wiring
.include $ROOT/spice/flip_wiring.spice
RRVP vp vp_route 0.25
RRVN vn vn_route 0.25
RRLA la_route la 0.25
RRLB lb_route lb 0.25
RWVP vp_route vp_sw {wire_vp}
RWVN vn_route vn_sw {wire_vn}
RWLA la_sw la_route {wire_la}
RWLB lb_sw lb_route {wire_lb}
CRVP vp_sw 0 150f
CRVN vn_sw 0 150f
CRLA la_sw 0 150f
CRLB lb_sw 0 150f
* stand-in for the rectifier's GP/GN pair
XGP vp vn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={pair_width} L={pair_length} nf=1
+ ad={pair_width*0.29} as={pair_width*0.29} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
XGN vn vp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={pair_width} L={pair_length} nf=1
+ ad={pair_width*0.29} as={pair_width*0.29} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}

* TIME STEP
* 5 ns steps from the start until both switches have opened together and the freewheel switch has
* taken the residue (the latest opening was at 8.9 us in every flip run of the CI on commit 24d4de0),
* and again from 30.5 us through the fall of FLIP_REQ; in between the switches stay open and the
* deck's 50 ns maximum step applies (benches/step_bound.va). A flip that the detectors miss and the
* backstop ends at a later current zero runs in the coarse steps. Ending the fine steps at 10 us
* instead of 13 us left every figure of the tt runs at 3.0 V unchanged and cut their CPU time by a fifth.
NSTEP vdd step_window
.model step_window step_bound fine_step={fine_step} coarse_from=10u coarse_to=30.5u

* PIEZO AND INDUCTOR
CPZ vp vn 23n
CPVP vp 0 2p
CPVN vn 0 2p
CPLA la 0 2p
CPLB lb 0 2p
LF la coil 220u
RF coil lb 4.89
* damped self-resonance of the inductor, as in every bench
RSNUB la snub 15k
CSNUB snub lb 5p

.ic v(vp)={start_p} v(vn)={start_n}
* The one-shot starts cleared, as the sequencer's reset leaves it, and LA and LB start where the
* freewheel switch leaves them after a flip (together, near half of the flipped piezo voltage).
.ic v(xfe.flip)=0 v(xfe.done)=0 v(la)={0.4*(start_p+start_n)} v(lb)={0.4*(start_p+start_n)}
.csparam coarse_step={coarse_step}
.csparam cell={vcell}
.csparam half_vdd={vdd/2}
.csparam half_cell={vcell/2}
.csparam tiny_flip={tiny_flip}
.csparam tiny_only={tiny_only}
.csparam pins_only={pins_only}

* WINDOWS
* From 0.2 V the peak drop across a switch is about 4.7 mV, inside the detector's spread, so the
* detectors may miss every current zero; the switches then open at the fall of FLIP_REQ, inside the
* common window.
* With pins_only = 1 the other flips end at 16 us, past the opening of both switches and the decay
* of the residue, and print no efficiency. A flip whose switches were still closed within 2.5 us
* of that end runs again over the whole window, so that no pin extreme is cut off.

.control
save vp vn la lb on_p on_n lf#branch xfe.armed xfe.done
let window = 31.4u
let short_window = 16u
let settle = 2.5u
let request = 0.5u
let cases = 3 + tiny_flip
let first = 0
if tiny_only = 1
  let cases = 4
  let first = 3
end
let efficiency = vector(4)
let flip_count = vector(4)
let la_low = vector(4)
let la_high = vector(4)
let lb_low = vector(4)
let lb_high = vector(4)
let residue = vector(3)
let blanking = vector(3)
let trip = vector(3)
let reruns = 0
let near_vdd = 1.8*half_vdd

* One run of the same sample for each case: VP high, VN high, VP high at 0.8 V, VP high at 0.2 V.
let index = first
while index < cases
  if index > 0
    alterparam flip_case = $&index
    reset
  end
  let stop = window
  if pins_only = 1
    if index < 3
      let stop = short_window
    end
  end
  tran 10n $&stop 0 $&coarse_step
  if stop = short_window
    let closed = (v(on_p) gt half_vdd) + (v(on_n) gt half_vdd)
    let closed_until = vecmax(time*(closed gt 0))
    if closed_until > short_window - settle
      let stop = window
      let reruns = reruns + 1
      reset
      tran 10n $&stop 0 $&coarse_step
    end
  end
  let piezo = v(vp) - v(vn)
  meas tran before find piezo at=0.4u
  let after_at = stop - 0.1u
  meas tran after find piezo at=$&after_at
  * A piezo that was not inverted reads positive, so it can never pass for a flip.
  let efficiency[index] = -100*after/before
  meas tran la_min min v(la)
  meas tran la_max max v(la)
  meas tran lb_min min v(lb)
  meas tran lb_max max v(lb)
  let la_low[index] = la_min
  let la_high[index] = la_max
  let lb_low[index] = lb_min
  let lb_high[index] = lb_max
  * rising edges of ON_P
  let on_high = v(on_p) gt half_vdd
  let points = length(on_high)
  let steps = on_high[1,points-1] - on_high[0,points-2]
  let flip_count[index] = mean(steps gt 0)*length(steps)
  * The detector may miss the flip from 0.2 V, so it takes no measure that needs a trip.
  if index < 3
    * Inductor current when the switches open, positive against the flip current.
    * Voltage across the sensed switch when the detector ends the flip, positive once
    * the current has reversed: its last time point before ON starts to fall (90% of VDD).
    * The done latch's edge is no mark for it: at 5 ns steps the solver sometimes resolves the
    * trip, the done latch and the opening in one step (sample 2 of a mismatch run at ff_hot),
    * and the voltage read inside that step is interpolated towards the opened switch's.
    if index = 1
      meas tran first_open when v(on_n)=half_vdd fall=1
      meas tran opening when v(on_n)=$&near_vdd fall=1
      let across = v(lb) - v(vn)
      let flip_sign = -1
    else
      meas tran first_open when v(on_p)=half_vdd fall=1
      meas tran opening when v(on_p)=$&near_vdd fall=1
      let across = v(la) - v(vp)
      let flip_sign = 1
    end
    let before = time lt opening
    let last_closed = mean(before)*length(before) - 1
    let trip_v = across[last_closed]
    let trip[index] = 1e3*trip_v
    meas tran first_current find lf#branch at=first_open
    let residue[index] = -1e3*flip_sign*first_current
    meas tran armed_at when v(xfe.armed)=half_cell rise=1
    let blanking[index] = 1e6*(armed_at - request)
  end
  let index = index + 1
end

* FIGURES
let la_headroom = cell + 1.0 - la_high
let lb_headroom = cell + 1.0 - lb_high
if tiny_only = 0
let la_min_v = vecmin(la_low[0,1])
let la_max_v = vecmax(la_high[0,1])
let lb_min_v = vecmin(lb_low[0,1])
let lb_max_v = vecmax(lb_high[0,1])
let la_headroom_v = cell + 1.0 - la_max_v
let lb_headroom_v = cell + 1.0 - lb_max_v
let low_la_min_v = la_low[2]
let low_lb_min_v = lb_low[2]
let low_la_headroom_v = la_headroom[2]
let low_lb_headroom_v = lb_headroom[2]
let residue_p_ma = residue[0]
let residue_n_ma = residue[1]
let low_residue_ma = residue[2]
let blanking_us = vecmin(blanking)
let trip_p_mv = trip[0]
let trip_n_mv = trip[1]
let low_trip_mv = trip[2]
if pins_only = 0
  let efficiency_p_pct = efficiency[0]
  let efficiency_n_pct = efficiency[1]
  let low_efficiency_pct = efficiency[2]
  let efficiency_pct = vecmin(efficiency[0,1])
  let flips = flip_count[0]
  if abs(flip_count[1] - 1) > abs(flips - 1)
    let flips = flip_count[1]
  end
  if abs(flip_count[2] - 1) > abs(flips - 1)
    let flips = flip_count[2]
  end
  let flips_p = flip_count[0]
  let flips_n = flip_count[1]
  let low_flips = flip_count[2]
  print efficiency_pct efficiency_p_pct efficiency_n_pct low_efficiency_pct flips
  print flips_p flips_n low_flips
end
print blanking_us
print residue_p_ma residue_n_ma low_residue_ma
print trip_p_mv trip_n_mv low_trip_mv
print la_min_v la_max_v lb_min_v lb_max_v la_headroom_v lb_headroom_v
print low_la_min_v low_lb_min_v low_la_headroom_v low_lb_headroom_v
* each flip from the cell voltage on its own
let la_min_p_v = la_low[0]
let lb_min_p_v = lb_low[0]
let la_headroom_p_v = la_headroom[0]
let lb_headroom_p_v = lb_headroom[0]
let la_min_n_v = la_low[1]
let lb_min_n_v = lb_low[1]
let la_headroom_n_v = la_headroom[1]
let lb_headroom_n_v = lb_headroom[1]
print la_min_p_v lb_min_p_v la_headroom_p_v lb_headroom_p_v
print la_min_n_v lb_min_n_v la_headroom_n_v lb_headroom_n_v
end
if cases = 4
  let tiny_flips = flip_count[3]
  let tiny_efficiency_pct = efficiency[3]
  let tiny_la_min_v = la_low[3]
  let tiny_lb_min_v = lb_low[3]
  let tiny_la_headroom_v = la_headroom[3]
  let tiny_lb_headroom_v = lb_headroom[3]
  print tiny_flips tiny_efficiency_pct
  print tiny_la_min_v tiny_lb_min_v tiny_la_headroom_v tiny_lb_headroom_v
end
if pins_only = 1
  print reruns
end
shell bash $ROOT/scripts/deck_cpu_time.sh
.endc
.end
