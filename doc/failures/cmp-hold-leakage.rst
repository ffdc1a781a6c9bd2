Comparator hold that lit the input pair's well
==============================================

The first fix of the comparator's hold polarity pulled the first-stage node
to VSTORE through a pfet gated by RDY. With EN low the tail is off and the
input pair's well (its bulk is on the tail) floats, so M1's drain junction
was forward-biased into that well and current ran on through M2 and the mirror
diode. The sign-off run measured 0.7 to 3.4 uA with EN low at ff, 70 C,
against 0.35 nA before.

The hold device now takes its source and bulk from the tail, so it steers the
tail current into the first-stage node while RDY is low and carries nothing
with EN low. The EN-low bench at ff gave 0.20 to 0.36 nA at 1.2, 1.5 and
1.95 V, and the wake case that had shown the 0.2 us PG pulse gave no edge.
