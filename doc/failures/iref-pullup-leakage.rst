Start-up pull-up from an always-on device
=========================================

The first start-up branch held its turn-off node high with a weak always-on
pull-up and pulled it low with a copy of the loop current. No kit device gave a
usable pull-up current. A pfet_01v8_lvt (W=1, L=0.35) with its gate at VSTORE
leaked 12 pA at ss, 0 C and 1.2 V but 267 nA at ff, 70 C and 1.95 V, so it
either lost to the junction leakage of the pull-down at ss or overpowered the
pull-down copy at ff. A pfet_01v8 with its gate at VSS is in strong inversion and
carried 244 nA at W=0.42, L=20 (tt, 1.5 V), which would need several
millimetres of channel to come down to 1 nA.

The next cut took the pull-up's source from VBP and its gate from VBN. It
failed on slow supply ramps, which the note on ramp start-up describes, and
the final cell uses a trickle stack of 40 devices instead (see that note).
