Load current read through a measuring source
============================================

The current reference bench first read I0 as the current of a zero-volt source
in series with a unit nfet load. At ss, 0 C and 1.95 V it read -0.29 nA while
the device itself carried 5.84 nA, and the reading jumped between 0 and 14 nA
over a settled record. The difference between the source's current and the
device's drain current was not traced further. The block benches now read the
drain current of the load device itself.
