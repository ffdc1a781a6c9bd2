Reference settling limited by follower gate capacitance
=======================================================

The first sizing (followers M2 and M4 at W=13, L=4, the CTAT diode M1 at W=2,
L=4 with its two sinks at L=4) met the level, drift and mismatch targets but
settled to 1 % in 48 us at ss, 0 C and 1.2 V after VBP stepped on, against a
limit of 30 us.

Every node is charged by one or two unit currents. The gate area of the
followers and of the sink mirror on M1 set a slew of about 20 us, and the
sinks, which follow M1 last, let the middle node overshoot, so VREF overshot by
20 % and decayed for another 15 us.

The followers are now W=8.5, L=2.5, and M1 with its sinks use L=3.4. The
shorter followers lower VREF and shift its temperature coefficient, so the
dense lvt devices were resized to W=0.7, L=5.6 to restore a flat 0.445 V at
tt. Settling is 24.0 us at tt, 27.9 us at ss and 19.1 us at ff.

The margin is small. Of ten mismatch samples at ss, one takes 31.6 us, and
with the bias at 0.6 I0 settling takes 44.8 us at ss and 37.8 us at tt. The
RDY delay in anise_iref must cover these cases. The mismatch figure
(sigma 4.5 mV at tt) leaves no room to shrink the devices further.
