* ----------------------------------------------------------------------------
* anise_wires.spice: estimated wire loads on the core's inter-block nets
* ----------------------------------------------------------------------------
* Metal 1 and 2 at about 0.1 fF/um to substrate over a core of roughly
* 250 um by 250 um; dropped once the core is drawn and extracted.

.subckt anise_wires VSS VBP VBN VREF VSENSE VWARN RDY CMPO WARNO PG BOI
* bias lines run to every cell
cvbp    VBP     VSS  30f
cvbn    VBN     VSS  30f
* reference and sense to the comparator
cvref   VREF    VSS  15f
cvsense VSENSE  VSS  15f
cvwarn  VWARN   VSS  15f
* logic
crdy    RDY     VSS  25f
ccmpo   CMPO    VSS  10f
cwarno  WARNO   VSS  10f
cpg     PG      VSS  20f
cboi    BOI     VSS  20f
.ends anise_wires
