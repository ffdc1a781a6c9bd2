Bench time step collapse on a fast supply edge
==============================================

The first EN bench drove VSTORE and the supply of the unit loads straight from
ideal sources ramping 0 to 1.5 V in 10 us. At tt the transient stalled at
4.86 us (VSTORE near 0.73 V) with the time step shrinking without end, and the
current through the zero-volt measuring source alternated in sign from step to
step. The bench now feeds VSTORE and the load supply through 1 kOhm into the
1.2 nF storage capacitor, and senses the unit-load currents across 1 MOhm
resistors in their drains. With both changes the run completes at every corner.
