Reference drift with a temperature-flat bias current
====================================================

The ratios of anise_vref are set for a bias current proportional to absolute
temperature. With that bias the drift from 27 C is within 2.2 mV at every
corner. With a bias current that is flat in temperature, the block bench
(``ptat=0``) gives -4.19 mV at tt, -3.84 mV at ss and -4.55 mV at ff between
27 and 70 C, against a limit of 4 mV.

The gate-source voltage of M1 loses about 0.1 mV/K of its compensation when
the current stops rising with temperature. The design keeps the PTAT
weighting, because anise_iref makes a current of that kind. Widening the
followers M2 and M4 adds PTAT weight. With the PTAT bias, going from W=7 to
W=8.5 moved the hot drift at tt by +2.2 mV, so a flatter final current can be
met by another widening step, at some cost in settling time.
