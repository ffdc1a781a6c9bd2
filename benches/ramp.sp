* ----------------------------------------------------------------------------
* ramp.sp: untrimmed thresholds on 0.1 V/ms and 1 V/ms ramps
* ----------------------------------------------------------------------------
.option num_threads=1
.include spice/anise.spice
.include benches/fixture.spice
.param code = 16

* 0 to 0.9 V at 1 V/ms, then 0.9-1.5-0.9 V at 0.1 V/ms, then again at 1 V/ms
vsrc vsrc 0 pwl(0 0 0.9m 0.9 1.4m 0.9 7.4m 1.5 13.4m 0.9 13.6m 0.9 14.2m 1.5 14.4m 1.5 15.0m 0.9)
een  enx 0 vstore 0 1

.save v(vstore) v(pg) v(xdut.xcore.vref) v(xdut.xcore.vsense) v(xdut.rdy) v(xdut.cmpo) v(boi) v(xdut.xcore.vwarn) v(xdut.warno)
.tran 2u 15.0m uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ramp.txt v(vstore) v(pg) v(xdut.xcore.vref) v(xdut.xcore.vsense) v(xdut.rdy) v(xdut.cmpo) v(boi) v(xdut.xcore.vwarn) v(xdut.warno)
.endc
.end
