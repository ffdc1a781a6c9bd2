Solver overflow in the kit resistor at the hysteresis tap
=========================================================

In the sign-off run with ten mismatch samples, one sample at ff (sample 6)
stopped every command bench in its trim ramp. ngspice reported
"2.83959e+154, 2 out of range for ^" in the body of the lower-leg res_xhigh_po
when PG rose and the tap switch opened. The kit's resistor body is a
behavioural expression with a square of its own voltage, and one Newton
iteration on the fast tap edge took that voltage far out of range.

The inverter that drives the tap switch from PG now has L=2 instead of 0.5, so
its edge is slower. The same trim deck of that sample then ran without the
error. Whether other samples still meet it is shown by the next sign-off run;
a run that meets it fails its row, as every ngspice error does.
