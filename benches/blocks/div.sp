* ----------------------------------------------------------------------------
* div.sp: divider ratio, trim steps and hysteresis tap
* ----------------------------------------------------------------------------
.option num_threads=1

* supply and inputs
* code 16, 0, 15, 31, then 16 with PG high, then 16 with PG and BOI high,
* 100 us each; the divider settles in tens of microseconds through its
* lumped end capacitance
vsup vsup 0 pwl(0 0 5u {vdd})
rsup vsup vstore 1k
ven en 0 pwl(0 0 5u {vdd})
vt4 t4 0 pwl(0 0 5u {vdd} 100u {vdd} 100.01u 0 300u 0 300.01u {vdd})
vtl tl 0 pwl(0 0 200u 0 200.01u {vdd} 400u {vdd} 400.01u 0)
vpg pgs 0 pwl(0 0 400u 0 400.01u {vdd})
rt4 t4 trim4 10k
rt0 tl trim0 10k
rt1 tl trim1 10k
rt2 tl trim2 10k
rt3 tl trim3 10k
rpg pgs pg 10k
vboi bois 0 pwl(0 0 500u 0 500.01u {vdd})
rboi bois boi 10k

xdiv vstore 0 en pg boi trim0 trim1 trim2 trim3 trim4 vsense vwarn anise_div
* comparator gates and wires
cload vsense 0 30f
cwarn vwarn 0 30f

.tran 200n 600u
.control
set num_threads=1
run
meas tran v16 avg v(vsense) from=90u to=99u
meas tran v0 avg v(vsense) from=190u to=199u
meas tran v15 avg v(vsense) from=290u to=299u
meas tran v31 avg v(vsense) from=390u to=399u
meas tran v16pg avg v(vsense) from=490u to=499u
meas tran vw16 avg v(vwarn) from=490u to=499u
meas tran vr16 avg v(vwarn) from=590u to=599u
meas tran idiv avg i(vsup) from=90u to=99u
meas tran vs avg v(vstore) from=90u to=99u
let gain16 = vs/v16
let gain0 = vs/v0
let gain15 = vs/v15
let gain31 = vs/v31
let range_up_pct = 100*(gain0/gain16 - 1)
let range_down_pct = 100*(gain31/gain16 - 1)
let step_pct = 100*(gain15/gain16 - 1)
let hyst_pct = 100*(1 - (vs/v16pg)/gain16)
let idiv_na = -1e9*idiv
* warning level and release as multiples of the rising threshold
let warn_ratio = (vs/vw16)/gain16
let release_ratio = (vs/vr16)/gain16
print gain16 gain0 gain15 gain31 range_up_pct range_down_pct step_pct hyst_pct idiv_na warn_ratio release_ratio
.endc
.end
