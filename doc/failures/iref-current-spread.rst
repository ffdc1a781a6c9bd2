Spread of the unit current
==========================

The quiescent current of the macro spread from 74.7 to 144.3 nA over the ten
mismatch samples at tt, because I0 spread by about 2 to 1. Each loop device's
threshold was raised by 1 mV in a nominal run and the shift of I0 was weighed
with that device's drawn sigma from the kit's mismatch law. The first loop gave
one sigma of 21.7 %, led by the pfet pair MP1 and MP2 (13.0 % and 10.1 %) and
the diode MN1 (10.0 %). The K=8 pair dropped only 75 mV, and the self-cascode
near weak inversion turned each millivolt of it into 4.8 % of I0.

The density ratio is now 64: MN2 is 32 units of MN1 and MP2 is two units, so
MN1 runs at 2 I0. The self-cascode is 3 diode and 10 triode units of W=0.42,
L=8.71, which lifts it toward moderate inversion, and MP3 is two units so that
its gate node charges in time. Block bench ``iref_spread`` (``signoff sim
benches/blocks/blocks.toml iref_spread --corner tt``) now gives one sigma of
5.86 %, with MN1 at 3.56 %, MP2 at 2.78 %, MP1 at 2.50 % and the diode half at
2.14 %. One hundred mismatch samples of block bench ``iref`` at tt give 4.33 to
6.25 nA with a sigma of 6.08 %. The quiescent current of the macro is 98.7 to
120.2 nA over the ten samples of the ``iq`` row at tt.

The sensitivity and the temperature slope move together in this loop. I0 at tt
is now 4.88, 5.35 and 6.06 nA at 0, 27 and 70 C (16.8 pA/K), where the first
loop gave 4.56, 5.34 and 6.40 nA (26.2 pA/K). The new slope is close to a
current proportional to absolute temperature (17.8 pA/K at 5.35 nA), for which
anise_vref's ratios were set. Of the loops tried with K from 16 to 64 and 1 to
3 diode units, the steepest gave 20.8 pA/K with a sigma of 10.3 %, and K=8 in
units gave 31 pA/K with 36 %. The loop draws two unit currents more than
before, 29.8 nA at tt in the block bench.
