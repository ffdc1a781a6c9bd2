Output Buffer Undefined at a Low Supply
=======================================

With PG and BOI each driving a CMOS input and nothing else, PG reached 51.6
to 57.4 % of VSTORE on the 1 and 10 V/ms ramps from 0 V in every sample at
tt, ss and ff, and BOI 34.0 to 44.2 % (glitch bench, ten samples a corner,
extracted core and the buffers' schematic, commit 5747667). With 2 pF on
each output, the only load that the bench had run, the same ramps gave 0.91
to 1.00 %. At a static VSTORE of 0.15 V, PG settled at 13.9 to 25.3 % of
VSTORE in every ss sample and BOI at 16.2 to 26.7 %.

Until the reference's start-up pulls RDY low and the Schmitt resolves, near
0.6 to 0.7 V on the 10 V/ms ramp at ss, RDY sits near 60 % of VSTORE and the
Schmitt output near 50 %. The NAND then leaves Y near 70 %, and neither
output device sets PG, which divides VSTORE by its own capacitance, about
20 fF to each rail with a CMOS input alone. A 2 pF load hid this by its share.
At 0.15 V, ss and 0 C, a standard PMOS carries under 1e-16 A and a standard
NMOS about 2e-13 A per square, which is no more than ngspice's minimum
conductance of 1e-12 S across every junction passes. With that conductance
set to 1e-15 S, the old buffer held PG at 0.40 % at 0.15 V (nominal ss die,
code 16), so the static failure is one of leakage that the devices hardly
outweigh. The bench keeps the simulator's default, which stands for leakage
paths that the models do not carry.

The buffer now holds its output low from 0 V:

- A low-Vt keeper on Y, switched by PG (W=0.42, L=2) behind a current limit
  whose gate is on VSS (W=0.42, L=20). A low PG holds Y at VSTORE, and at
  0.15 V the keeper passes about 80 times a standard NMOS's current per
  square. Its gate adds about 7 fF to PG, by its area.
- The pull-down MN8 is a low-Vt W=2 device, about 7 times the standard
  device's current at 0.2 V.
- A 16 by 16 um MIM capacitor, about 0.5 pF, from PG to VSS sets PG's share
  of a ramp where no device conducts yet. MP8 went from W=2 to W=2.5 to keep
  the rise time with it.

On the glitch, fall and Iq benches (``signoff sim signoff/anise.toml glitch
fall iq --corner tt,ss,ff --samples 10``, 2026-12-24) PG stayed at 3.44 to
4.47 % of VSTORE on the ramps with a CMOS input alone and 0.82 to 0.89 % with
2 pF, BOI at most 4.42 %, PG at most 0.97 % and BOI at most 1.29 % at the
static 0.15 V. The quiescent current at tt read 111.0 to 134.5 nA, and BOI's
delay on the 15 V/ms discharge 3.67 to 4.64 us at tt, 1.44 to 2.34 us at ff
and 5.60 to 7.51 us at ss, where it stays pending.

Lower static supplies were run on the nominal ss die at code 16 (2 s holds,
the CMOS input alone, 2026-12-24). PG settled at 9.57 % of VSTORE at 0.05 V,
3.05 % at 0.1 V and 0.80 % at 0.15 V with the simulator's default minimum
conductance, and at 0.04 %, 0.00 % and 0.00 % with it set to 1e-15 S. Below
about 0.1 V that conductance across the output devices' junctions sets PG,
not the devices, so the row holds the static case at 0.15 V.

Three cuts came first.

- A keeper of W=0.42, L=4 with its gate on PG, MN8 of W=2 and 0.5 pF, with
  MP8 at W=2, met every row over ten samples at each corner, but moved BOI's
  delay at ss from 5.59 to 7.40 us to 5.69 to 7.66 us, because the BOI
  buffer then drove 2.5 pF with the same MP8 and fought its keeper.
- The same keeper at L=8 with MP8 at W=2.5 put 28 fF of keeper gate on PG,
  which raised PG's share of a ramp to 5.4 % at ff with a CMOS input (ten
  samples at ss and ff) and PG's peak below the cut-off on the harvest record
  to 1.06 % with 2 pF (ten samples at ss).
- A keeper of L=0.35 behind the current limit leaked 115 nA at ff, 70 C and
  1.95 V with PG high (nominal die, Iq bench), through the off keeper and
  the limit in series. L=2 leaks 0.3 nA there.
