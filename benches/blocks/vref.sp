* anise_vref block bench
* ----------------------------------------------------------------------
* vref.sp  reference level, drift, line and settling
* ----------------------------------------------------------------------
.option num_threads=1

* ----------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------
.param ibias=5n iscale=1 ptat=1
vstore vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
rsource vsrc vstore 100
vcell vstore vdd_cell 0

* bias stand-in
* The unit diode takes a PTAT I0 (ptat=0 gives a flat one). The clamp holds VBP at
* VSTORE until 40 us, as anise_iref does while EN is low.
ven en 0 dc 1 pwl(0 0 40u 0 40.01u 1)
bbias vbp 0 i={ibias*iscale}*(ptat*(temper+273.15)/300.15+1-ptat)*v(en)
xdiode vbp vbp vstore vstore sky130_fd_pr__pfet_01v8 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
bclamp gclamp 0 v=v(vstore)*v(en)
xclamp vbp gclamp vstore vstore sky130_fd_pr__pfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* device under test, loaded by the comparator input
* ----------------------------------------------------------------------
xdut vdd_cell 0 vbp vref anise_vref
cload vref 0 20f

.control
set num_threads=1
save v(vref) v(vstore) i(vcell) v(xdut.vg3) v(xdut.mid) v(xdut.vg5)

* ----------------------------------------------------------------------
* settling after the bias steps on
* ----------------------------------------------------------------------
tran 20n 140u
let vfinal = v(vref)[length(v(vref)) - 1]
let error = abs(v(vref) - vfinal) - 0.01 * vfinal
meas tran t_settle when error=0 cross=last
let settle_us = (t_settle - 40u) * 1e6
meas tran iq avg i(vcell) from=120u to=140u
let iq_na = iq * 1e9
meas tran vref_off find v(vref) at=38u
meas tran node_off_max max v(xdut.vg3) from=30u to=38u
let vref_off_mv = vref_off * 1e3
let vg3_off_mv = node_off_max * 1e3
let vref_v = vfinal
print vref_v iq_na settle_us vref_off_mv vg3_off_mv

* ----------------------------------------------------------------------
* temperature drift from 27 C
* ----------------------------------------------------------------------
dc temp 0 70 1
let drift_cold_mv = (v(vref)[0] - v(vref)[27]) * 1e3
let drift_hot_mv = (v(vref)[70] - v(vref)[27]) * 1e3
print drift_cold_mv drift_hot_mv

* ----------------------------------------------------------------------
* line from 1.2 to 1.95 V
* ----------------------------------------------------------------------
dc vstore 1.2 1.95 0.05
let line_mv = (v(vref)[length(v(vref)) - 1] - v(vref)[0]) * 1e3
print line_mv
.endc
.end
