PG above VSTORE at its rising edges
===================================

In the harvest record at tt, PG rose up to 69.0 mV above VSTORE at every
rising edge and fell 57.8 mV below ground at some falling edges. In the wake
case at 1.95 V the rising edge put PG 108 mV above VSTORE, outside the rail
check. The record showed PG alternating about VSTORE from one time step to
the next for several steps after the edge, while CMPO and RDY moved smoothly.

The same harvest deck with Gear gave 11.6 to 14.4 mV above VSTORE at the rising
edges and 5.6 mV below ground at the falling ones, a single overshoot that
decays in 0.3 us. Run to the first rising edge with a 20 ns maximum step, Gear
gave 1.05 mV and the trapezoidal rule 0.03 mV, with the same 5.9 mV dip of
VSTORE in both. The overshoot is therefore an artefact of the integration at
the bench's 0.5 us step, and most of it is the trapezoidal rule's ringing.
Every run now uses Gear, set in ``signoff/anise.toml``. Edge overshoots below
a few millivolts are read only from runs with a fine maximum step.
