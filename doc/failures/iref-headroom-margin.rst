Headroom replica one sigma from tripping
========================================

The headroom replica compared a unit copy of I0 (MRP) with a replica of MN2
at 7/8 of its width. HR stayed high only by the current ratio of 8/7, about
4.6 mV of threshold between MRP and MP1, which is one sigma of that W=1, L=4
pfet pair. A die whose replica wins holds RDY low for good.

The replica is now 16 of the 32 units that make up MN2, so HR is held high by
a ratio of 2, and it still trips when MN2 is within about 18 mV of triode. RDY
then falls at VSTORE of 0.85 to 0.95 V on a falling supply and returns at 0.89
to 1.03 V after a sag to 0.3 V, over the five crossings (block bench
``iref_rearm``).

A run of 200 mismatch samples of the block bench at ss and 0 C counted no die
whose RDY never rises (``signoff sim benches/blocks/blocks.toml iref --corner
ss --samples 200``, row ``iref_ready_mc``). Read through the subthreshold law,
the drop across MRP (16.5 to 28.5 mV) puts the log of the replica ratio at
0.52 with a sigma of 0.062 over those samples, 8.3 sigma from tripping.
