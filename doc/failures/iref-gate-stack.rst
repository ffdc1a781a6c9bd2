Triode resistor biased from a two-diode stack
=============================================

The first loop set the gate of the triode resistor from a stack of two
diode-connected nfet_01v8 (W=1, L=4) fed by an I0 copy. The loop had a stable
state at zero current as well as the intended one, and a 2 us kick of 50 nA did
not start it at 0 C or 27 C. Where it did start (70 C) it ran at 50 to 90 nA
instead of 5 nA, because the resistor was far in strong inversion. The stack also
needed about 1.05 V at ss, 0 C, which leaves too little for its pfet mirror at
VSTORE = 1.2 V.

The resistor is now the triode half of a self-cascode whose diode half (MD1,
MD2) sits on top of it at node NS, so both share the gate NG and run in moderate
inversion. The current then follows the specific current of the chain
(mobility times VT squared) instead of a threshold voltage, and it measured
5.5 nA at tt, 5.2 nA at ss and 7.3 nA at ff.
