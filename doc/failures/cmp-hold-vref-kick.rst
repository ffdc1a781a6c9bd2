Comparator hold that kicked VREF at RDY
======================================

The comparator's first-stage hold (M10, a pfet from the tail to the
first-stage node, gated by RDY) steered the whole tail current into that node
until RDY rose. The tail then sat near the first-stage node, far below its
working level, and jumped by about 0.5 V when RDY released the pair. Through
the gate capacitance of the input pair the jump moved VREF by 15 mV (3.4 %)
at 1.5 V and by about 30 mV at 1.95 V, so on the 10 us supply ramp of the
start-up bench VREF left its 1 % band just after RDY rose
(``rdy_after_vref_us`` of -0.40 to -5.3 us at tt, 1.2 to 1.95 V).

The hold was there so that the release could not start from a low first
stage, which had let PG pulse for 0.2 us in one ss sample. Without any
first-stage hold the node follows the inputs while RDY is low, and only the
output is held low (M11). RDY then releases an output whose first stage
already holds the decision on a settled VREF. The start-up bench now gives an
RDY lead of 15.9 to 55.1 us at tt, ss and ff (nominal dies), and the largest
VREF deviation after RDY, 1.3 % at ff and 1.95 V, comes from the PG edge and
the tap switch, after the decision.
