* ----------------------------------------------------------------------------
* iref_margin.sp: start-up pull-downs against their stacks, settled loop
* ----------------------------------------------------------------------------
.option num_threads=1
.option method=gear

vsup vstore 0 pwl(0 0 5u {vdd})
ven  enx 0 pwl(0 0 20u 0 20.01u {vdd})
ren  enx en 10k
xref vstore 0 en vbp vbn rdy anise_iref
cbp  vbp 0 270f
cbn  vbn 0 30f
crdy rdy 0 35f

* Copies of the start-up devices on the settled VBN and on VSTORE, each
* drain held at 0.3 V. The flag pull-down MNU must beat the flag stack, and
* the sink MSK1-2 must beat the injection stack, or start-up never ends.
vprobe probe 0 0.3
xmnu  pnu vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
vnu   probe pnu 0
xmsk1 psk vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsk2 psk vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsk   probe psk 0
xtl1  t1 0 vstore vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl2  t2 0 t1 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl3  t3 0 t2 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl4  t4 0 t3 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl5  t5 0 t4 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl6  t6 0 t5 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl7  t7 0 t6 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl8  ptl 0 t7 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vtl   ptl probe 0
xsl1  s1 0 vstore vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl2  s2 0 s1 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl3  s3 0 s2 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl4  s4 0 s3 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl5  s5 0 s4 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl6  psl 0 s5 vstore sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vsl   psl probe 0

.save v(vbn) i(vnu) i(vsk) i(vtl) i(vsl)
.tran 0.5u 300u uic
.control
set num_threads=1
run
meas tran inu find i(vnu) at=295u
meas tran isk find i(vsk) at=295u
meas tran itl find i(vtl) at=295u
meas tran isl find i(vsl) at=295u
let flag_stack_na = 1e9 * itl
let flag_margin = inu / itl
let inject_stack_na = 1e9 * isl
let sink_margin = isk / isl
print flag_stack_na flag_margin inject_stack_na sink_margin
.endc
.end
