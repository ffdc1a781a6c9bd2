* ----------------------------------------------------------------------------
* iref_inrush.sp: supply charge drawn by the macro on enable
* ----------------------------------------------------------------------------
.option num_threads=1
.option method=gear
.include spice/anise_wires.spice
.include spice/anise_core.spice
.include spice/anise.spice
.include benches/fixture.spice
.param code = 16

* ramp to vdd with EN low, hold, then EN at 1 ms
vsrc vsrc 0 pwl(0 0 0.5m {vdd})
ven  enctl 0 pwl(0 0 1m 0 1.00001m 1)
ben  enx 0 v = v(vstore) * v(enctl)

.save all i(vsrc)
.save v(xdut.xcore.vbp) v(xdut.xcore.vbn) v(xdut.xcore.vref) v(xdut.xcore.vsense)
.save v(xdut.xcore.xiref.nsu) v(xdut.xcore.xiref.vc) v(xdut.xcore.xiref.hr)
.tran 0.2u 1.5m uic
.control
set num_threads=1
run

* excess charge over EN + 450 us, against the current of the last 50 us
meas tran isettle avg i(vsrc) from=1.45m to=1.5m
meas tran qtotal integ i(vsrc) from=1m to=1.45m
meas tran ipeak min i(vsrc) from=1m to=1.45m
meas tran trdy when v(xdut.rdy)=0.6 rise=1 td=1m
let q_enable_pc = -1e12 * (qtotal - isettle * 0.45m)
let i_settle_na = -1e9 * isettle
let i_peak_ua = -1e6 * ipeak
let rdy_us = 1e6 * (trdy - 1m)
* VREF settling is judged on the record up to 3 us before RDY, because the
* RDY and PG edges couple into VREF.
let tpre = trdy - 3u
meas tran vref_pre find v(xdut.xcore.vref) at=tpre
let before = time lt tpre
let vref_err = (abs(v(xdut.xcore.vref) - vref_pre) - 0.01 * vref_pre) * before - (1 - before)
meas tran tvref when vref_err=0 cross=last
let vref_settle_us = 1e6 * (tvref - 1m)
let rdy_margin_us = rdy_us - vref_settle_us
let pg_final_pct = 100 * v(pg)[length(v(pg)) - 1] / v(vstore)[length(v(vstore)) - 1]

* every saved node within the rails
let over = 0
let under = 0
foreach node pg xdut.rdy xdut.cmpo xdut.xcore.vbp xdut.xcore.vbn xdut.xcore.vref xdut.xcore.vsense xdut.xcore.xiref.nsu xdut.xcore.xiref.vc xdut.xcore.xiref.hr
  let high = vecmax(v($node) - v(vstore))
  let low = vecmin(v($node))
  if high gt over
    let over = high
  end
  if low lt under
    let under = low
  end
end
let rails_ok = (over lt 0.1) * (under gt -0.1)
let die_mark = @m.xdut.xcore.xcmp.xm1a.msky130_fd_pr__pfet_01v8_lvt[delvto]
print q_enable_pc i_settle_na i_peak_ua rdy_us vref_settle_us rdy_margin_us pg_final_pct rails_ok die_mark
.endc
.end
