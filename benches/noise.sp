* ----------------------------------------------------------------------------
* noise.sp: chatter estimate at the comparator's trip point
* ----------------------------------------------------------------------------
* An estimate from .noise: ngspice devices are silent in transient. The kit's
* res_xhigh_po is a behavioural resistor and makes no noise in .noise (2.6 uV
* at the tap against 0.2 mV of kT/C), so the divider's thermal noise is
* added from the tap impedance: a passive network gives 4kT Re Z at a port.
.option num_threads=1

* core alone with the rising tap held, so there is one DC solution
vst  vstore 0 dc 1.3 ac 1
vpg  pg 0 0
vboi boi 0 0
xcore vstore 0 vstore 0 0 0 0 vstore pg boi rdy cmpo warno anise_core
* tap impedance probe and the die temperature
iz   0 xcore.vsense dc 0 ac 0
btemp tdie 0 v = temper

* Divider nodes at code 16 on the rising tap, from the segment lengths at
* 1.3 V. The kit's res_xhigh_po has a false solution hundreds of volts away,
* so every operating point starts next to the true one and the taps that it
* finds are checked against the rails by noise_post.py. The core is the
* extracted flat netlist, so its divider nodes are named xdiv_nt and so on.
.param vguess = 1.3
.nodeset v(xcore.xdiv_nt)={1.0*vguess}     v(xcore.xdiv_n1)={0.98757*vguess}
.nodeset v(xcore.xdiv_n2)={0.96264*vguess} v(xcore.xdiv_n3)={0.91269*vguess}
.nodeset v(xcore.xdiv_n4)={0.81272*vguess} v(xcore.xdiv_n5)={0.81272*vguess}
.nodeset v(xcore.vsense)={0.34696*vguess}  v(xcore.xdiv_nh)=0
.nodeset v(xcore.xdiv_vp)={0.32614*vguess}  v(xcore.xdiv_vw)={0.30532*vguess}
.nodeset v(xcore.xdiv_vr)={0.30186*vguess}

.control
set num_threads=1
* trip point: VSENSE crosses VREF on a rising sweep
dc vst 1.0 1.6 1m
let tap_low = vecmin(v(xcore.vsense))
let tap_over = vecmax(v(xcore.vsense) - v(vstore))
meas dc vtrip when v(xcore.vsense)=v(xcore.vref) rise=1
let vt = vtrip
alter vst dc = vt
op
let vstore_rise = v(vstore)
let vsense_rise = v(xcore.vsense)
let vref_rise = v(xcore.vref)

* the same supply with the falling tap selected
setplot dc1
alter vpg dc = vt
op
let vstore_fall = v(vstore)
let vsense_fall = v(xcore.vsense)
let vref_fall = v(xcore.vref)
setplot dc1
alter vpg dc = 0

* divider thermal noise, 4kT Re Z integrated over frequency
alter vst ac = 0
alter iz ac = 1
ac dec 20 0.1 100g
let re = real(v(xcore.vsense))
let f = real(frequency)
let n = length(f)
let area = mean((f[1,n-1] - f[0,n-2]) * (re[1,n-1] + re[0,n-2]) / 2) * (n - 1)
let kelvin = op1.v(tdie) + 273.15
let rms_divider_mv = 1e3 * sqrt(4 * 1.380649e-23 * kelvin * area)
* plot names are numbered by ngspice, so the figure is kept as a variable
set divider = "$&rms_divider_mv"

alter iz ac = 0
alter vst ac = 1

* devices, referred to the comparator input
noise v(xcore.vsense, xcore.vref) vst dec 20 0.1 100meg
let rms_devices_mv = 1e3 * onoise_total
let vtrip = dc1.vt
let hyst_in_mv = 1e3 * (op2.vsense_fall - op1.vsense_rise)
let rms_divider_mv = $divider
let rms_in_mv = sqrt(rms_devices_mv^2 + rms_divider_mv^2)
let chatter_margin = hyst_in_mv / rms_in_mv
print vtrip hyst_in_mv rms_devices_mv rms_divider_mv rms_in_mv chatter_margin

* taps for the rail check
let tap_sweep_low = dc1.tap_low
let tap_sweep_over = dc1.tap_over
let vstore_rise = op1.vstore_rise
let vsense_rise = op1.vsense_rise
let vref_rise = op1.vref_rise
let vstore_fall = op2.vstore_fall
let vsense_fall = op2.vsense_fall
let vref_fall = op2.vref_fall
print tap_sweep_low tap_sweep_over vstore_rise vsense_rise vref_rise vstore_fall vsense_fall vref_fall
print tap_sweep_low tap_sweep_over vstore_rise vsense_rise vref_rise vstore_fall vsense_fall vref_fall > noise_taps.txt
.endc
.end
