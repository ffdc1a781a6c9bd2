BOI Pulse on a Wake at 1.5 V
============================

The first sign-off run with the brown-out interrupt on the extracted core
found BOI rising and falling again within 5.5 us of PG's rise on a wake at a
static 1.5 V, in 19 of 30 samples (row ``boi_false_wake``, 2 edges at tt
sample 1). RDY held the warning comparator's output low until PG could rise,
as planned, but the comparator had already decided "below the warning level"
by then.

While PG is low the hysteresis segment RH is shorted, so the warning tap VW
has 88 of 320 runs below it, and the warning level is 320 / 88 times VREF,
about 1.47 V, against 1.40 V with PG high. At a static 1.5 V the comparator's
input sat only about 8 mV from its trip, inside its offset spread. When PG
rose, RH entered the string and moved the tap up, and the comparator needed
a few microseconds to turn over, while BOI followed PG high.

The divider now has a third warning tap, VP, 94 of 320 runs up, six runs above
VW. A second level of transmission gates, switched by PG, gives the warning
comparator VP while PG is low and VW or VR (by BOI) while PG is high. VP sets
the level within 0.4 % of VW's, so the comparator's decision is the same
before and after PG rises. On the schematic core the wake bench then counted
no BOI edge at 1.5 and 1.95 V over ten samples at tt and at ss.
