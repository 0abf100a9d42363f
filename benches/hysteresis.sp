* vout_monitor thresholds: VOUT swept through both, then sampled as the logic does and reset between them

* At the default reltol the solver has flipped the FULL latch at sample edges while
* its inputs were steady, with either integration method, so reltol is tightened.
.option method=gear reltol=1e-4

.param ibias = 25n
.param vrise = 3.60
.param vfall = 3.50
.param tclk = 30.5176u

* SUPPLIES
vdd vdd 0 {vdd}
vcell cell 0 pwl(0 3.40 0.05m 3.40 1.25m 3.70 2.45m 3.40 2.55m 3.70 2.65m 3.70 2.70m 3.55
+ 2.90m 3.55 2.94m 3.45 3.02m 3.45 3.06m 3.70 3.125m 3.70 3.135m 3.55 3.26m 3.55)
rcell cell vout 1

* REFERENCE AND BIAS
vref ref 0 1.2
rref ref vref 10k
ib ib 0 {ibias}

* SAMPLE
* Held high for the sweep, then pulsed for one clock period every fourth period.
vsample sample_in 0 pwl(0 0 10u 0 10.01u {vdd} 2450u {vdd} 2450.01u 0
+ 2600u 0 2600.01u {vdd} 2630.5176u {vdd} 2630.5276u 0
+ 2722.0703u 0 2722.0803u {vdd} 2752.5879u {vdd} 2752.5979u 0
+ 2844.1406u 0 2844.1506u {vdd} 2874.6582u {vdd} 2874.6682u 0
+ 2966.2109u 0 2966.2209u {vdd} 2996.7285u {vdd} 2996.7385u 0
+ 3088.2812u 0 3088.2912u {vdd} 3118.7988u {vdd} 3118.8088u 0
+ 3210.3515u 0 3210.3615u {vdd} 3240.8691u {vdd} 3240.8791u 0)
xsample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2

* RESET
* Released before the first sample, then pulsed with FULL set and the cell at 3.55 V, between
* the thresholds, where either state of the latch holds itself.
vreset reset_in 0 pwl(0 0 5u 0 5.01u {vdd} 3150u {vdd} 3150.01u 0 3160u 0 3160.01u {vdd})
xreset reset_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut vout vdd 0 vref ib sample full rst_n vout_monitor

* synchroniser input of the logic
xload full 0 0 vdd vdd full_sync sky130_fd_sc_hd__buf_2

.csparam vdd={vdd}
.csparam vrise={vrise}
.csparam vfall={vfall}
.csparam tclk={tclk}

.control
save v(vout) v(full) vcell#branch
* VOUT moves 0.25 mV a microsecond, and the thresholds are read by interpolation at FULL's edge:
* a 1 us step moved them by 0.011 mV at tt against a 0.1 us step.
tran 0.1u 3.26m 0 1u
let half = vdd/2

* THRESHOLDS
meas tran t_up when v(full)=half rise=1 td=0.05m
meas tran v_up find v(vout) at=t_up
meas tran v_down find v(vout) when v(full)=half fall=1 td=t_up
let high_error_mv = (v_up - vrise)*1000
let low_error_mv = (v_down - vfall)*1000
print high_error_mv
print low_error_mv

* SAMPLED OPERATION
meas tran full_held find v(full) at=2.90m
meas tran full_released find v(full) at=3.01m
let held_high = full_held/vdd
let released_low = 1 - full_released/vdd
print held_high
print released_low

* RESET BETWEEN THE THRESHOLDS
* FULL is set before the reset, and a sample at 3.55 V after it must leave it low.
meas tran full_before_reset find v(full) at=3.14m
meas tran full_after_reset find v(full) at=3.25m
let set_before_reset = full_before_reset/vdd
let reset_not_full = 1 - full_after_reset/vdd
print set_before_reset
print reset_not_full

* AVERAGE SUPPLY CURRENT, ONE SAMPLE IN 32 CLOCK PERIODS
meas tran i_idle avg vcell#branch from=2.76m to=2.84m
meas tran q_sample integ vcell#branch from=2.84m to=2.89m
let supply_na = -(i_idle + (q_sample - i_idle*50u)/(32*tclk))*1e9
print supply_na
shell bash $ROOT/scripts/deck_cpu_time.sh
.endc

.end
