* one flip and a quarter-period build-up after conduction, test mode with the true period
.include $ROOT/spice/haivolt.spice
.include $ROOT/benches/include/harvest_ctrl_cosim.spice

* piezo at 1 V amplitude, 133 Hz, starting as a cosine current
ipiezo VN VP sin(0 19.2209u 133 0 0 90)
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
.ic v(VP)=0 v(VN)=0 v(LA)=0 v(LB)=0

* supplies, reference, clock and reset
vout VOUT 0 {vcell}
vdd VDD 0 {vdd}
vbench bench_vdd 0 {vdd}
vref_source vref_ideal 0 1.2
rref vref_ideal VREF 10k
vclock clock_source 0 pulse(0 {vdd} 0 10n 10n 15.2488u 30.5176u)
xclock clock_source 0 0 bench_vdd bench_vdd CLK sky130_fd_sc_hd__buf_2
vreset reset_source 0 pwl(0 0 50u 0 50.01u {vdd})
xreset reset_source 0 0 bench_vdd bench_vdd RST_N sky130_fd_sc_hd__buf_2

* test mode, period 246 clocks (32768 / 133 Hz)
vtest test_mode 0 {vdd}
vhigh period_high 0 {vdd}

xanalog VP VN LA LB VOUT VDD 0 VREF flip_req discharge rect_en sample pol cond full haivolt_analog
xlogic VDD 0 CLK RST_N pol cond full test_mode
+ 0 period_high period_high period_high period_high 0 period_high period_high 0
+ flip_req discharge rect_en sample q6 q5 q4 q3 q2 q1 q0 harvest_ctrl_cosim

* The kit cells in flip_end switch a few fF, below the default charge tolerance, so the
* step control could step over the edge that clocks the flip latch.
.options klu chgtol=1e-16
.tran 1u 30m
.csparam half_vdd={vdd/2}
.csparam cell={vcell}
.control
save time v(VP) v(VN) v(cond) v(rect_en) v(flip_req)
run
meas tran conduction_end when v(cond)=$&half_vdd fall=1
meas tran buildup_end when v(rect_en)=$&half_vdd rise=1 td=$&conduction_end
let piezo = v(VP) - v(VN)
meas tran piezo_after find piezo at=$&buildup_end
let ratio = abs(piezo_after) / cell * 100
echo "ratio_pct = $&ratio"
.endc
.end
