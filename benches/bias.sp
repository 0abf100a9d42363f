* bias start-up: VOUT ramps of 2 us and 2 ms, and a restart from the zero-current state

* Gear integration, because trapezoidal rule rings in the ammeter currents after the
* operating point is released.
.option method=gear

.param tfast = 2u
.param tslow = 2m
.param tstart = 10u
.param tend = 2.61m

* consumer diode, as at each IB pin
.subckt consumer vout ib
xp ib ib vout vout sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* The polarity comparator, the real next stage on IB_POL, is the one consumer on VDD.
vdd vdd 0 {vdd}

* FAST RAMP
vfast cell_fast 0 pwl(0 0 {tstart} 0 {tstart+tfast} {vcell})
rfast cell_fast vout_fast 1
vsup_fast vout_fast sup_fast 0
xfast sup_fast 0 flip_fast rect_fast pol_fast mon_fast bias
xf1 vout_fast flip_fast consumer
xf2 vout_fast rect_fast consumer
xpolarity_fast 0 0 vout_fast vdd 0 pol_fast polarity_out_fast polarity
xf4 vout_fast load_fast consumer
vm_fast load_fast mon_fast 0

* SLOW RAMP
vslow cell_slow 0 pwl(0 0 {tstart} 0 {tstart+tslow} {vcell})
rslow cell_slow vout_slow 1
xslow vout_slow 0 flip_slow rect_slow pol_slow mon_slow bias
xs1 vout_slow flip_slow consumer
xs2 vout_slow rect_slow consumer
xpolarity_slow 0 0 vout_slow vdd 0 pol_slow polarity_out_slow polarity
xs4 vout_slow load_slow consumer
vm_slow load_slow mon_slow 0

* ZERO-CURRENT STATE
* The operating point holds the loop at zero current, VOUT already up, and the
* start-up node is left free to find its own level.
vzero cell_zero 0 {vcell}
rzero cell_zero vout_zero 1
xzero vout_zero 0 flip_zero rect_zero pol_zero mon_zero bias
xz1 vout_zero flip_zero consumer
xz2 vout_zero rect_zero consumer
xpolarity_zero 0 0 vout_zero vdd 0 pol_zero polarity_out_zero polarity
xz4 vout_zero load_zero consumer
vm_zero load_zero mon_zero 0
.ic v(xzero.vbn)=0 v(xzero.vbp)={vcell}

.csparam tfast={tfast}
.csparam tslow={tslow}
.csparam tstart={tstart}
.csparam tend={tend}

.control
save vm_fast#branch vm_slow#branch vm_zero#branch vsup_fast#branch v(xzero.x)
tran 0.5u $&tend 0 0.5u
wrdata bias.data vm_fast#branch vm_slow#branch vm_zero#branch
let tfinal = tend - 50u

* SETTLING AFTER EACH RAMP
meas tran i_fast avg vm_fast#branch from=$&tfinal to=$&tend
let outside = abs(vm_fast#branch - i_fast) gt 0.1*i_fast
let last = vecmax(time*outside*(time gt tstart+tfast))
let settle_us = 0
if last > tstart+tfast
  let settle_us = (last - tstart - tfast)*1e6
end
* a loop that never started settles trivially at zero, so it counts as the whole window
if i_fast < 1n
  let settle_us = (tend - tstart - tfast)*1e6
end
let ib_na = i_fast*1e9
print settle_us
print ib_na

meas tran i_slow avg vm_slow#branch from=$&tfinal to=$&tend
let outside = abs(vm_slow#branch - i_slow) gt 0.1*i_slow
let last = vecmax(time*outside*(time gt tstart+tslow))
let settle_us = 0
if last > tstart+tslow
  let settle_us = (last - tstart - tslow)*1e6
end
if i_slow < 1n
  let settle_us = (tend - tstart - tslow)*1e6
end
let ib_na = i_slow*1e9
print settle_us
print ib_na

* OWN SUPPLY CURRENT
meas tran i_supply avg vsup_fast#branch from=$&tfinal to=$&tend
let supply_na = i_supply*1e9
print supply_na

* RESTART FROM ZERO CURRENT
meas tran i_zero avg vm_zero#branch from=$&tfinal to=$&tend
meas tran i_zero_start find vm_zero#branch at=0
let outside = abs(vm_zero#branch - i_zero) gt 0.1*i_zero
let restart_us = vecmax(time*outside)*1e6
if i_zero < 1n
  let restart_us = tend*1e6
end
meas tran startup_v find v(xzero.x) at=0
let zero_start_na = i_zero_start*1e9
print zero_start_na
print startup_v
print restart_us
shell bash $ROOT/scripts/deck_cpu_time.sh
.endc

.end
