* ----------------------------------------------------------------------------
* model_fixture.spice: source impedances and loads around the model
* ----------------------------------------------------------------------------
* The deck defines the supply source vsrc, the EN source node enx and the
* model card anise_die, as in fixture.spice for the transistors.

* supply impedance and the macro's decoupling share of the store
rsrc   vsrc   vstore  100
cdec   vstore 0       10p

* enable through 10k
ren    enx    en      10k

ndut vstore 0 en pg boi anise_die

* PG load: a CMOS input and 2 pF
xpgn pgin pg 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgp pgin pg vstore vstore sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpg  pg 0 2p

* BOI load, the same as PG's
xboin boiin boi 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboip boiin boi vstore vstore sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cboi  boi 0 2p
