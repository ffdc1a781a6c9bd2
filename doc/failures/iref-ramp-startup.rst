Start-up on a slow supply ramp
==============================

With EN tied to VSTORE and VSTORE ramped from 0 to 1.5 V at 1 V/ms (tt, 27 C),
the first loop did not start. At the end of the ramp the unit nfet load carried
47 pA instead of 5.5 nA, and RDY stayed low. The same cell started within 1 us
when EN rose at a static VSTORE.

The loop is regenerative at low current (an open-loop gain of 1.6 to 2.3 was
measured below 1 nA), but its nodes carried about 1 pF and its gm at tens of
picoamperes is tens of picosiemens, so it grows over tens of milliseconds. The
start-up detector compared an I0 copy against another I0 copy, which cannot
tell a loop at 50 pA from one at 5 nA.

The self-cascode was shrunk to W=0.42 (about a quarter of the gate area), and
the detector node NSU now has three pull-ups: an I0 copy through a 6-stack
limiter, a trickle of 1.3 to 11 nA from a 40-device stack with its gates at
VSS, and a MIM capacitor to VSTORE that arms it on power-up ramps. MNU pulls
NSU down with 16 times the unit W/L, so NSU falls only once the loop carries
more than about a quarter of I0. The harvest bench at tt, which sags the store
to 0.3 V and recharges it at 0.4 V/ms, then gave a normal PG rise after the
recharge. Before the trickle stack was added, the loop stayed at tens of
picoamperes until VSTORE reached 1.1 V on that bench.
