* one flip at the end of conduction and a quarter-period build-up, 1 V amplitude
.include $ROOT/spice/haivolt.spice

* The run starts with the piezo at the cell voltage and its current at the peak, as when RECT_EN
* returns high after a build-up, so the active diode on VP conducts until the current falls to
* about zero a quarter period later. FLIP_REQ and RECT_EN come from a small co-simulated timer with
* the sequencer's own timing after a COND fall (see buildup_timing.v), through kit buffers.
.param zero_at={0.25 / 133}
.param clock={1 / 32768}

* piezo, pads and inductor
ipiezo VN VP sin(0 19.2209u 133 0 0 {180 - 360 * 133 * zero_at})
cpiezo VP VN 23n
cpad_vp VP 0 2p
cpad_vn VN 0 2p
cpad_la LA 0 2p
cpad_lb LB 0 2p
linductor LA lmid 220u
rinductor lmid LB 4.89
* The inductor's self-resonance with the pads (about 10 MHz) is damped as a real part's is;
* the snubber loads the 70.8 kHz flip ring by far less than 0.1 ohm.
rsnubber LA snubber 15k
csnubber snubber LB 5p
.ic v(VP)={vcell} v(VN)=0
* flip_end's one-shot and done latch start cleared, as the sequencer's reset leaves them
.ic v(xanalog.xend.flip)=0 v(xanalog.xend.done)=0

* supplies and reference
vout VOUT 0 {vcell}
vdd VDD 0 {vdd}
vbench bench_vdd 0 {vdd}
vref_source vref_ideal 0 1.2
rref vref_ideal VREF 10k

* clock and sequencer timing
* The clock reaches only the co-simulated timer, so it is a digital event and costs the analog
* solver no steps.
vclock_control clock_control 0 1
aclock clock_control d_clk clock
.model clock d_osc cntl_array=[0 2] freq_array=[32768 32768] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n
aread [cond] [d_cond] timing_in
atiming [d_clk d_cond] [d_flip_req d_rect_en] timing
adrive [d_flip_req d_rect_en] [flip_source rect_source] timing_out
.model timing_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model timing_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
.model timing d_cosim simulation="$ROOT/build/logic/buildup_timing.so"

* sequencer outputs through kit buffers
xflip flip_source 0 0 bench_vdd bench_vdd flip_req sky130_fd_sc_hd__buf_2
xrect rect_source 0 0 bench_vdd bench_vdd rect_en sky130_fd_sc_hd__buf_2
xdischarge 0 0 0 bench_vdd bench_vdd discharge sky130_fd_sc_hd__buf_2
xsample 0 0 0 bench_vdd bench_vdd sample sky130_fd_sc_hd__buf_2
* the reset clears only the monitor's latch here, since the sequencer is the bench's timer
vreset reset_source 0 pwl(0 0 1u 0 1.01u {vdd})
xreset reset_source 0 0 bench_vdd bench_vdd rst_n sky130_fd_sc_hd__buf_2

xanalog VP VN LA LB VOUT VDD 0 VREF flip_req discharge rect_en sample pol cond full rst_n haivolt_analog

* The kit cells in flip_end switch a few fF, below the default charge tolerance, so the
* step control could step over the edge that clocks the flip latch.
.options klu chgtol=1e-16
.csparam half_vdd={vdd/2}
.csparam cell={vcell}
.csparam clock={clock}

.control
save time v(VP) v(VN) v(LA) v(LB) v(cond) v(rect_en) v(flip_req)
tran 1u 3.9m

* CONDUCTION BEFORE THE FLIP
* A run whose diode never conducts has no COND fall, and the failed measure voids it.
meas tran conduction_end when v(cond)=$&half_vdd fall=1
let conduction_end_us = conduction_end * 1e6
meas tran flip_time when v(flip_req)=$&half_vdd rise=1
let flip_after_conduction_us = (flip_time - conduction_end) * 1e6
let flip_end = flip_time + clock

* BUILD-UP
meas tran buildup_end when v(rect_en)=$&half_vdd rise=1 td=$&flip_time
let piezo = v(VP) - v(VN)
meas tran piezo_before find piezo at=$&flip_time
meas tran piezo_after find piezo at=$&buildup_end
meas tran piezo_flipped find piezo at=$&flip_end
let flip_pct = -100 * piezo_flipped / piezo_before
* A piezo left uninverted reads negative, so a missed flip can never pass for a build-up.
let ratio_pct = -100 * piezo_after * piezo_before / abs(piezo_before) / cell

* PINS DURING THE BUILD-UP
meas tran la_min_v min v(LA) from=$&flip_time to=$&buildup_end
meas tran lb_min_v min v(LB) from=$&flip_time to=$&buildup_end
let vp_over_vout = v(VP) - cell
let vn_over_vout = v(VN) - cell
meas tran vp_over_vout_v max vp_over_vout from=$&flip_time to=$&buildup_end
meas tran vn_over_vout_v max vn_over_vout from=$&flip_time to=$&buildup_end

print conduction_end_us flip_after_conduction_us flip_pct ratio_pct
shell bash $ROOT/scripts/deck_cpu_time.sh
.endc
.end
