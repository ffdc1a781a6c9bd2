* ----------------------------------------------------------------------------
* anise.spice: the ANISE power-good monitor macro
* ----------------------------------------------------------------------------

.subckt anise VSTORE VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG BOI
xcore  VSTORE VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG BOI RDY CMPO WARNO  anise_core
xbuf   VSTORE VSS EN RDY CMPO PG                                          anise_buf

* The BOI buffer is the PG buffer with PG in EN's place: PG is already
* gated by EN and RDY, so BOI = PG and EN and RDY and below the warning level.
xboi   VSTORE VSS PG RDY WARNO BOI                                        anise_buf
.ends anise
