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

* PIEZO
ipz pz_n pz_p sin(0 {ipk} {fvib})
cpz pz_p pz_n {cp}
vsense_p pz_p vp 0
vsense_n pz_n vn 0
cpad_p vp 0 2p
cpad_n vn 0 2p

* RECTIFIER WITH ITS LOADS
xdut vp vn vout vdd 0 ib rect_en cond rectifier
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
xidle vp_q vn_q vout_q vdd_q 0 ib_q rect_en cond_q rectifier
xcondload_q cond_q 0 0 vdd vdd cond_load_q sky130_fd_sc_hd__buf_1

.csparam tper={tper}
.csparam vcell={vcell}
.csparam vdd={vdd}
.csparam voc={voc}
.csparam cp={cp}

.control
save vp vn cond i(vcell) i(vsense_p) i(vsense_n) i(vcell_q) i(vvdd_q)
let tstop = 2.125*tper
tran 0.2u $&tstop 0 2u

* POWER OVER THE SECOND PERIOD
let t1 = tper
let t2 = 2*tper
meas tran icell_avg avg i(vcell) from=$&t1 to=$&t2
let power_uw = icell_avg*vcell*1e6
let ideal_uw = 4*cp*vcell*(voc - vcell)/tper*1e6
print power_uw ideal_uw

* REVERSE CURRENT WHILE A PIN IS HIGH
let high_p = v(vp) gt (vcell - 0.3)
let high_n = v(vn) gt (vcell - 0.3)
let reverse_p = vecmax(-i(vsense_p)*high_p)
let reverse_n = vecmax(-i(vsense_n)*high_n)
let reverse_ua = 1e6*max(reverse_p, reverse_n)
print reverse_ua

* QUIESCENT CURRENT OF THE IDLE COPY
let t3 = tper
meas tran iq_cell avg i(vcell_q) from=$&t3 to=$&tstop
meas tran iq_vdd avg i(vvdd_q) from=$&t3 to=$&tstop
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

* PIN EXTREMES
let pin_max_v = max(vecmax(v(vp)), vecmax(v(vn)))
let pin_min_v = min(vecmin(v(vp)), vecmin(v(vn)))
print pin_max_v pin_min_v
.endc
.end
