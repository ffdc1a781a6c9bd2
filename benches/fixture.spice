* ----------------------------------------------------------------------------
* fixture.spice: source impedances and loads around the macro
* ----------------------------------------------------------------------------
* The deck defines the supply source vsrc and the EN source node enx, and may
* override code and load_cap. TRIM bits are tied to VSTORE or VSS, as on a die.
* PG and BOI each drive a CMOS input and load_cap, the two ends of the
* datasheet's load: 2 pF, or 0 for the CMOS input alone.

.param code = 16
.param load_cap = 2p
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

* supply impedance and the macro's decoupling share of the store
rsrc   vsrc   vstore  100
cdec   vstore 0       10p

* enable and trim through 10k
ren    enx    en      10k
etrim0 t0x 0 vstore 0 {bit0}
etrim1 t1x 0 vstore 0 {bit1}
etrim2 t2x 0 vstore 0 {bit2}
etrim3 t3x 0 vstore 0 {bit3}
etrim4 t4x 0 vstore 0 {bit4}
rtrim0 t0x trim0 10k
rtrim1 t1x trim1 10k
rtrim2 t2x trim2 10k
rtrim3 t3x trim3 10k
rtrim4 t4x trim4 10k

xdut vstore 0 en trim0 trim1 trim2 trim3 trim4 pg boi anise

* PG load
xpgn pgin pg 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgp pgin pg vstore vstore sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpg  pg 0 {load_cap}

* BOI load, the same as PG's
xboin boiin boi 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboip boiin boi vstore vstore sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cboi  boi 0 {load_cap}
