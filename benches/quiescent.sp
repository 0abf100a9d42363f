* quiescent current of the whole macro, synthesised logic, no vibration
.include $ROOT/spice/haivolt.spice

* still piezo, pads and inductor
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
vreset reset_source 0 pwl(0 0 100u 0 100.01u {vdd})
xreset reset_source 0 0 bench_vdd bench_vdd RST_N sky130_fd_sc_hd__buf_2

xmacro VP VN LA LB VOUT VDD 0 VREF CLK RST_N 0 0 0 0 0 0 0 0 0 0 q6 q5 q4 q3 q2 q1 q0 haivolt

* One whole monitor sampling period of 32 clocks, after the eight-clock discharge that reset starts.
* The kit cells in flip_end switch a few fF, below the default charge tolerance.
.options klu chgtol=1e-16
.tran 1u 1.45m
.control
save time i(vout) i(vdd)
run
meas tran iout_avg avg i(vout) from=0.45m to=1.4265625m
meas tran idd_avg avg i(vdd) from=0.45m to=1.4265625m
let total = -(iout_avg + idd_avg) * 1e6
let vout_part = -iout_avg * 1e6
let vdd_part = -idd_avg * 1e6
echo "total_ua = $&total"
echo "vout_ua = $&vout_part"
echo "vdd_ua = $&vdd_part"
shell bash $ROOT/scripts/deck_cpu_time.sh
.endc
.end
