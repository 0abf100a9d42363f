Haivolt rectifier: active diodes from a piezo at 4.5 V open-circuit amplitude

.param fvib=133 cp=23n voc=4.5 ibias=25n
.param ipk={2*3.14159265*fvib*cp*voc}
.param tper={1/fvib}

* SUPPLIES
vcell vout 0 {vcell}
vvdd vdd 0 {vdd}
iib ib 0 {ibias}
iib_pol ib_pol 0 {ibias}

* ENABLE THROUGH A KIT BUFFER
ven en_src 0 pwl(0 0 20u 0 20.01u {vdd})
xenbuf en_src 0 0 vdd vdd rect_en sky130_fd_sc_hd__buf_2

* DISCHARGE HELD LOW THROUGH A KIT BUFFER
xdisbuf 0 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2

* PIEZO
ipz pz_n pz_p sin(0 {ipk} {fvib})
cpz pz_p pz_n {cp}
vsense_p pz_p vp 0
vsense_n pz_n vn 0
cpad_p vp 0 2p
cpad_n vn 0 2p

* RECTIFIER WITH ITS LOADS
xdut vp vn vout vdd 0 ib rect_en cond discharge rectifier
xpol vp vn vout vdd 0 ib_pol pol polarity
xcondload cond 0 0 vdd vdd cond_load sky130_fd_sc_hd__buf_1
xpolload pol 0 0 vdd vdd pol_load sky130_fd_sc_hd__buf_1

* IDLE COPY FOR THE QUIESCENT CURRENT
vcell_q vout_q 0 {vcell}
vvdd_q vdd_q 0 {vdd}
iib_q ib_q 0 {ibias}
cpz_q vp_q vn_q {cp}
cpad_pq vp_q 0 2p
cpad_nq vn_q 0 2p
xidle vp_q vn_q vout_q vdd_q 0 ib_q rect_en cond_q discharge rectifier
xcondload_q cond_q 0 0 vdd vdd cond_load_q sky130_fd_sc_hd__buf_1

* COPY HELD OFF UNTIL ITS PIN PEAKS AT VOUT + 1 V
.param voc_hold={(vcell + 1)/2}
ven_h en_src_h 0 pwl(0 0 {tper/2} 0 {tper/2 + 10n} {vdd})
xenbuf_h en_src_h 0 0 vdd vdd rect_en_h sky130_fd_sc_hd__buf_2
ipz_h pz_nh pz_ph sin(0 {2*3.14159265*fvib*cp*voc_hold} {fvib})
cpz_h pz_ph pz_nh {cp}
vsense_ph pz_ph vp_h 0
vsense_nh pz_nh vn_h 0
cpad_ph vp_h 0 2p
cpad_nh vn_h 0 2p
vcell_h vout_h 0 {vcell}
iib_h ib_h 0 {ibias}
xhold vp_h vn_h vout_h vdd 0 ib_h rect_en_h cond_h discharge rectifier
xcondload_h cond_h 0 0 vdd vdd cond_load_h sky130_fd_sc_hd__buf_1

.options method=gear
* Each piezo capacitance floats at the operating point, so its start is set here.
.ic v(vp)=0 v(vn)=0 v(vp_q)=0 v(vn_q)=0 v(vp_h)=0 v(vn_h)=0

.csparam tper={tper}
.csparam vcell={vcell}
.csparam vdd={vdd}
.csparam voc={voc}
.csparam cp={cp}

.control
save vp vn cond i(vcell) i(vsense_p) i(vsense_n) i(vcell_q) i(vvdd_q) vp_h cond_h i(vcell_h)
let tstop = 2.125*tper
tran 0.1u $&tstop 0 0.5u

* POWER OVER THE SECOND PERIOD
let t1 = tper
let t2 = 2*tper
meas tran icell_avg avg i(vcell) from=$&t1 to=$&t2
let power_uw = icell_avg*vcell*1e6
let ideal_uw = 4*cp*vcell*(voc - vcell)/tper*1e6
print power_uw ideal_uw

* QUIESCENT CURRENT OF THE IDLE COPY
meas tran iq_cell avg i(vcell_q) from=$&t1 to=$&tstop
meas tran iq_vdd avg i(vvdd_q) from=$&t1 to=$&tstop
let iq_na = -(iq_cell + iq_vdd)*1e9
print iq_na

* COND EDGES, ONE RISE AND ONE FALL PER HALF PERIOD
let n = length(time)
let high = v(cond) gt vdd/2
let step = high[1,n-1] - high[0,n-2]
let rises = mean(step gt 0)*(n-1)
let falls = mean(step lt 0)*(n-1)
let cond_ok = (abs(rises - 4) lt 0.5) and (abs(falls - 4) lt 0.5)
print rises falls cond_ok

* HELD COPY WHILE DISABLED
* The leak is read at the held copy's VOUT source against its own idle current,
* because the pin also feeds the comparator's sink once it is above VOUT.
let t_idle = 0.1*tper
meas tran hold_idle avg i(vcell_h) from=0 to=$&t_idle
let v_held = vcell + 0.3
let t_half = tper/2
meas tran hold_from when v(vp_h)=$&v_held rise=1
meas tran hold_avg avg i(vcell_h) from=$&hold_from to=$&t_half
let hold_leak_na = (hold_avg - hold_idle)*1e9
let hold_pin_max_v = vecmax(v(vp_h))
meas tran hold_cond_t when v(cond_h)=vdd/2 rise=1
let hold_cond_us = (hold_cond_t - tper/2)*1e6
print hold_leak_na hold_pin_max_v hold_cond_us

* PIN EXTREMES
let pin_max_v = max(vecmax(v(vp)), vecmax(v(vn)))
let pin_min_v = min(vecmin(v(vp)), vecmin(v(vn)))
print pin_max_v pin_min_v

* REVERSE CURRENT WHILE A PIN IS HIGH, AVERAGED OVER 1 US
* The gate edge of PP or PN couples a few ns of current out of the pin, which is charge, not a reverse current.
* linearize opens a new plot on the 0.1 us step, so this block comes last.
let high_p = v(vp) gt (vcell - 0.3)
let high_n = v(vn) gt (vcell - 0.3)
let charge_p = integ(-i(vsense_p)*high_p)
let charge_n = integ(-i(vsense_n)*high_n)
linearize charge_p charge_n
let m = length(charge_p)
let window_p = (charge_p[10,m-1] - charge_p[0,m-11])/1u
let window_n = (charge_n[10,m-1] - charge_n[0,m-11])/1u
let reverse_ua = 1e6*max(vecmax(window_p), vecmax(window_n))
print reverse_ua
shell bash $ROOT/scripts/deck_cpu_time.sh
.endc
.end
