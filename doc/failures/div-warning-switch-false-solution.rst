False Divider Solutions at the Warning Tap Switches
===================================================

With the warning taps in the divider, three runs of the sign-off jumped to a
false solution of the kit's res_xhigh_po at an edge that switches the taps:
ff sample 3 of the boi bench at PG's fall on the 0.1 V/ms ramp (VSENSE at
-1.9 kV), ss sample 10 of the ramp bench on its 1 V/ms fall (VREF at 7.4 V),
and the nominal ss die's harvest record (RDY at 1.49 V with VSTORE at
1.38 V). Each such run gives no figure, so the rows that it feeds errored.

The warning tap switches took their gates from PG and BOI themselves, whose
edges are fast, as the hysteresis switch once did (note "Solver overflow in
the kit resistor at the hysteresis tap"). They now take them from slow
copies, PGD and BOID, made by L=2 inverters from PGB and BOIB. The three runs
then completed.

The ``.ci/run`` of that netlist still found one: ss sample 5 of every bench
that runs the 0.1 V/ms threshold ramp (trim and wake) jumped to VSENSE =
-1.6 kV at 6.57 ms, where VSTORE passes BOI's release near 1.42 V, so nine
rows errored there. With the relative tolerance at 5e-5 in place of 1e-4 the
trim bench completes in all ten ss samples, that sample included (``signoff
sim signoff/anise.toml trim --corner ss --samples 10``, 2026-12-24). Every
configuration now runs at 5e-5.
