Model thresholds set at the loop's fold
=======================================

In the state equation of the model, the low state s = σ((VSTORE − V_rise +
s·H)/w) ends where its slope runs away, at σ(1 − σ) = w/H, which lies a·H below
V_rise (a = 0.197 for w = H/20, 0.098 for w = H/50). Written directly from the
transistors' thresholds, V_rise and H would put the model's rising threshold
about 13 mV low at w = H/20 (H = 67 mV), with its hysteresis at 61 % of the
transistors'. The bench therefore derives V_rise and H from the static
thresholds through the fold, and a Python test checks both folds against the
thresholds they were built from.

The first cut used w = H/20. Before each rising edge the low state climbed
to σ = 0.053, and PG to 5 % of VSTORE, on the 0.1 V/ms ramp at tt. With
w = H/50 the low state reaches 2 % at the fold, and the rising threshold
agrees within 1.3 mV at tt (``signoff sim signoff/anise.toml model --corner
tt``).
