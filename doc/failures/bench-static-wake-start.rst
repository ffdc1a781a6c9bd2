Wake cases started from a static supply
=======================================

The wake bench started each case from an operating point at its static VSTORE.
At ss, samples 8 and 10 gave no valid PG within 400 us of EN at 1.5 and 1.95 V.
In sample 8 at 1.95 V the operating point put the sense tap at -20.6 kV and the
divider's inner nodes at hundreds of volts: the kit's res_xhigh_po had taken
its false solution, drew 2.3 mA through the 100 ohm source, and VSTORE sat at
1.717 V with the reference dead. On the current netlists the same start stops
other samples on an overflow in the resistor body (ss samples 2 and 3) or on a
time step that collapses at the first point (ss samples 4 and 5).

Every wake case now ramps VSTORE from 0 V with EN low in 100 us, holds it and
raises EN at 200 us, and starts with ``uic``, so no operating point of the
divider is solved. All ten samples at tt, ss and ff give a wake-up time (``signoff sim
signoff/anise.toml wake --corner C --samples 10``).
