* ----------------------------------------------------------------------------
* ioff.sp: power-down current, PG and BOI with EN low
* ----------------------------------------------------------------------------
.option num_threads=1
.include spice/anise.spice
.include benches/fixture.spice
.param code = 16

vsrc vsrc 0 pwl(0 0 2m {vdd})
ven  enx 0 0

.save i(vsrc) v(vstore) v(pg) v(xdut.xcore.vref) v(xdut.xcore.vsense) v(xdut.rdy) v(xdut.cmpo) v(boi) v(xdut.xcore.vwarn) v(xdut.warno)
.tran 2u 3m uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ioff.txt i(vsrc) v(vstore) v(pg) v(xdut.xcore.vref) v(xdut.xcore.vsense) v(xdut.rdy) v(xdut.cmpo) v(boi) v(xdut.xcore.vwarn) v(xdut.warno)
meas tran isup avg i(vsrc) from=2.5m to=3m
meas tran pg_max max v(pg) from=2.5m to=3m
meas tran boi_max max v(boi) from=2.5m to=3m
meas tran vs avg v(vstore) from=2.5m to=3m
let ioff_na = -1e9 * isup
let pg_off_pct = 100 * pg_max / vs
let boi_off_pct = 100 * boi_max / vs
print ioff_na pg_off_pct boi_off_pct
.endc
.end
