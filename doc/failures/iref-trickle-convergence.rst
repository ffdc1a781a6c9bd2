Always-on trickle stack and time-step failures
==============================================

A first fix of the low-current trap used an always-on trickle of 40 and then
20 series pfet_01v8 (W=0.42, L=20, gates at VSS) on the detector node. The
sign-off run with ten mismatch samples at each corner then lost 9 of 90 runs
of the EN-low bench and single runs of the ramp, trim, glitch, wake and
quiescent-current benches, with ngspice stopping on "timestep too small" at the
stack's inner nodes (pt5 to pt13). The 20-stack also drew 39 nA at ff, 70 C and
1.95 V, and with the x4 pull-down of that cut the start-up oscillated there.

The trickle was replaced by an 8-stack that is switched in by RDY low at its
bottom end, so its inner nodes sit at VSTORE when it is off, and the pull-down
was raised to W/L 16/1. The current reference then settles without ringing at
the five crossings of the block bench.
