* ----------------------------------------------------------------------------
* iref_rearm.sp: power-up ramp, slow sag to 0.3 V and recharge
* ----------------------------------------------------------------------------
.option num_threads=1

* 1 V/ms up, 0.5 V/ms down to 0.3 V, 0.4 V/ms back up; EN tied to VSTORE
vsup vs 0 pwl(0 0 1.5m 1.5 2.0m 1.5 4.4m 0.3 4.6m 0.3 7.1m 1.3 7.6m 1.3)
rsup vs vstore 100
xref vstore 0 vstore vbp vbn rdy anise_iref
cbp  vbp 0 270f
cbn  vbn 0 30f
crdy rdy 0 35f

.save v(vstore) v(rdy) @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
.tran 1u 7.6m uic
.control
set num_threads=1
run
let half = 0.5 * v(vstore)
meas tran t_up when v(rdy)=half rise=1 td=0.2m
meas tran t_down when v(rdy)=half fall=1 td=2.0m
meas tran t_rearm when v(rdy)=half rise=1 td=4.4m
meas tran rdy_up_v find v(vstore) at=t_up
meas tran rdy_down_v find v(vstore) at=t_down
meas tran rdy_rearm_v find v(vstore) at=t_rearm
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i0 find iunit at=7.5m
let i0_na = 1e9 * i0
print rdy_up_v rdy_down_v rdy_rearm_v i0_na
.endc
.end
