* ----------------------------------------------------------------------------
* startup.sp: reference start-up from a 0 V supply ramp
* ----------------------------------------------------------------------------
.option num_threads=1
.include spice/anise_wires.spice
.include spice/anise_core.spice
.include spice/anise.spice
.include benches/fixture.spice
.param code = 16

* 0 V to vdd at 1 V/ms, EN tied to VSTORE
vsrc vsrc 0 pwl(0 0 {vdd*1e-3} {vdd})
een  enx 0 vstore 0 1

.save v(vstore) v(xdut.rdy) v(xdut.xcore.vref)
.tran 1u {vdd*1e-3 + 1.5e-3}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vstore) v(xdut.rdy) v(xdut.xcore.vref)
.endc
.end
