* ----------------------------------------------------------------------------
* iq.sp: quiescent current at vdd with PG low and with PG high
* ----------------------------------------------------------------------------
.option num_threads=1
.include spice/anise.spice
.include benches/fixture.spice

* Code 0 has the most divider resistance and puts the rising threshold near
* 1.2 times the untrimmed one, so PG stays low at 1.5 V on a die whose
* untrimmed threshold lies above 1.25 V. Code 31 has the least resistance
* and gives PG high. iq_post.py names each current by the PG state that its
* run measured.
.param code = 0

* VSTORE ramps with EN low and holds, then EN rises on a static supply
vsrc  vsrc  0 pwl(0 0 200u {vdd})
ven   enctl 0 pwl(0 0 300u 0 300.01u 1)
ben   enx   0 v = v(vstore) * v(enctl)

.save i(vsrc) v(vstore) v(pg) v(xdut.xcore.vref) v(xdut.xcore.vsense) v(xdut.rdy) v(xdut.cmpo) v(boi) v(xdut.xcore.vwarn) v(xdut.warno)
.tran 2u 1.2m uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata iq_code0.txt i(vsrc) v(vstore) v(pg) v(xdut.xcore.vref) v(xdut.xcore.vsense) v(xdut.rdy) v(xdut.cmpo) v(boi) v(xdut.xcore.vwarn) v(xdut.warno)
alterparam code = 31
reset
run
wrdata iq_code31.txt i(vsrc) v(vstore) v(pg) v(xdut.xcore.vref) v(xdut.xcore.vsense) v(xdut.rdy) v(xdut.cmpo) v(boi) v(xdut.xcore.vwarn) v(xdut.warno)
.endc
.end
