Sign-off Over Its Time Budget after the Brown-out Interrupt
===========================================================

CI on the landing of the brown-out interrupt (commit fe23ad4) took 2,998 s of
wall time on 8 cores, against the 30 minutes that it is allowed; the landing
before it took 973 s. A local ``signoff run signoff/anise.toml`` of the same
benches (2026-12-24, 05:08 to 06:07 UTC, reltol 1e-4) split the time as
follows.

- The spec rows took 2,340 s. Summed over their run folders, the benches
  took 18,500 s of simulation: harvest 4,701 s (31 runs), wake 3,983 s,
  boi 2,413 s, trim 2,187 s, ramp 1,885 s and glitch 1,235 s (30 runs each),
  the rest under 720 s each.
- The faults took 1,215 s more. signoff runs the faults side by side and
  gives each a share of the cores, two jobs each for three faults, and the
  release-tap fault ran the whole boi bench (trim, the 0.1 V/ms ramp and the
  15 V/ms discharge, about 80 s) thirty times.

Causes, from the run folders:

- Every command bench ran its own trim ramp (about 15 s), so each die was
  trimmed six times over with the same deck.
- The harvest record's maximum step, 0.5 us, was finer than its figures
  need: 0.2 mV of VSTORE a step, 33,000 points for 15 ms.
- The wake bench ran a 0.1 V/ms ramp of its own to find its die's window,
  the same ramp that the trim bench runs.
- The row that the BOI fault must fail sat on the longest bench.

Fixes:

- The trim run is shared: the first bench of a sign-off run to trim a die
  runs the deck, and every later bench whose deck reads the same copies its
  log, record and die mark, and says so in ``trim.shared``
  (``benches/anise_bench.py``). The trim deck itself is unchanged.
- The 0.1 V/ms threshold ramp of the trim bench is shared the same way,
  and the wake bench takes its die's window from it in place of a ramp of
  its own.
- The harvest record runs at 2 us a step. On the nominal die at ss its
  cycles and PG peak were unchanged (7 cycles, 0.976 %). Coarser steps on the
  0.1 V/ms ramps (5 us) and the discharge (1 us) moved no threshold by more
  than 0.1 mV, but with 5 us steps one run in thirty of a planted fault's
  copy (``div_boi_release_units``, ff sample 7) jumped to VSTORE 66 mV above
  its source and stopped on a collapsed time step, where 2 us steps completed
  the same run; those benches keep their steps.
- The wake cases run at 0.5 us in place of 0.2 us. Their wake charge is not
  converged in the step: on the nominal die at ss the 1.5 V case read
  8.59 pC at 0.2 us, 9.00 pC at 0.5 us and 9.33 pC at 1 us, and the
  largest, at 1.95 V, 17.67, 17.90 and 17.72 pC. The wake time moved by
  0.1 us. The datasheet gives the charge with that uncertainty.
- The trim ramp reaches 1.1 V, the lowest untrimmed threshold that the
  specification allows, at 1 V/ms and runs at 0.1 V/ms from there, in place
  of from 0.9 V; a PG rise before the slow part fails the bench. On the
  nominal die at ss the untrimmed threshold and the code were unchanged
  (1.3592 V, code 19).
- The 0.1 V/ms warning ramp is shared by the boi and fall benches; ``fall``
  reads the comparator's trip from it, so its delay does not count the
  offset.
- The boi bench is split. ``boi`` keeps the 0.1 V/ms ramp (level, release,
  hysteresis, VREF's kicks) on 1.33 to 1.6 to 1.30 V; ``fall`` runs the
  15 V/ms discharge (lead and delay). The BOI faults run only ``boi``. A
  first cut measured the delay from the tap crossing VREF itself, and on
  three ff samples, whose comparator trips before that crossing, BOI rose
  first and the bench gave no figure (``.ci/run`` of commit 60966a6).
- A faster sparse solver (KLU) was tried and dropped: it took 15 % off a
  ramp run, but with 10 us steps on the trim ramp of the release-tap
  fault's netlist it jumped to a false
  solution in three runs of three where the default solver did in one.

The ``.ci/run`` of commit 7f66ae5 on a clean clone took 1,801 s (spec rows
1,225 s, faults 523 s, of which the release-tap fault took 521 s), one second
over the 30 minutes, against 2,203 s for commit 60966a6 before the last three
fixes. The margin is gone; the next bench added to CI needs time found
elsewhere.

The ``.ci/run`` of commit 613f0e7, which runs the glitch bench at two loads
and adds its static case, took 2,344 s (spec rows 1,747 s, faults 532 s),
544 s over the 30 minutes. The glitch bench took about 53 s a die against
38 s, about 450 s of CPU over its thirty runs, or one minute of wall time on
eight cores. Single runs of the harvest, model and noise benches on the
nominal ss die took 69, 167 and 161 s on the netlists before the output
buffer's low-supply hold and 64, 163 and 175 s on the netlists with it, run
side by side, so the buffer did not slow the solver. The other eight minutes or so
of the spec rows' increase were not traced to a bench, and no time was found
elsewhere.
