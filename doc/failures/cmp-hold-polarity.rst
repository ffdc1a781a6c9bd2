Comparator hold released into the wrong state
=============================================

The comparator held its first-stage output low while RDY was low, and its
output low through a second switch. In one mismatch sample at ss, 0 C, the
wake bench then saw PG rise for 0.2 us when RDY rose with VSTORE at 1.26 V,
below the rising threshold: with the first stage low, the second stage's NMOS
was off, so once both holds released the output followed its PMOS load up
until the first stage recovered.

The first-stage hold (M10) is now a pfet that holds that node high, the state
in which the second stage keeps OUT low, so the release starts from a low
output. The same deck of that sample then gave no PG edge.
