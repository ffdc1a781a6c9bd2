RDY delay shortened by the start-up current
===========================================

RDY is raised when the delay capacitor C1, charged by the I0 copy MPC, reaches
the trip voltage of MNT. After EN rises, the start-up device MS pulls VBP far
below its settled value for a few microseconds, and MPC copies that current into
C1 as soon as NSU releases the discharge device MND. At ff, 70 C and 1.95 V the
measured delay from the loop current at 90 % to RDY was 12.8 us (target 50 to
120 us). At ss, 0 C and 1.2 V the slower charge and the higher trip voltage gave
128 us, also outside the target. At tt it was 62 us.

The start-up pull on VBP is now bounded (see the note on start-up
overshoot), and C1 now trips an inverter at half of VSTORE. The block bench
``iref`` gives RDY 62 to 110 us after EN at the five crossings, 7 to 42 us
after the loop current is within 10 % of its final value.
