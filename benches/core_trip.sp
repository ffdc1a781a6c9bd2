* ----------------------------------------------------------------------------
* core_trip.sp: untrimmed trip point of the core alone
* ----------------------------------------------------------------------------
.option num_threads=1

* 0 to 0.9 V at 1 V/ms, then 0.9 to 1.5 V at 0.1 V/ms
vsrc  vsrc   0      pwl(0 0 0.9m 0.9 1.4m 0.9 7.4m 1.5)
rsrc  vsrc   vstore 100
cdec  vstore 0      10p

* code 16, PG low so the rising tap is selected, EN high
ren   vstore en     10k
rt4   vstore trim4  10k
rt3   0      trim3  10k
rt2   0      trim2  10k
rt1   0      trim1  10k
rt0   0      trim0  10k
rpg   0      pg     10k
rboi  0      boi    10k

xcore vstore 0 en trim0 trim1 trim2 trim3 trim4 pg boi rdy cmpo warno anise_core

* the buffers' gates on CMPO, WARNO and RDY
xip1  cmpox cmpo vstore vstore sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2  cmpox cmpo vstore vstore sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin1  cmpox cmpo 0      0      sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2  cmpox cmpo 0      0      sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp1  warnox warno vstore vstore sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp2  warnox warno vstore vstore sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn1  warnox warno 0      0      sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn2  warnox warno 0      0      sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp   rdyx  rdy  vstore vstore sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn   rdyx  rdy  0      0      sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save v(vstore) v(cmpo) v(rdy) v(xcore.vref) v(xcore.vsense)
.tran 2u 7.4m uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata core_trip.txt v(vstore) v(cmpo) v(rdy) v(xcore.vref) v(xcore.vsense)
.endc
.end
