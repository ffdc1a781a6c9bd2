Time step collapse at the stack node TL1
========================================

One mismatch sample (ff, sample 4, VSTORE 1.5 V) of the EN-low bench stopped at
0.543 ms with "timestep too small" at xiref.tl1, the top inner node of the
dead-loop stack, while VSTORE ramped through 0.41 V. With EN low the injection
stack was open at its top (MSEN) and at its bottom (MSW), so its inner nodes
floated: at 1.5 V they sat at SE 0.72 V, SL6 0.52 V and SD 0.14 V, and SD held
the injection mirror partly on. During the ramp the stack nodes lagged VSTORE
through subthreshold devices loaded by the gate area of L=20.

Both stacks now hang from VSTORE with their switches at the bottom. With EN
low every inner node is tied to VSTORE through conducting devices and the
switch below is open; every series node of the starved stages and of the RDY
gate has a clamp driven by EN or its complement. The 90 runs of the
``pg_low_en_low`` row (``signoff sim signoff/anise.toml ioff --samples 10``:
tt, ss and ff at 1.2, 1.5 and 1.95 V) complete, with PG at most 4.7e-7 % of
VSTORE and 0.32 to 0.34 nA with EN low at ff and 1.95 V.

A step of VSTORE from 0 V to its final value in one time step still stops the
solver at TL1 (block bench ``iref``, tt, sample 16 of 30), so every bench ramps
the supply.

With the rebuilt loop, one run of the same row stopped at node NS instead (ff,
sample 6, VSTORE ramping through 0.40 V toward 1.2 V, "timestep too small"
only with ngspice's ``hsa`` mode that ``signoff`` selects). NS carries the
sources of the 32 MN2 units, the 16 MRN units and both chains, and its clamp
MCS (W=0.42) is gated by ENB, which at 0.4 V is itself near threshold. MCS is
now W=2, and the 90 runs of the row at tt, ss and ff complete (``signoff sim
signoff/anise.toml ioff --corner C --samples 10``), with 0.32 to 0.34 nA at
ff and 1.95 V.
