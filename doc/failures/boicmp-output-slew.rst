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
Miller delay, and then to W=1 L=0.5, which keeps its gate area and matches its
current density to the mirror's (below). BOI now rises 4.1 to 5.2 us after the
crossing at ss, over the same ten samples.

At W=0.5 L=1 the second-stage device ran at four times the mirror's current
density, so the first stage balanced about 57 mV away from its mirror voltage
at 70 C. With the first stage's lower gain at ff this left a systematic
offset of 4.8 mV at the input, which put the nominal ff die's warning level at
1.403 V and one sample at 1.449 V against the 1.46 V limit. At W=1 L=0.5 the
nominal ff offset is 2.7 mV and the ff samples lie between 1.380 and 1.438 V.
