Flip bench: one flip from the cell voltage and one from 0.8 V

.param pair_width=20 pair_length=0.5

* The logic cells switch a few fF, far below the default charge tolerance, so the
* step control would jump over their edges and miss the latch clock.
.option chgtol=1e-16

* SUPPLIES
VOUT vout 0 {vcell}
VDD vdd 0 {vdd}

* LOGIC INPUTS
VREQ request_source 0 PWL(0 0 2u 0 2.01u {vdd} 32.53u {vdd} 32.54u 0)
VPOL pol_source 0 PWL(0 {vdd} 1 {vdd})
VDIS discharge_source 0 PWL(0 0 1 0)
XREQ request_source 0 0 vdd vdd flip_req sky130_fd_sc_hd__buf_2
XPOL pol_source 0 0 vdd vdd pol sky130_fd_sc_hd__buf_2
XDIS discharge_source 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2

* FLIP FROM THE CELL VOLTAGE
XSW vp_sw vn_sw la_sw lb_sw vout vdd 0 on_p on_n flip_switch
* pad routes to the switch matrix
RRVP vp vp_sw 0.25
RRVN vn vn_sw 0.25
RRLA la_sw la 0.25
RRLB lb_sw lb 0.25
CRVP vp_sw 0 150f
CRVN vn_sw 0 150f
CRLA la_sw 0 150f
CRLB lb_sw 0 150f
XFE vp vn la lb vout vdd 0 ib flip_req discharge pol on_p on_n flip_end
IB ib 0 25n
* stand-in for the rectifier's GP/GN pair
XGP vp vn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={pair_width} L={pair_length} nf=1
+ ad={pair_width*0.29} as={pair_width*0.29} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
XGN vn vp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={pair_width} L={pair_length} nf=1
+ ad={pair_width*0.29} as={pair_width*0.29} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
IPZ vp vn 0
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

* FLIP FROM 0.8 V
XSWL vpl_sw vnl_sw lal_sw lbl_sw vout vdd 0 on_pl on_nl flip_switch
* pad routes to the switch matrix
RRVPL vpl vpl_sw 0.25
RRVNL vnl vnl_sw 0.25
RRLAL lal_sw lal 0.25
RRLBL lbl_sw lbl 0.25
CRVPL vpl_sw 0 150f
CRVNL vnl_sw 0 150f
CRLAL lal_sw 0 150f
CRLBL lbl_sw 0 150f
XFEL vpl vnl lal lbl vout vdd 0 ibl flip_req discharge pol on_pl on_nl flip_end
IBL ibl 0 25n
* stand-in for the rectifier's GP/GN pair
XGPL vpl vnl 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={pair_width} L={pair_length} nf=1
+ ad={pair_width*0.29} as={pair_width*0.29} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
XGNL vnl vpl 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={pair_width} L={pair_length} nf=1
+ ad={pair_width*0.29} as={pair_width*0.29} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
IPZL vpl vnl 0
CPZL vpl vnl 23n
CPVPL vpl 0 2p
CPVNL vnl 0 2p
CPLAL lal 0 2p
CPLBL lbl 0 2p
LFL lal coill 220u
RFL coill lbl 4.89
* damped self-resonance of the inductor, as in every bench
RSNUBL lal snubl 15k
CSNUBL snubl lbl 5p

.ic v(vp)={vcell} v(vn)=0 v(vpl)=0.8 v(vnl)=0
.csparam half_vdd={vdd/2}

.control
save vp vn la lb vpl vnl on_p
tran 2n 35u

* EFFICIENCY
let piezo = v(vp) - v(vn)
let piezo_low = v(vpl) - v(vnl)
meas tran before find piezo at=1.9u
meas tran after find piezo at=34.5u
meas tran low_before find piezo_low at=1.9u
meas tran low_after find piezo_low at=34.5u
* A piezo that was not inverted reads negative, so it can never pass for a flip.
let efficiency_pct = -100*after/before
let low_efficiency_pct = -100*low_after/low_before

* INDUCTOR PINS
meas tran la_min_v min v(la)
meas tran la_max_v max v(la)
meas tran lb_min_v min v(lb)
meas tran lb_max_v max v(lb)

* RISING EDGES OF ON_P
let on_high = v(on_p) gt half_vdd
let points = length(on_high)
let steps = on_high[1,points-1] - on_high[0,points-2]
let flips = mean(steps gt 0)*length(steps)

print efficiency_pct low_efficiency_pct flips
.endc
.end
