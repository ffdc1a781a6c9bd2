PG chatter from the tap switch's gate charge
============================================

After the tap switch's driver was slowed (see the note on the solver overflow
at the tap), one mismatch sample at tt gave a harvest record with a PG rise,
fall and rise within 3 us at 1.316 V, so ``cycles_ok`` was 0. The falling
gate of the tap switch MH couples charge onto the tap node NH, which pulls
VSENSE down for a moment just after PG has risen, while the comparator's
overdrive on a 0.4 V/ms ramp is only about a millivolt.

A dummy nfet of half the switch's width (W=0.5, L=0.15), with drain and source
on NH and its gate on PG, now takes the opposite charge. The same record of
that sample then gave seven clean cycles.
