* ----------------------------------------------------------------------------
* anise.spice: the ANISE power-good monitor macro
* ----------------------------------------------------------------------------

.subckt anise VSTORE VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG
xcore  VSTORE VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG RDY CMPO  anise_core
xbuf   VSTORE VSS EN RDY CMPO PG                                anise_buf
.ends anise
