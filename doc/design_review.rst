.. ---------------------------------------------------------------------------
.. design_review.rst: findings against the plan and their coverage
.. ---------------------------------------------------------------------------

Design Review
=============

1 Findings
----------

The plan was reviewed before design work, by reading and hand calculation
against the specification. Each finding is listed below with its failing case,
its severity, the fix taken and the test or run that covers it. Where nothing
covers a finding yet, the table says so, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An integrating first stage with the plan's first sizing trips about
       17 mV late at 0.1 V/ms, and the lag enters the falling threshold almost
       twice, so a trimmed die can fall below 1.20 V.
     - serious
     - The comparator is sized for a lag of at most 4 mV at 0.1 V/ms, 7 mV at
       0.3 V/ms and 13 mV at 1 V/ms at ss, 0 C.
     - Rows ``vth_fall_trimmed`` and ``hysteresis`` with samples; the ramp
       bench prints the rising threshold at 0.1 and 1 V/ms and the lag
       estimate; the comparator block bench prints the lag at three slopes.
       The block bench meets the budget (0.29 mV at the input, tt), but the
       macro's lag estimate reaches 7.3 mV at VSTORE in slow mismatch samples,
       over the 4 mV budget; no row holds the lag itself.
   * - DR2
     - A 1 uA harvester and a 2 uA load discharge the store at about
       0.9 V/ms, so PG falls below 1.20 V even on a nominal die.
     - serious
     - Harvester 0.5 uA, PG-switched load 0.75 uA, harvester stopped only
       while PG is low.
     - Harvest bench; rows ``function_typical``, ``function``,
       ``pg_low_below_cutoff``.
   * - DR3
     - A model state equation with negative feedback has one equilibrium and
       ramps PG across the window.
     - serious
     - Positive feedback, s = 1 selects the falling threshold, w < H/4.
     - None yet: the model is not built (``model`` in the pending list).
   * - DR4
     - The ramp stops at 1.5 V, so an untrimmed die above about 1.495 V has
       no value and no trim input.
     - serious
     - Code 16 is designed for 1.30 V; the trim ramp runs to 1.95 V and stops
       once PG rises; a ramp with no crossing fails.
     - Row ``vth_rise_untrimmed`` with samples; Python test of a record on
       which PG never rises.
   * - DR5
     - At 10 V/ms the glitch record ends before RDY, so a late glitch is not
       seen.
     - serious
     - Each glitch ramp is followed by 400 us at 1.15 V.
     - Rows ``pg_low_ramp_1vms`` and ``pg_low_ramp_10vms``.
   * - DR6
     - The harvest decay after the last cycle takes seconds of simulated time.
     - serious
     - A 1 Mohm bench bleed takes the store to 10 mV, which ends the run; the
       trim ramp stops once PG rises.
     - Harvest bench run time, recorded with CI's wall time in the README.
   * - DR7
     - With EN low, floating comparator and buffer nodes draw microamperes,
       and the start-up branch conducts while EN clamps the loop.
     - serious
     - RDY gates the comparator output, EN opens the start-up branch with a
       standard-Vt switch, logic is long-channel.
     - Rows ``ioff`` and ``pg_low_en_low`` with samples.
   * - DR8
     - EN rising inside the window with an RDY that leads VREF latches PG high
       below the rising threshold.
     - serious
     - RDY rises after a delay longer than VREF settling; the wake bench adds
       1.26 V and EN-low pulses and counts false edges.
     - Rows ``wakeup`` and ``pg_no_false_wake`` with samples; the start-up
       bench prints RDY's lead over VREF settling.
   * - DR9
     - A failed operating point becomes a short transient without notice.
     - serious
     - Decks start from 0 V or from a state that EN low defines; command
       benches fail on the stepping-failure messages; the noise bench runs the
       core with the rising tap held.
     - Python tests of run logs with the failure and with a rescued gmin step;
       row ``chatter_estimate``.
   * - DR10
     - ``signoff`` refuses decks that ignore ``vdd`` on rows whose corners set
       different supplies.
     - serious
     - The locked rows ``vth_rise_untrimmed`` and ``chatter_estimate`` carry a
       reason.
     - ``signoff run``.
   * - DR11
     - Half a trim step at 1.495 V is 9.3 mV, not 8.2 mV.
     - minor
     - Budget restated at 29.3 mV.
     - Row ``vth_rise_trimmed`` and the stretch row at 20 mV.
   * - DR12
     - A bench device placed ahead of the macro in one deck trims a different
       die.
     - minor
     - Trim run and measurement share one netlist; both print the threshold
       shift of one comparator input device.
     - Every command bench fails when its runs carry different die marks and
       prints ``same_die``.
   * - DR13
     - The step from code 15 to 16 swaps four closed switches for one, so
       switch resistance must be small against one step in sum.
     - minor
     - Standard-Vt switches, short segments on top, long segments switched by
       W=4 L=0.25 devices.
     - Divider block bench, ``step_pct`` at five corners.

2 Second Review
---------------

A second review of the plan raised three cases, listed below with their state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R2.1
     - A start-up branch or RDY delay that holds its charge never re-arms
       after the store sags to 0.3 V and recovers.
     - The dead-loop flag is pulled up by a stack current and down by a copy
       of the loop current, and a replica of half the loop's K-device pulls HR
       low once the loop nears triode or is still growing; either one restarts
       the injection and discharges the delay capacitor, so both re-arm
       whenever the loop current is low or its headroom is gone.
     - Harvest bench: the store sags to 0.3 V, is recharged and must give a
       normal rise, or ``cycles_ok`` is 0; block bench ``iref_rearm`` at the
       five crossings.
   * - R2.2
     - ``cycles_ok`` counted good cycles and ignored a bad early pulse.
     - ``cycles_ok`` is 0 when any PG edge lies outside its window.
     - Python test of a record with an early pulse at 1.22 V.
   * - R2.3
     - The planned model drives PG high with EN low.
     - The model's state term is gated by EN and PG is forced low while EN is
       low; its bench adds an EN-low pulse at 1.26 V.
     - None yet: the model is not built (``model`` in the pending list).
