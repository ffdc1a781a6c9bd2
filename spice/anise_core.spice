* ----------------------------------------------------------------------------
* anise_core.spice: reference, divider and comparator
* ----------------------------------------------------------------------------

.subckt anise_core VSTORE VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG RDY CMPO
xiref  VSTORE VSS EN VBP VBN RDY                                anise_iref
xvref  VSTORE VSS VBP VREF                                      anise_vref
xdiv   VSTORE VSS EN PG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSENSE    anise_div
xcmp   VSTORE VSS VBP VBN RDY VSENSE VREF CMPO                  anise_cmp
xwires VSS VBP VBN VREF VSENSE RDY CMPO PG                      anise_wires
.ends anise_core
