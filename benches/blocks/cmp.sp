*-------------------------------------------------------------------------------
* cmp.sp  comparator trip point, ramp lag and currents
*-------------------------------------------------------------------------------
.option num_threads=1

.param ibias = 5n
.param vcm   = 0.45
.param low   = {vcm - 0.03}
.param high  = {vcm + 0.03}
.param swing = {high - low}
.param slope1 = 34.5
.param slope2 = 103.5
.param slope3 = 345
.param slope0 = 3.45
.param slow_low  = {vcm - 0.02}
.param slow_high = {vcm + 0.02}

*--- ramp schedule ------------------------------------------------------------
.param t_start = 300u
.param t1 = {t_start + swing/slope1}
.param t2 = {t1 + swing/slope1}
.param t3 = {t2 + 100u}
.param t4 = {t3 + swing/slope2}
.param t5 = {t4 + swing/slope2}
.param t6 = {t5 + 100u}
.param t7 = {t6 + swing/slope3}
.param t8 = {t7 + swing/slope3}
.param t9 = {t8 + 100u}
.param t10 = {t9 + (slow_low - low)/slope3}
.param t11 = {t10 + (slow_high - slow_low)/slope0}
.param t12 = {t11 + (slow_high - slow_low)/slope0}
.param t_stop = {t12 + 100u}
.csparam t_start = {t_start}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam t6 = {t6}
.csparam t7 = {t7}
.csparam t8 = {t8}
.csparam t9 = {t9}
.csparam t10 = {t10}
.csparam t11 = {t11}
.csparam t12 = {t12}
.csparam t_stop = {t_stop}
.csparam vcm = {vcm}

*--- supply and bias ----------------------------------------------------------
* Sources carry a DC value for the trip sweep and a PWL for the transient.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vq1 vdd vstore1 0
vq2 vdd vstore2 0

xbiasp vdd vbp vbp vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
ibiasp vbp 0 {ibias}
xbiasn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
ibiasn vdd vbn {ibias}

*--- inputs -------------------------------------------------------------------
vrdy rdy_src 0 dc {vdd} pwl(0 0 60u 0 60.01u {vdd})
rrdy rdy_src rdy 10k
vref inm_src 0 {vcm}
rinm inm_src inm 1meg
vinp inp_src 0 dc {vcm} pwl(0 {high} 100u {high} 100.01u {low} {t_start} {low}
+ {t1} {high} {t2} {low} {t3} {low} {t4} {high} {t5} {low} {t6} {low} {t7} {high} {t8} {low}
+ {t9} {low} {t10} {slow_low} {t11} {slow_high} {t12} {slow_low})
rinp inp_src inp 11meg

*--- comparator and load ------------------------------------------------------
x1 vstore1 0 vbp vbn rdy inp inm out anise_cmp
cout out 0 10f

*--- powered down copy --------------------------------------------------------
rrdy2 rdy2 0 10k
rinp2 inp2 0 11meg
rinm2 inm2 0 1meg
x2 vstore2 0 vdd 0 rdy2 inp2 inm2 out2 anise_cmp
cout2 out2 0 10f

.control
set num_threads=1
save v(out) v(inp) v(inp_src) v(vdd) i(vq1) i(vq2)

*--- static trip point --------------------------------------------------------
let sweep_low = vcm - 0.05
let sweep_high = vcm + 0.05
dc vinp $&sweep_low $&sweep_high 0.1m
let half = 0.5*v(vdd)[0]
meas dc vtrip find v(inp_src) when v(out)=$&half cross=1
let offset_mv = 1000*(vtrip - vcm)
print offset_mv
set trip = "$&vtrip"

*--- ramps --------------------------------------------------------------------
tran 1u $&t_stop 0 2u
let half = 0.5*v(vdd)[length(v(vdd)) - 1]
meas tran out_rdy_low max v(out) from=20u to=59u
let out_rdy_low_pct = 100*out_rdy_low/v(vdd)[length(v(vdd)) - 1]
print out_rdy_low_pct

meas tran iq_avg avg i(vq1) from=200u to=$&t_start
meas tran ioff_avg avg i(vq2) from=200u to=$&t_start
let iq_na = 1e9*iq_avg
let ioff_na = 1e9*ioff_avg
print iq_na ioff_na

*--- output swing and kickback ------------------------------------------------
meas tran out_low find v(out) at=$&t_start
meas tran out_high find v(out) at=$&t1
let swing_pct = 100*(out_high - out_low)/v(vdd)[length(v(vdd)) - 1]
let late_all = time gt t_start
let kick_mv = 1000*vecmax(abs(v(inp) - v(inp_src))*late_all)
print swing_pct kick_mv

* Lag is read on the source side of the 11 MOhm, so input RC and kickback count.
meas tran up1 find v(inp_src) when v(out)=$&half rise=1 from=$&t_start to=$&t1
meas tran down1 find v(inp_src) when v(out)=$&half fall=1 from=$&t1 to=$&t2
meas tran up2 find v(inp_src) when v(out)=$&half rise=1 from=$&t3 to=$&t4
meas tran down2 find v(inp_src) when v(out)=$&half fall=1 from=$&t4 to=$&t5
meas tran up3 find v(inp_src) when v(out)=$&half rise=1 from=$&t6 to=$&t7
meas tran down3 find v(inp_src) when v(out)=$&half fall=1 from=$&t7 to=$&t8
let lag_up_34_mv = 1000*(up1 - $trip)
let lag_down_34_mv = 1000*($trip - down1)
let lag_up_103_mv = 1000*(up2 - $trip)
let lag_down_103_mv = 1000*($trip - down2)
let lag_up_345_mv = 1000*(up3 - $trip)
let lag_down_345_mv = 1000*($trip - down3)
print lag_up_34_mv lag_down_34_mv lag_up_103_mv lag_down_103_mv lag_up_345_mv lag_down_345_mv

*--- edge count ---------------------------------------------------------------
let above = v(out) gt half
let count = length(above)
let change = abs(above[1,count - 1] - above[0,count - 2])
let slow = time[1,count - 1] gt t9
let late = time[1,count - 1] gt t_start
let edges = mean(change*late)*(count - 1)
let slow_edges = mean(change*slow)*(count - 1)
print edges slow_edges
.endc
.end
