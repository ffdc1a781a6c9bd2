* ----------------------------------------------------------------------------
* iref.sp: current reference started by EN at a static supply
* ----------------------------------------------------------------------------
.option num_threads=1
.option method=gear

* supply ramped in 5 us with EN low; EN rises at 60 us
vsup vstore 0 pwl(0 0 5u {vdd})
ven  enx 0 pwl(0 0 60u 0 60.01u {vdd})
ren  enx en 10k
xref vstore 0 en vbp vbn rdy anise_iref

* loads: the eight VBP copies of vref and cmp on their own supply, drains
* held at 0.6 V, and the wires of the core
vld  vld 0 pwl(0 0 5u {vdd})
vmid vmid 0 0.6
xc1  vmid vbp vld vld sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2  vmid vbp vld vld sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3  vmid vbp vld vld sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4  vmid vbp vld vld sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5  vmid vbp vld vld sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc6  vmid vbp vld vld sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc7  vmid vbp vld vld sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc8  vmid vbp vld vld sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbp  vbp 0 30f
cbn  vbn 0 30f
crdy rdy 0 35f

* I0 is read from the unit diode itself; a copy would add its own mismatch.
.save v(vstore) v(vbp) v(vbn) v(rdy) v(xref.hr) i(vsup) i(vld)
.save @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
.tran 0.2u 440u uic
.control
set num_threads=1
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i0 find iunit at=435u
meas tran isup avg i(vsup) from=390u to=435u
meas tran iload avg i(vld) from=390u to=435u
meas tran ioff avg i(vsup) from=40u to=58u
meas tran ipeak max iunit from=60u to=435u
meas tran hr find v(xref.hr) at=435u
meas tran vs find v(vstore) at=435u
meas tran rdy_end find v(rdy) at=435u
let lo1 = 0.99 * i0
let hi1 = 1.01 * i0
let lo10 = 0.9 * i0
let hi10 = 1.1 * i0
meas tran tlo1 when iunit=lo1 cross=last
meas tran thi1 when iunit=hi1 cross=last
meas tran tlo10 when iunit=lo10 cross=last
meas tran thi10 when iunit=hi10 cross=last

let i0_na = 1e9 * i0
let iq_na = -1e9 * isup
let copies_na = -1e9 * iload / 8
let ioff_na = -1e9 * ioff
let peak_ratio = ipeak / i0
let settle1_us = 1e6 * max(tlo1, thi1) - 60
let settle10_us = 1e6 * max(tlo10, thi10) - 60
let hr_drop_mv = 1e3 * (vs - hr)
let rdy_ok = rdy_end gt 0.5 * vs
print i0_na iq_na copies_na ioff_na peak_ratio settle1_us settle10_us hr_drop_mv rdy_ok

* RDY time only where RDY rose, so a die that never gets ready still counts
let rdy_half = 0.5 * vs
if rdy_ok
  meas tran trdy when v(rdy)=rdy_half rise=1 td=60u
  let rdy_us = 1e6 * trdy - 60
  print rdy_us
end
.endc
.end
