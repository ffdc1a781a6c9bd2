Start-up overshoot and a slow settling tail
===========================================

The first start-up pulled VBP down through an NMOS gated by the detector
node. When EN rose at tt, 1.5 V, the loop current peaked at 230 nA and then
took 160 us to come within 1 % of 5.4 nA, and the RDY delay capacitor was
charged by the overshoot, so RDY rose after 37 us, before the bias had
settled.

The pull on VBP is now a x4 mirror of a current that a 6-stack limiter sets
(8.6 nA at ss, 0 C, 1.2 V to 72 nA at ff, 70 C, 1.95 V) and that only flows
while NSU is high. The peak fell to 27 nA, the current is within 10 % after 43
to 74 us over the five crossings of the block bench, and RDY rises after 65 to
100 us.
