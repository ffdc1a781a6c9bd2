Comparator lag read with the wrong law
======================================

The ramp bench estimated the comparator's lag at 0.1 V/ms from the rising
thresholds at 0.1 and 1 V/ms, taking the lag to grow with the square root of
the slope, as for an integrating first stage. On the extracted core it gave
4.5 to 5.8 mV at tt, 6.1 to 7.5 mV at ss and 3.1 to 4.4 mV at ff, over the
4 mV budget, and the comparator was listed as too slow.

The discharge bench runs falling ramps from 0.1 to 30 V/ms on trimmed dies.
From 0.1 to 5 V/ms the falling threshold lies within 0.9 mV of a straight
line against the slope: PG falls a fixed 11.6 us (tt), 14.3 us (ss) or
9.4 us (ff) after the static threshold. The lag is therefore a delay times
the slope, and the two ramps give it as a ninth of their difference.

With that law the ramp bench prints the rising and the falling lag. Over ten
samples at each corner on the extracted core (``signoff sim
signoff/anise.toml ramp --corner C --samples 10``, 2026-12-23) they are 1.07
to 1.39 mV rising and 1.15 to 1.46 mV falling at tt, 1.47 to 1.81 and 1.43 to
1.82 mV at ss, and 0.75 to 1.05 and 0.61 to 0.92 mV at ff, inside the 4 mV
budget. The comparator was not changed.
