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
tell a loop at 50 pA from one at 5 nA. The harvest bench showed the same trap
after the store had sagged to 0.3 V: on a 0.4 V/ms recharge the loop stayed at
tens of picoamperes until VSTORE reached 1.1 V, and PG rose at 1.39 V.

The self-cascode was shrunk to W=0.42 (about a quarter of the gate area). The
detector node NSU is now pulled up by an 8-stack of L=20 devices with their
gates at VSS (about 6 to 55 nA) while RDY is low, and by a MIM capacitor to
VSTORE on power-up ramps, and pulled down by MNU at about 36 times the unit
W/L. NSU therefore falls only once the loop carries more than about a tenth of
I0, whatever its history. The harvest bench at tt then gave a normal PG rise
after the recharge, and the block bench ``iref_rearm`` raises RDY at 0.94 to
1.12 V after the sag at the five crossings.
