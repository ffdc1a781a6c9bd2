* ----------------------------------------------------------------------------
* iq.sp: quiescent current with EN high at code 31
* ----------------------------------------------------------------------------
.option num_threads=1
.include spice/anise_wires.spice
.include spice/anise_core.spice
.include spice/anise.spice
.include benches/fixture.spice
.param code = 31

* code 31 has the least divider resistance, so the most current
vsrc vsrc 0 pwl(0 0 2m {vdd})
een  enx 0 vstore 0 1

.save i(vsrc) v(vstore) v(pg)
.tran 2u 3.5m
.control
set num_threads=1
run
meas tran isup avg i(vsrc) from=3m to=3.5m
let iq_na = -1e9 * isup
print iq_na
.endc
.end
