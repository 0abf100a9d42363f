Haivolt polarity comparator: thresholds, delay and range

.param ibias=25n

* SUPPLIES
vcell vout 0 {vcell}
vvdd vdd 0 {vdd}
vvdd_load vdd_load 0 {vdd}
iib ib 0 {ibias}

* PIN DRIVE THROUGH THE PIEZO CAPACITANCE
* Slow ramps (0.05 mV/us) give the static thresholds and fast ramps (0.8 mV/us) the delay, at 0, 0.5 and 1 V.
* Then each pin in turn swings to 3.6 V with the other at 0.
vdrive_p drive_p 0 pwl(0u -0.02 50u -0.02 850u 0.02 900u 0.02 1700u -0.02 1750u -0.02 1800u 0.02 1900u 0.02 1950u -0.02 2050u -0.02
+ 2100u 0.48 2900u 0.52 2950u 0.52 3750u 0.48 3800u 0.48 3850u 0.52 3950u 0.52 4000u 0.48 4100u 0.48
+ 4150u 0.98 4950u 1.02 5000u 1.02 5800u 0.98 5850u 0.98 5900u 1.02 6000u 1.02 6050u 0.98 6150u 0.98
+ 6200u 0 7700u 3.6 7800u 3.6 9300u 0 12600u 0)
vdrive_n drive_n 0 pwl(0u 0 2050u 0 2100u 0.5 4100u 0.5 4150u 1 6150u 1 6200u 0 9400u 0 10900u 3.6 11000u 3.6 12500u 0 12600u 0)
rdrive_p drive_p vp 100
rdrive_n drive_n vn 100
cpz vp vn 23n
cpad_p vp 0 2p
cpad_n vn 0 2p

* DEVICE UNDER TEST AND ITS LOAD
xdut vp vn vout vdd 0 ib pol polarity
xpolload pol 0 0 vdd_load vdd_load pol_load sky130_fd_sc_hd__buf_1

.csparam vdd={vdd}

.control
save vp vn pol i(vcell) i(vvdd)
tran 0.1u 12600u 0 0.2u
let vdiff = v(vp) - v(vn)
let mid = vdd/2

* STATIC THRESHOLDS
meas tran up_0 find vdiff when v(pol)=mid rise=1 from=50u to=850u
meas tran down_0 find vdiff when v(pol)=mid fall=1 from=900u to=1700u
meas tran up_5 find vdiff when v(pol)=mid rise=1 from=2100u to=2900u
meas tran down_5 find vdiff when v(pol)=mid fall=1 from=2950u to=3750u
meas tran up_10 find vdiff when v(pol)=mid rise=1 from=4150u to=4950u
meas tran down_10 find vdiff when v(pol)=mid fall=1 from=5000u to=5800u
let hysteresis_0v0_mv = (up_0 - down_0)*1e3
let hysteresis_0v5_mv = (up_5 - down_5)*1e3
let hysteresis_1v0_mv = (up_10 - down_10)*1e3
let hysteresis_mv = min(hysteresis_0v0_mv, min(hysteresis_0v5_mv, hysteresis_1v0_mv))
let hysteresis_max_mv = max(hysteresis_0v0_mv, max(hysteresis_0v5_mv, hysteresis_1v0_mv))
let offset_mv = max(abs(up_0 + down_0), max(abs(up_5 + down_5), abs(up_10 + down_10)))*0.5e3
print hysteresis_0v0_mv hysteresis_0v5_mv hysteresis_1v0_mv hysteresis_mv hysteresis_max_mv offset_mv

* DELAY FROM THE STATIC THRESHOLD ON A 0.8 MV/US RAMP
meas tran cross_up_0 when vdiff=$&up_0 rise=1 from=1750u to=1900u
meas tran pol_up_0 when v(pol)=mid rise=1 from=1750u to=1900u
meas tran cross_down_0 when vdiff=$&down_0 fall=1 from=1900u to=2050u
meas tran pol_down_0 when v(pol)=mid fall=1 from=1900u to=2050u
meas tran cross_up_5 when vdiff=$&up_5 rise=1 from=3800u to=3950u
meas tran pol_up_5 when v(pol)=mid rise=1 from=3800u to=3950u
meas tran cross_down_5 when vdiff=$&down_5 fall=1 from=3950u to=4100u
meas tran pol_down_5 when v(pol)=mid fall=1 from=3950u to=4100u
meas tran cross_up_10 when vdiff=$&up_10 rise=1 from=5850u to=6000u
meas tran pol_up_10 when v(pol)=mid rise=1 from=5850u to=6000u
meas tran cross_down_10 when vdiff=$&down_10 fall=1 from=6000u to=6150u
meas tran pol_down_10 when v(pol)=mid fall=1 from=6000u to=6150u
let delays = vector(6)
let delays[0] = pol_up_0 - cross_up_0
let delays[1] = pol_down_0 - cross_down_0
let delays[2] = pol_up_5 - cross_up_5
let delays[3] = pol_down_5 - cross_down_5
let delays[4] = pol_up_10 - cross_up_10
let delays[5] = pol_down_10 - cross_down_10
let delay_us = vecmax(delays)*1e6
print delay_us

* WRONG DECISIONS, COUNTED AS SEPARATE INTERVALS OUTSIDE A 15 MV BAND
let n = length(time)
let should_high = vdiff gt 0.015
let should_low = vdiff lt -0.015
let is_high = v(pol) gt mid
let wrong = (should_high and not is_high) or (should_low and is_high)
let starts = wrong[1,n-1] - wrong[0,n-2]
let errors = mean(starts gt 0)*(n-1) + wrong[0]
print errors

* QUIESCENT CURRENT IN THE STATIC HOLDS
meas tran iq_cell_high avg i(vcell) from=1820u to=1900u
meas tran iq_vdd_high avg i(vvdd) from=1820u to=1900u
meas tran iq_cell_low avg i(vcell) from=1970u to=2050u
meas tran iq_vdd_low avg i(vvdd) from=1970u to=2050u
let iq_na = -0.5e9*(iq_cell_high + iq_vdd_high + iq_cell_low + iq_vdd_low)
print iq_na
shell bash $ROOT/scripts/deck_cpu_time.sh
.endc
.end
