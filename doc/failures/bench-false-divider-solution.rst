Runs that visited a false solution of the divider
=================================================

The kit's res_xhigh_po body is a behavioural resistor whose value turns
negative once its own voltage passes roughly 800 V on the shortest trim
segment and 20 kV on the sense legs, so the divider has false solutions far
outside the rails. On the first transistor-level cut, the wake case at a
static 1.95 V with EN low, started from its DC operating point, put VSENSE
at -20.6 kV and VSTORE at 1.7 V (ss, sample 8), and every bench of tt sample
7 stopped in the operating point at VSTORE = 0 V on "1.33505e+274, 2 out of
range for ^" in the body of the lower-leg resistor.

On the present netlist the same jump was also found inside transients that
started from 0 V, where Newton converged in one time step to the false
solution and the run went on with plausible figures:

.. list-table::
   :header-rows: 1

   * - Run
     - Integration
     - Jump
   * - glitch, 10 V/ms ramp, tt nominal
     - trapezoidal, DC start
     - at 182 us, VSENSE -20.5 kV, VSTORE 3.31 V, printed 100.08 %
   * - first 0 to 0.9 V ramp of every ramp bench, tt sample 10
     - Gear, ``uic``
     - at 0.933 ms, VSENSE 16.3 kV, VSTORE 1.76 V
   * - startup, 10 us ramp, ff nominal, 1.95 V
     - Gear, ``uic``
     - at 71.4 us, VSENSE 16.0 kV, VSTORE 3.32 V

Every run now starts from all nodes at 0 V with ``uic`` and reaches a static
VSTORE by a ramp with EN low and a hold. Every saved node is checked against
-0.1 V to VSTORE + 0.1 V at every time point (``anise_meas.rails``), and a
run that leaves that band gives no figure. The noise bench, which needs
operating points, sets ``.nodeset`` values on the divider and checks the taps
that it finds. With Gear and a relative tolerance of 1e-4 in
``signoff/anise.toml`` the three runs above complete inside the rails. So do two
runs at ff that stopped on "Timestep too small" in the current reference: ioff
sample 5 at 1.5 V (node tl1) with Gear at the default tolerance, and iq sample
7 (node se) with a truncation error tolerance of 1 in place of the relative
tolerance.

A cut of the output buffer's low-supply hold (failure note on the output
buffer undefined at a low supply) made the shared 0.1 V/ms threshold ramp of ss sample 10 jump to
VSENSE = 3.2 kV at 6.91 ms, in the time step where the warning comparator
switched (``signoff sim signoff/anise.toml trim wake --corner ss --samples
10``, 2026-12-24). The same deck completed with a relative tolerance of
4e-5, 3e-5, 2e-5 or 1e-4, with a truncation error tolerance of 1, with 1 us
steps, and with the keeper or the capacitor of that cut left out, so the jump
follows the step sequence and not a node of the circuit. Tightening the
tolerance again would only move the jump to another run, at a cost of 17 to
28 % of CPU time. A command bench's transient that leaves the rails is now
run once more at half its largest time step (``Bench.simulate``). The first
run's deck, record and log are kept as ``TAG.rails.sp``, ``.txt`` and
``.log``, ``TAG.rerun`` gives the reason, and only the second record, which
must pass the same rail check, gives figures. The plain decks have no
second run.
