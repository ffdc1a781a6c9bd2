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
       The block bench meets the budget (0.29 mV at the input, tt), and the
       ramp bench's lag at 0.1 V/ms is at most 1.82 mV at VSTORE over ten
       samples at each corner on the extracted core (R3.10); no row holds the
       lag itself.
   * - DR2
     - A 1 uA harvester and a 2 uA load discharge the store at about
       0.9 V/ms, so PG falls below 1.20 V even on a nominal die.
     - serious
     - Harvester 0.5 uA, PG-switched load 0.75 uA, harvester stopped only
       while PG is low.
     - Harvest bench; rows ``function_typical``, ``function``,
       ``pg_low_below_cutoff``. On the drawn design the steepest discharge
       for which PG still falls above 1.20 V is 2.29 V/ms, the worst of ten
       samples at each corner (block bench ``discharge``, extracted core),
       and the datasheet states it.
   * - DR3
     - A model state equation with negative feedback has one equilibrium and
       ramps PG across the window.
     - serious
     - Positive feedback, s = 1 selects the falling threshold, w < H/4.
     - Model bench (w = H/50), rows ``model_agreement`` and
       ``model_harvest``; Python tests of the loop's two folds.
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
     - The model's state term is gated by EN, and while EN is low the state
       and the start-up delay relax to 0 within 100 ns and PG is forced low,
       so a re-enable inside the window starts from the rising threshold.
     - Model bench: a 10 us EN-low pulse at 1.26 V from PG high, figure
       ``pg_after_en_pulse_pct``; the bench fails when PG rises again after
       the pulse.

3 Third Review
--------------

The review of the first transistor-level cut at three corners and ten
mismatch samples raised the fourteen items below. Row figures are from the
sign-off run of this landing (``signoff run signoff/anise.toml``, extracted
core, ten samples at tt, ss and ff); block bench figures are from the
schematic netlists, as named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Item
     - Failing case
     - Fix
     - Covered by
   * - R3.1
     - Runs started from a false operating point of res_xhigh_po (VSENSE at
       -20.6 kV in ``wake``, ss, sample 8) or stopped on an overflow in its
       body (every bench of tt sample 7).
     - Every transient starts from 0 V with ``uic`` and reaches a static
       VSTORE by a ramp with EN low; the noise bench sets ``.nodeset`` on the
       taps and checks them; Gear and a relative tolerance of 1e-4 for every
       run; the EN-low time-step failures fixed in the circuit (notes on the
       stack node, the NS clamp and the enable edge).
     - Every saved node is checked against -0.1 V to VSTORE + 0.1 V
       (``anise_meas.rails``, with a test record whose tap sits at -20 kV);
       every run of every bench at tt, ss and ff completes.
   * - R3.2
     - The pending list hid the misses of rows that had an errored run.
     - Pending reasons are taken from per-sample figures.
     - ``signoff/pending``.
   * - R3.3
     - The trimmed threshold drifted +0.44 mV/K on the nominal tt die.
     - Current reference rebuilt toward a PTAT current, reference followers
       re-weighted (W=6.6).
     - Block bench ``trim_tc`` (``benches/blocks/macro.toml``, extracted
       core): the tt die trimmed at 27 C (code 15) rises at 1.3136, 1.3105
       and 1.3103 V at 0, 27 and 70 C.
   * - R3.4
     - ss sample 5 rose at 1.276 V untrimmed and moved +50 mV to 0 C after
       trim.
     - VREF followed VSTORE through the current reference: I0 rose 31 % from
       1.2 to 1.95 V. The MN2 units are cascoded (MCAS). The first loop was
       replaced before that sample's own record was traced.
     - Block bench ``vref_line``: VREF within 0.76 to 0.89 mV of its 1.5 V
       value from 1.15 V up over ten samples at ss. On the extracted core ss
       sample 5 gives the highest untrimmed threshold of its corner,
       1.4045 V, and trims to 1.3171 V like the others.
   * - R3.5
     - Wake-up reached 176.4 us against 200 us.
     - Bounded start-up injection and a ready delay set by I0.
     - Row ``wakeup``: 42.0 to 115.5 us; 48.8 to 97.0 us at the crossings.
   * - R3.6
     - ``iq`` spread 74.7 to 144.3 nA at tt, because I0 spread by 2 to 1.
     - Density ratio 64 from unit devices (note on the current spread).
     - Rows ``iq`` and ``iq_150``: 90.6 to 114.0 nA at tt; block bench
       ``iref_spread`` (one sigma of I0, 6.4 %).
   * - R3.7
     - The iq deck held PG low.
     - ``iq`` prints the worse of PG low and PG high at 1.5 V.
     - Row ``iq``.
   * - R3.8
     - ``startup`` read 0 us on the 1 V/ms ramp.
     - A 10 us ramp from 0 V; RDY's lead over VREF settling is printed.
     - Rows ``startup`` (45.3 to 134.0 us) and ``rdy_after_vref`` (25.0 to
       71.6 us), nominal dies.
   * - R3.9
     - Trapezoidal ringing of the supply current and of PG after every edge.
     - Gear for every run (note on the PG edge overshoot).
     - Rail check of every record.
   * - R3.10
     - The macro's lag estimate reached 7.3 mV against the plan's 4 mV.
     - The estimate took the lag to grow with the square root of the slope
       and gave 4.5 to 7.5 mV on the extracted core. The discharge bench shows
       a fixed delay: falling thresholds from 0.1 to 5 V/ms lie within 0.9 mV
       of a line against the slope. With that law the ramp bench prints 0.61
       to 1.82 mV, rising and falling, over ten samples at each corner, inside
       the 4 mV budget; the comparator was not changed (failure note
       "Comparator lag read with the wrong law").
     - The ramp bench's ``lag_rise_mv`` and ``lag_fall_mv``; block bench
       ``discharge``; rows ``vth_fall_trimmed`` (at least 1.2285 V) and
       ``vth_fall_1vms_trimmed`` (at least 1.220 V); no row holds the lag
       itself.
   * - R3.11
     - VBN unused in the comparator; matched multiples written with ``mult``
       shared one mismatch draw.
     - Every matched multiple is a separate unit instance. VBN stays a port
       of the comparator for the layout's bias channel and is marked unused
       on its schematic.
     - Schematics; block bench ``spread``.
   * - R3.12
     - Enable drew 166 pC at ff and 1.95 V.
     - Starved logic on every slow node, bounded injection, bounded Schmitt
       input (note on the enable inrush).
     - Wake bench ``q_wake_pc``: at most 16.9 pC; block bench
       ``iref_inrush``: at most 15.9 pC.
   * - R3.13
     - The headroom replica held HR high by only 8/7.
     - Replica of 16 of the 32 MN2 units, ratio 2 (note on the headroom
       margin).
     - Block bench ``iref`` with 200 samples at ss, 0 C: no die whose RDY
       never rises (row ``iref_ready_mc``).
   * - R3.14
     - Start-up stacks follow VSTORE, not I0.
     - The injection fades with a VBN copy and HR ends it; the flag stack
       only has to beat leakage (note on the start-up stack).
     - Block bench ``iref_margin`` at five corners (flag margin at least
       4.1, at ss, 0 C, 1.95 V); wake bench at ss, 0 C, 1.95 V: 69.2 to 97.0 us, no false edge,
       at most 16.3 pC.

4 Review of the Brown-Out Interrupt
-----------------------------------

The plan for the brown-out interrupt and the fast fall of PG was reviewed
before design work, by reading and hand calculation against the specification
and the landed figures, and one finding (DR22) came from a run of the landed
macro after that reading. The findings that bear on the brown-out interrupt
are listed below with their state at this landing. DR16 to DR18 and DR22 are
owed to the fast fall of PG, which is not built yet, and stand in
``signoff/pending`` under ``fast_fall``. Row figures are from the sign-off
run of this landing (``signoff run signoff/anise.toml``, 2026-12-24, the ``.ci/run`` of this landing on a clean clone, at a relative tolerance of 1e-4, outside
CI on the same netlists and seeds, extracted core, ten samples at tt, ss and
ff).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR14
     - serious
     - A copy of the PG comparator adds 30 nA plus its gate and buffer, so
       the worst tt sample (114.0 nA) would reach about 149 nA and leave
       nothing under the 150 nA stretch row.
     - The warning comparator has two tail and two load units (four I0 in
       all) and two small inverters, so it adds about 16 nA. The PG
       comparator's bias was left as it was.
     - Rows ``iq`` and ``iq_150``: 111.1 to 134.6 nA over ten samples at tt.
   * - DR15
     - serious
     - A warning level in the middle of PG's window sits 27 to 35 mV from
       PG's thresholds, inside the spread of two comparator offsets.
     - The warning tap lies above the cut-in, 96 of the 328 runs of the
       string below it with PG high (1.0677 times the rising threshold at
       code 16, 1.399 V on a die trimmed to 1.31 V), and the release tap one
       run lower (1.413 V). The warning comparator's pair and mirror are sized
       for an offset sigma of about 4.5 mV (failure note on its offset).
     - Rows ``boi_level_trimmed`` (1.378 to 1.446 V over thirty samples) and ``boi_lead_15vms``
       (171 to 264 mV with today's slow PG).
   * - DR16
     - serious
     - About 1 pF of strip capacitance delays the tap by 1.7 to 2.9 us on a
       15 V/ms fall, more than the 1.6 us budget of a fast PG.
     - Not built yet. The warning taps are whole unit runs of the same strip
       at the same pitch, so a capacitor across every unit can still be
       added.
     - Nothing yet; ``fast_fall`` in ``signoff/pending``.
   * - DR17
     - serious
     - A boost from a capacitor on VSTORE grows only about sevenfold inside
       PG's window.
     - Not built yet. BOI's state exists before and during every fall below
       the warning level, so the boost can be keyed to it.
     - Nothing yet; ``fast_fall`` in ``signoff/pending``.
   * - DR18
     - serious
     - Fixed leg capacitors mis-compensate a die trimmed far from code 16.
     - Not built yet (one capacitor per unit resistor).
     - Nothing yet; ``fast_fall`` in ``signoff/pending``.
   * - DR19
     - minor
     - BOI adds gates and a second comparator's clamps to the power-down
       leakage.
     - Every new gate is L=0.5 or longer; the comparator's output is held by
       RDY, and the BOI buffer is the PG buffer with PG in EN's place.
     - Rows ``ioff`` (0.342 to 0.391 nA at ff), ``pg_low_en_low`` and ``boi_low_en_low``
       (at most 4.7e-7 % of VSTORE).
   * - DR20
     - minor
     - On a wake at a static 1.5 V both comparators are released by RDY
       together, and BOI could pulse before its comparator decides.
     - The warning comparator has VREF on its non-inverting input, so RDY's
       hold of its output low is the "above the warning level" state.
     - Row ``boi_false_wake``: no BOI edge at 1.5 and 1.95 V in any sample.
   * - DR21
     - minor
     - A mid-window level leaves too little warning at 15 V/ms.
     - The level above the cut-in gives 12.5 to 14.5 us of warning at 15 V/ms and
       1.58 to 1.70 ms at 0.1 V/ms on the nominal dies.
     - Datasheet section on the brown-out interrupt, from ``make
       run-discharge``.
   * - DR22
     - serious
     - VREF droops by 19 to 28 mV as soon as VSTORE slews at 15 V/ms.
     - Not fixed yet. It also lowers the warning comparator's differential
       slope on a fast fall, which is most of why row ``boi_delay_15vms``
       is missed (failure note on the warning delay).
     - ``fast_fall`` in ``signoff/pending``; the boi bench prints VREF's
       excursion at each edge.

The review of the landing before the brown-out interrupt raised the first
three items below. The fourth was found after the brown-out interrupt had
landed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Item
     - Failing case
     - Fix
     - Covered by
   * - R4.1
     - ``make`` with no target built only the netlists, so a following
       ``signoff run signoff/anise.toml`` found no extracted core and gave
       21 errored rows.
     - ``make`` builds the netlists, the drawn core with its LVS schematic,
       and the compiled model.
     - The README's set-up commands; CI runs ``make test``, which depends on
       the same targets.
   * - R4.2
     - PG falls late under a running load, and the boost that the next part
       adds is keyed to BOI's state.
     - BOI's state exists from PG's rise, above the warning level and below
       it, and is held low with EN or RDY low.
     - Rows ``boi_level_trimmed``, ``boi_low_pg_low``,
       ``boi_low_pg_low_wake`` and ``boi_false_wake``; the fall itself is
       ``fast_fall`` in ``signoff/pending``.
   * - R4.3
     - VREF takes a kick of 2 to 3 mV at every PG edge, and a second
       switched tap and a second comparator on VREF could add to it.
     - The warning comparator's pair puts 32 um2 of gate a side on VREF, and
       its tap switches move by one unit run. The boi bench prints VREF's
       largest excursion within 50 us of each PG and BOI edge on the
       0.1 V/ms ramp.
     - Boi bench figures ``vref_kick_pg_mv`` (2.9 to 4.2 mV) and
       ``vref_kick_boi_mv`` (2.4 to 3.4 mV); the datasheet plot of VREF and both
       taps around the edges.
   * - R4.4
     - PG and BOI sat near half of VSTORE on ramps from 0 V with a CMOS input
       alone.
     - Low-supply hold in the buffer: lvt keeper, lvt pull-down, 0.5 pF.
     - Rows ``pg_low_ramp_*``, ``boi_low_pg_low``, ``pg_low_static``,
       ``boi_low_static``.
