RDY high at low supply
======================

RDY was first formed from the delay capacitor and the dead-loop detector alone.
On a sag of VSTORE to 0.3 V and back, RDY stayed high from 0.5 V upwards: the
loop does not die on a falling supply but slides into triode (VBP near VSS,
1.8 nA at 0.9 V), so the detector saw a running loop and the delay capacitor
kept its charge. With VBP near VSS the comparator's PMOS load is fully on, so a
high RDY would let PG follow it.

A replica of MN2 (7/8 of its width, drain held high) now compares the current
that MN2 would carry in saturation with the loop's own I0. Once MN2 nears
triode the replica wins and HL rises, which discharges the delay capacitor and
forces RDY low. The comparison rests on VT and on mirror ratios, so it trips at
VBP of 0.115 to 0.125 V at every crossing, which is VSTORE of 0.85 to 1.01 V on
a falling supply. An NMOS with its gate at VBP, tried first, tripped at VBP of
0.04 to 0.30 V over the corners.
