* ----------------------------------------------------------------------------
* anise_core.spice: reference, divider and both comparators
* ----------------------------------------------------------------------------

.subckt anise_core VSTORE VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG BOI RDY CMPO WARNO
xiref  VSTORE VSS EN VBP VBN RDY                                         anise_iref
xvref  VSTORE VSS VBP VREF                                               anise_vref
xdiv   VSTORE VSS EN PG BOI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSENSE VWARN   anise_div
xcmp   VSTORE VSS VBP VBN RDY VSENSE VREF CMPO                           anise_cmp
xwcmp  VSTORE VSS VBP VBN RDY VREF VWARN WARNO                           anise_boicmp
xwires VSS VBP VBN VREF VSENSE VWARN RDY CMPO WARNO PG BOI               anise_wires
.ends anise_core
