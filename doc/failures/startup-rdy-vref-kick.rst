RDY edge kicks VREF out of its settling band
============================================

On a 10 us supply ramp from 0 V, RDY must rise only after VREF is within 1 %
of its final value. At tt the bench gives ``rdy_after_vref_us`` of -0.44,
-1.44 and -0.97 us at 1.2, 1.5 and 1.95 V (Gear). VREF is within 0.5 % of its
final value before RDY rises, and the RDY edge itself couples into VREF,
which jumps by 15 mV (3.4 %) at 1.5 V and recovers in about 1 us. The last
exit from the 1 % band is therefore just after the RDY edge. In the wake
runs the same edge moves VREF by about 30 mV at 1.95 V.

The coupling path is not traced yet. The comparator decides on a VREF that is
off by a few percent for about a microsecond after RDY. The row
``rdy_after_vref`` holds the figure at zero or more and is listed as pending.
