Warning Comparator Too Slow on a Fast Discharge
===============================================

Once the warning comparator had its larger matched devices (note on its
offset), BOI rose 5.9 to 7.7 us after its tap crossed VREF on a 15 V/ms
discharge at ss and 0 C (ten samples, schematic core, three load units and a
W=1 L=1 second-stage device), against the 6 us that the lead over a fast PG
needs. The record showed about 3.8 us before the second stage moved and 3 us
for the load to lift its output and the BOI buffer's four L=1 Schmitt gates,
about 30 fF, to the buffer's threshold. A fourth load unit gave 5.3 to 7.1 us
and raised the worst quiescent current at tt to 150.3 nA.

The second stage now drives only a small inverter (NMOS L=0.5, PMOS L=1),
whose low threshold it reaches in about 0.3 us, and a second inverter
restores the polarity and drives the buffer. The load is back to two units.
The second-stage device went from W=1 L=1 to W=0.5 L=1, which saved 0.5 us of
Miller delay. On the schematic core BOI then rose 3.9 to 5.1 us after the
crossing at ss, over the same ten samples.

At W=0.5 L=1 the second-stage device ran at four times the mirror's current
density, which left a systematic offset of 4.8 mV at ff and 70 C and put one
ff sample's warning level at 1.449 V against the 1.46 V limit. It is now
W=0.5 L=0.5, at twice the mirror's density. W=1 L=0.5 matched it exactly
(2.7 mV at ff) but did not fit the drawn cell.

The extracted core is slower. Ten samples at ss gave 6.14 to 7.46 us with the
drawn cell, 5.54 to 7.34 us with a third tail unit and 4.98 to 6.60 us with a
third tail and a third load unit, the last two in the extracted netlist with
the units added by hand (``signoff sim`` on a scratch configuration). The two
extra units would add about 10 nA of static current and still miss the 6 us
budget, so neither was kept. The records show the comparator switching only
once its tap is 18 to 25 mV below VREF, because VREF droops by about 25 mV
during the fall and cuts the differential slope from 4.4 to about 3 mV/us, so
the integrating first stage takes several microseconds to answer. The
reference's hold against a slewing supply is left to the fast fall of PG.
The row ``boi_delay_15vms`` stays in ``signoff/pending`` with its figures:
5.59 to 7.41 us, nine of ten samples over 6 us at ss in the sign-off run of this landing.

