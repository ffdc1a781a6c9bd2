.. ---------------------------------------------------------------------------
.. iref-enable-edge-timestep.rst: time step lost at the enable edge
.. ---------------------------------------------------------------------------

Time Step Lost at the Enable Edge
=================================

One wake run stopped on "timestep too small" 3 ns after EN rose (ff, sample
9, static 1.26 V, ``signoff sim signoff/anise.toml wake --corner ff --samples
10``), naming node NR6 in the triode chain of the self-cascode. The bench
raises EN in 10 ns. The same deck completed with a 100 ns edge, without
ngspice's ``hsa`` mode, or with 1 fF added at one of several unrelated nodes,
and it failed the same way with Gear at maximum order 2 and with the relative
tolerance at 1e-3 or 3e-5. The solver lost its step while every clamp of the
current reference let go at once: the EN inverter (W=0.42, L=0.5) switched
ENB in about 10 ns, releasing NG, NS, VBN, HR, VC and RDY together while the
start-up injection pulled VBP down.

The EN inverter of anise_iref now has L=2, so ENB falls over about 0.1 us and
the clamps let go in turn. The failing run and the same run with 1 fF added
at VC, HR or NG all complete. EN is a static input, so the slower inverter
costs only its through current during an edge.
