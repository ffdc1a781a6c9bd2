PMOS Bias Copies Do Not Scale With Width
========================================

The first anise_cmp schematic made the tail as one pfet_01v8 of W=4 L=4 and the
second-stage load as one of W=2 L=4, both gated by VBP, to copy four and two
times the unit current I0 of the W=1 L=4 bias device. The block testbench
measured a quiescent current of 10.9 nA at tt, 27 C and 1.5 V, against about
30 nA expected.

A W=4 L=4 device beside the unit device, at the same gate voltage and a drain
at 0.7 V, carried 6.15 nA against 5.02 nA in the unit. The pfet_01v8 model has
a strong narrow-width effect at these sizes, so current per micron of width is
far higher at W=1 than at W=4, and a width multiple of the unit is not a current
multiple in subthreshold.

Both devices are now the unit device itself, repeated with the kit's mult
(M7 mult=4, M6 mult=2). The quiescent current is 30.1 nA at tt, 29.6 nA at ss
and 30.7 nA at ff with ideal 5 nA bias.
