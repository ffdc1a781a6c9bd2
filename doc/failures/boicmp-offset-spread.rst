Warning Comparator Offset Too Wide for the BOI Level
====================================================

The first anise_boicmp schematic used a W=2 L=2 input pair and a W=1 L=2
mirror, two units a side, to keep its gates off VREF and its first stage
fast. On ten samples at each corner (schematic core, ``benches/boi.py``
through a scratch configuration) the comparator's input offset, read as the
tap minus VREF at its trip on the 0.1 V/ms ramp, had a sigma of 9.4 mV at tt.
The BOI level spread from 1.3385 to 1.4434 V at tt, below the 1.34 V limit,
and at ff two dies released above 1.5 V, so BOI never rose on the 15 V/ms
discharge from 1.5 V and the bench failed.

Trim moves the warning level with the PG comparator's offset as well as with
VREF, so the level carries both offsets times the divider gain of about 3.4.
The PG comparator contributes a sigma of 2.7 mV at its input. Sizing runs of
the same ten samples put the warning comparator's offset variance at about
368 / A_pair + 168 / A_mirror (mV squared, with each area in square microns
a side), so the small mirror dominated.

The pair is now two W=4 L=4 units a side and the mirror two W=2 L=4 units a
side. The offset sigma is 4.5 mV and the level lies between 1.368 and
1.449 V over ten samples at each corner on the schematic. A W=6 pair gave
3.9 mV but put 1.5 times the PG pair's gate area on VREF.
