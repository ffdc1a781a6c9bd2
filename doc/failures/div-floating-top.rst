Solver overflow in the divider with EN low
==========================================

With EN low the power-down switch opens the top of the divider, and the
string was held only through its 50 Mohm to VSS. The EN-low bench at ff,
70 C stopped in 5 of 40 runs with "out of range for ^" in the kit resistor's
body, the same overflow as at the hysteresis tap. An nfet (W=0.42, L=0.5)
gated by the EN complement now holds the top node at VSS while EN is low,
so no node of the string floats. The EN-low current at ff stayed at 0.20 to
0.36 nA and the divider's ratio with EN high is unchanged (2.889 at tt).
