Start-up stacks that follow VSTORE
==================================

The dead-loop detector NSU was pulled up by an 8-stack of L=20 pfets with
their gates at VSS and pulled down by MNU, W/L 16 at the loop current. The
stack current grows with (VSTORE - |VTp|) squared while MNU follows I0, which is
lowest at ss and 0 C. Copies of both on the settled bias of the first loop gave
a ratio of MNU over the stack of 7.0 at tt, 29 at ss, 16 at ff_lv, 3.0 at
ss_hv and 2.5 at ff, nominal dies. The same law set the injection, a 6-stack
mirrored four times into VBP: 34 nA at ss and 1.2 V, 290 nA at ff and 1.95 V.
Because NSU fell once the loop passed the stack current over 36, the kick
ended, by that estimate, at 4 % of I0 at ss and 1.2 V and at 40 % at ff and
1.95 V.

The stacks cannot take their current from a bias that tracks I0, because they
must act while the loop is dead and I0 is zero. Their current no longer decides
when the start-up ends:

- The injection is the stack current less a copy of MN1's current (MSK1-2), so
  it fades as the loop comes up, and three copies of it hold HR low. The
  start-up therefore lasts until the loop carries itself, whatever the stack
  gives, and the HR replica ends it by ratio.
- Both stacks are switched off once NSU is low and HR is high, so they draw
  nothing while the ready delay runs.
- MNU now sees 2 I0, and the flag stack needs only to beat leakage.

Block bench ``iref_margin`` gives a ratio of MNU over the flag stack of 4.9 at
ss_hv, 5.2 at ff, 14 at tt and over 40 at ss and ff_lv. The injection at
1.95 V still follows VSTORE: the loop current peaks at 18 I0 at ff and 25 I0 at
ss_hv for about 1 us before the VBN copy takes the stack current (block bench
``iref``, ``peak_ratio``), against 70 I0 in the first loop. That peak is part
of the enable charge of at most 14.0 pC.
