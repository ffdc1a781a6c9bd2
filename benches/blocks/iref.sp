* ----------------------------------------------------------------------------
* iref.sp: current reference started by EN at a static supply
* ----------------------------------------------------------------------------
.option num_threads=1

vsup vstore 0 {vdd}
ven  enx 0 pwl(0 0 50u 0 50.01u {vdd})
ren  enx en 10k
xref vstore 0 en vbp vbn rdy anise_iref

* unit NMOS load with its drain held at 0.6 V
vmid vmid 0 0.6
xld  vmid vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vref and comparator gates and wire on the bias lines, RDY's two inputs
cbp  vbp 0 100f
cbn  vbn 0 100f
crdy rdy 0 10f

* The load's drain current is read from the device: i(v) of its source
* included junction currents of several nanoamperes at ss, 0 C.
.save all @m.xld.msky130_fd_pr__nfet_01v8[id]
.tran 0.5u 1m
.control
set num_threads=1
run
let iload = @m.xld.msky130_fd_pr__nfet_01v8[id]
meas tran i0 find iload at=0.99m
meas tran isup avg i(vsup) from=0.9m to=0.99m
meas tran ioff avg i(vsup) from=20u to=45u
meas tran trdy when v(rdy)=0.6 rise=1
let ilo = 0.9 * i0
let ihi = 1.1 * i0
meas tran tlo when iload=ilo cross=last
meas tran thi when iload=ihi cross=last
let i0_na = 1e9 * i0
let iq_na = -1e9 * isup - i0_na
let ioff_na = -1e9 * ioff
let rdy_us = 1e6 * trdy - 50
let settle10_us = 1e6 * max(tlo, thi) - 50
print i0_na iq_na ioff_na rdy_us settle10_us
.endc
.end
