Supply charge drawn on enable
=============================

The enable record of the whole macro (block bench ``iref_inrush``: VSTORE
ramped from 0 V with EN low, held, then EN raised; gear integration) drew
170 pC above the settled current at ff, 70 C and 1.95 V, with a peak of 60 uA.
That is 140 mV taken from the 1.2 nF store at each enable. At ss, 0 C and
1.95 V the ten mismatch samples drew 49 to 115 pC.

Splitting the supply by cell gave 160 pC in anise_iref, 9.0 pC in anise_buf
(3.9 pC of it the 2 pF PG load), 3.2 pC in anise_cmp and 1.3 pC in
anise_vref. Three causes were found:

- The delay node VC, charged by I0 at about 10 mV/us, drove a plain inverter
  through its threshold for about 100 us.
- The start-up pulled VBP with four times the limiter current, up to 290 nA,
  so every VBP copy of the macro ran far above I0 for several microseconds, and
  the injection decayed slowly after release because its mirror gate had no
  discharge path.
- The comparator output, held low until RDY and then slewing at about
  0.5 V/us, crossed the buffer's Schmitt input with several microamperes of
  through current.

Every slow node now reaches logic through a stage whose current is bounded:
VC, HR and NSU drive inverters starved by a copy of I0, and the Schmitt input
of anise_buf sits between two L=20 devices that hold its through current near
1 uA. The start-up injection is a stack current less a VBN copy, so it fades as
the loop comes up, and HR stops it. The enable charge is now 0.9 to 14.0 pC
over the five crossings at 1.2, 1.5 and 1.95 V (``signoff sim
benches/blocks/blocks.toml iref_inrush --corner tt,ss,ff,ss_hv,ff_lv``).
