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

The pull-down of the EN inverter of anise_iref now has L=2, so ENB falls over
about 0.1 us and the clamps let go in turn. The failing run and the same run
with 1 fF added at VC, HR or NG all complete. EN is a static input, so the
slower edge costs only the inverter's through current during the edge.

The first version of this fix lengthened both devices of the inverter. On
the falling EN edge RDY then fell later than the VBP clamp (MCP, gated by EN
directly) lifted VBP to VSTORE, and the load of the comparator's second stage
pushed CMPO 122 mV above VSTORE (wake bench, tt, sample 1, EN-low pulse at
1.5 V), which the rail check refuses. The netlist before this change already
put CMPO 90 mV above VSTORE there. The pull-up of the inverter stays at
L=0.5 and MCP is now W=0.42, L=4, which lifts VBP over a few tenths of a
microsecond, after RDY has fallen: CMPO stays within 1.8 mV of VSTORE in the
same run.

On the schematic the step was still lost once after this fix, in the crossing
run at ff, 70 C and 1.2 V (sample 6, static 1.26 V, node NR5 of the same
chain), where 0.5 fF at each inner node of the chain let the run complete. The
chain's inner nodes carry only junction and overlap capacitance, so the solver
has almost nothing to hold them while NG and NS let go. On the extracted core,
whose wiring loads those nodes, all ten samples at that crossing complete
(``signoff sim benches/blocks/macro.toml wake --corner ff_lv --samples 10``),
as do the thirty of the ``wakeup`` row at tt, ss and ff.
