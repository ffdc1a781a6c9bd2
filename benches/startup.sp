* ----------------------------------------------------------------------------
* startup.sp: reference start-up from 0 V supply ramps
* ----------------------------------------------------------------------------
.option num_threads=1
.include spice/anise.spice
.include benches/fixture.spice
.param code = 16

* 0 V to vdd at 1 V/ms, then again in 10 us, EN tied to VSTORE. On the slow
* ramp the reference settles before the supply does, so only the fast one
* shows the reference's own start-up time.
.param tramp = {vdd*1e-3}
.param tail  = 1.5m
vsrc vsrc 0 pwl(0 0 {tramp} {vdd})
een  enx 0 vstore 0 1

.save v(vstore) v(pg) v(xdut.xcore.vref) v(xdut.xcore.vsense) v(xdut.rdy) v(xdut.cmpo) v(boi) v(xdut.xcore.vwarn) v(xdut.warno)
.tran 1u {tramp + tail} uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata startup_1vms.txt v(vstore) v(pg) v(xdut.xcore.vref) v(xdut.xcore.vsense) v(xdut.rdy) v(xdut.cmpo) v(boi) v(xdut.xcore.vwarn) v(xdut.warno)
alterparam tramp = 10u
alterparam tail = 1m
reset
run
wrdata startup_10us.txt v(vstore) v(pg) v(xdut.xcore.vref) v(xdut.xcore.vsense) v(xdut.rdy) v(xdut.cmpo) v(boi) v(xdut.xcore.vwarn) v(xdut.warno)
.endc
.end
