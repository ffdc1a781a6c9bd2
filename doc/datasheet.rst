.. ---------------------------------------------------------------------------
.. datasheet.rst: ANISE power-good monitor datasheet
.. ---------------------------------------------------------------------------

ANISE Nanowatt Power-Good Monitor
=================================

1 Description
-------------

ANISE holds a battery-less microcontroller in reset while its 1.2 nF storage
capacitor charges from an RF energy harvester. PG rises once VSTORE passes the
1.31 V cut-in and falls again before VSTORE drops below the 1.20 V cut-off. The
macro is supplied only from VSTORE and draws about 120 nA at 1.5 V. It is built
on SKY130 from MOS devices, res_xhigh_po resistors and MIM capacitors, with no
bipolar devices and no clock. The core is drawn in 625.3 um by 109.7 um.

A self-biased subthreshold current reference sets a unit current of about
5 nA. A MOS-only reference of weighted gate-source voltages, biased from it,
gives VREF near 0.40 V. A two-stage comparator compares VREF with a tap of a
trimmed resistive divider of VSTORE, and a Schmitt buffer passes its decision to
PG only while EN is high and the current reference reports itself ready.
A second comparator watches a higher tap of the same divider and raises the
brown-out interrupt BOI while PG is high and VSTORE is below a warning level
near 1.40 V, so the software is warned before PG falls.

The macro contains no clocked logic, since its gating by EN and RDY is done
by transistors. There is no logic bench and no OpenROAD flow, because there is
no logic to place.

Its main figures, over ten mismatch samples at each of the three corners on the
extracted core, are listed below (section 5.1 gives their runs).

- Rising threshold 1.301 to 1.319 V after one trim at 27 C (1.31 V within
  40 mV, and within the 20 mV stretch row).
- Falling threshold 1.231 to 1.251 V, hysteresis 66.3 to 70.7 mV.
- Quiescent current 111.0 to 134.5 nA at 1.5 V and 27 C, power-down current
  below 0.40 nA at 1.95 V and 70 C.
- Wake-up from EN to a valid PG within 109.2 us.
- BOI warning level 1.382 to 1.444 V after the same trim, with 22.2 to 25.8 mV
  of hysteresis, and 172 to 260 mV ahead of PG's fall on a 15 V/ms discharge.
- PG and BOI below 4.5 % of VSTORE on supply ramps from 0 V at 1 and 10 V/ms
  with a CMOS input alone, and below 0.9 % with 2 pF. After 2 s at a static
  0.15 V, PG stays below 1.0 % and BOI below 1.3 %.
- Five-bit static trim in 1.25 % steps, from +20 % to -18.75 %.

2 Block Diagram and Pins
------------------------

The blocks and the nets between them are shown below. Every block is supplied
from VSTORE and VSS.

::

            +----------+ VBP, VBN +----------+  VREF  +----------+  CMPO  +----------+
   EN ----->|   iref   |--------->|   vref   |------->| cmp  (-) |------->|   buf    |--+--> PG
            | start-up |-- RDY ---------------------->|      (+) | RDY -->| Schmitt  |  |
            +----------+                              +----^-----+ EN --->+----------+  |
   EN, TRIM[4:0] --------------->+----------+  VSENSE      |                            |
                                 |   div    |--------------+                            |
                                 |          |  VWARN  +----------+  WARNO  +----------+ |
                                 |          |-------->| boicmp(-)|-------->|   buf    |-+--> BOI
                                 |          |   VREF->|      (+) | RDY --->| Schmitt  | |
                                 +-^------^-+         +----------+ PG ---->+----------+ |
                                   |      +------------ warning tap select (BOI) -------+
                                   +------------------- hysteresis tap select (PG) -----+

The macro has the pins below. TRIM code 16 (10000) is the untrimmed code.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VSTORE
     - supply
     - 0 to 1.95 V
     - storage capacitor and only supply
   * - VSS
     - ground
     - 0 V
     - ground
   * - EN
     - input
     - 0 or VSTORE
     - enable, active high
   * - TRIM[4:0]
     - input
     - 0 or VSTORE
     - static trim code
   * - PG
     - output
     - 0 or VSTORE
     - power good, push-pull, for a CMOS input and up to 2 pF
   * - BOI
     - output
     - 0 or VSTORE
     - brown-out interrupt, active high, push-pull, for a CMOS input and up to 2 pF

The top subcircuit is ``anise VSTORE VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG BOI``
in ``spice/anise.spice``.

3 Absolute Maximum Ratings
--------------------------

The macro holds only SKY130 1.8 V devices (nfet_01v8, nfet_01v8_lvt,
pfet_01v8 and pfet_01v8_lvt), res_xhigh_po resistors and MIM capacitors. Its
pins are internal to the chip and carry no ESD protection. The kit's ratings
for those devices bound every pin. No stress beyond the recommended
conditions below was simulated, and the macro states no rating of its own.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Rating
   * - VSTORE to VSS
     - the kit's rating for 1.8 V devices
   * - EN, TRIM[4:0] and PG
     - VSS to VSTORE
   * - junction temperature
     - the kit's rating

4 Recommended Operating Conditions
----------------------------------

Every figure of this datasheet was simulated inside the conditions below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - VSTORE, static
     - 0
     - 1.5
     - 1.95
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - storage capacitor on VSTORE
     -
     - 1.2
     -
     - nF
   * - VSTORE rising slope from 0 V
     -
     -
     - 10
     - V/ms
   * - VSTORE falling slope, PG above 1.20 V on every sample
     -
     -
     - 1
     - V/ms
   * - PG and BOI load capacitance, each besides a CMOS input
     - 0
     -
     - 2
     - pF
   * - EN and TRIM levels
     - VSS
     -
     - VSTORE
     - V

EN and TRIM are driven rail to rail, through 10 kohm with 10 ns edges in the
testbenches, and TRIM does not change while the macro is enabled. The
testbenches drive VSTORE through 100 ohm with 10 pF at the macro.

5 Characteristics
-----------------

5.1 Electrical Characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives each figure on the nominal die (no mismatch) at tt
(27 C, 1.5 V), ss (0 C, 1.2 V, high resistance and capacitance) and ff
(70 C, 1.95 V, low resistance and capacitance), and its range over the ten
fixed-seed mismatch samples at tt and over the thirty samples of all three
corners. Every figure is from the extracted core with its wiring capacitance
and the buffer's schematic, so ``signoff`` marks the rows "met on the
schematic".

The corner columns are from ``signoff sim signoff/anise.toml trim glitch wake
harvest iq ioff startup noise boi fall --corner tt,ss,ff --samples 0 -j 8 --out
build/runs/corners`` (``make run-corners JOBS=8``, 2026-12-24), and the
untrimmed threshold from ``signoff sim benches/blocks/macro.toml ramp --corner
tt,ss,ff --samples 0 -j 8 --out build/runs/untrimmed`` (``make run-untrimmed
JOBS=8``, 2026-12-24). Static figures there are taken at the corner's own
VSTORE. The sample columns are from the sign-off run of the ``.ci/run`` of
commit 613f0e7 on a clean clone (2026-12-24), whose rows the README's table
gives, and the other sample figures from the same run's records. Every run of
both completed inside the rails at its first attempt. The glitch bench drives
PG and BOI once with a CMOS input alone and once with 2 pF added, and the
static rows take the CMOS input alone. The wake charge is not converged in the
wake bench's 0.5 us time step: on the nominal die at ss the 1.5 V case read
8.59, 9.00 and 9.33 pC at 0.2, 0.5 and 1 us steps (failure note on the
sign-off's time budget), so its figures below hold to about 5 %. The
sign-off takes the quiescent current at tt only, the power-down current at ff
only, PG and BOI with EN low at 1.2, 1.5 and 1.95 V, the start-up and RDY rows
on the nominal die at 1.2, 1.5 and 1.95 V, and the chatter estimate on the
nominal die.

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - tt
     - ss
     - ff
     - Samples, tt
     - Samples, tt, ss and ff
     - Limit
   * - rising threshold, untrimmed
     - code 16, 0.1 V/ms
     - 1.294 V
     - 1.361 V
     - 1.224 V
     - 1.268 to 1.310 V
     - 1.197 to 1.377 V
     - 1.10 to 1.55 V
   * - trim code
     - one rising ramp at 27 C
     - 15
     - 19
     - 11
     - -
     - -
     - 0 to 31
   * - rising threshold, trimmed
     - one trim at 27 C, 0.1 V/ms
     - 1.309 V
     - 1.310 V
     - 1.299 V
     - 1.305 to 1.317 V
     - 1.301 to 1.319 V
     - 1.27 to 1.35 V
   * - falling threshold, trimmed
     - 0.1 V/ms
     - 1.242 V
     - 1.243 V
     - 1.231 V
     - 1.236 to 1.249 V
     - 1.231 to 1.251 V
     - 1.20 to 1.30 V
   * - falling threshold, trimmed
     - 1 V/ms
     - 1.229 V
     - 1.227 V
     - 1.222 V
     - 1.222 to 1.236 V
     - 1.220 to 1.236 V
     - at least 1.215 V (project)
   * - hysteresis, trimmed
     - 0.1 V/ms
     - 67.4 mV
     - 67.5 mV
     - 68.2 mV
     - 66.5 to 69.0 mV
     - 66.3 to 70.7 mV
     - at least 40 mV
   * - PG edges on the threshold ramp
     - 0.1 V/ms, up and down
     - 2
     - 2
     - 2
     - 2
     - 2
     - exactly 2
   * - PG on a ramp from 0 V, CMOS input alone
     - 1 and 10 V/ms to 1.15 V
     - 4.03 %
     - 3.55 %
     - 4.46 %
     - at most 4.04 %
     - at most 4.47 %
     - at most 10 %
   * - PG on a ramp from 0 V, CMOS input and 2 pF
     - 1 and 10 V/ms to 1.15 V
     - 0.882 %
     - 0.849 %
     - 0.893 %
     - at most 0.884 %
     - at most 0.894 %
     - at most 10 %
   * - PG at a static 0.15 V, CMOS input alone
     - last 0.1 s of 2 s
     - 0.042 %
     - 0.80 %
     - 0.0084 %
     - at most 0.052 %
     - at most 0.97 %
     - at most 10 % (project)
   * - PG below the cut-off
     - harvest record down to 0 V
     - 0.884 %
     - 0.849 %
     - 0.893 %
     - at most 0.885 %
     - at most 0.893 %
     - at most 10 %
   * - harvest cycles
     - harvest record
     - 7
     - 7
     - 7
     - 7
     - 7
     - at least 3
   * - PG with EN low
     - static VSTORE at the corner
     - 1.1e-07 %
     - 1.4e-07 %
     - 2.1e-07 %
     - at most 1.7e-07 %
     - at most 2.1e-07 %
     - at most 10 %
   * - quiescent current
     - EN high, worse PG state
     - 118.8 nA
     - 90.0 nA
     - 211.9 nA
     - 111.0 to 134.5 nA
     - (tt only)
     - at most 300 nA (tt, 1.5 V)
   * - power-down current
     - EN low
     - 0.130 nA
     - 0.096 nA
     - 0.362 nA
     - (ff only)
     - 0.351 to 0.397 nA
     - at most 20 nA (ff, 1.95 V)
   * - wake-up, EN to valid PG
     - static 1.2 to 1.95 V
     - 67.6 us
     - 94.7 us
     - 46.1 us
     - 62.0 to 75.7 us
     - 42.4 to 109.2 us
     - at most 200 us
   * - false PG edges on enable
     - static 1.2 to 1.95 V
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - enable charge above the settled current
     - static 1.2 to 1.95 V
     - 16.5 pC
     - 17.4 pC
     - 13.0 pC
     - 12.9 to 18.1 pC
     - 11.6 to 19.8 pC
     - aim 20 pC (project)
   * - start-up, 10 us ramp to RDY and VREF
     - 1.2, 1.5 and 1.95 V, longest
     - 103.1 us
     - 142.9 us
     - 68.0 us
     - 59.2 to 103.1 us
     - 40.1 to 142.9 us (nominal die)
     - at most 200 us
   * - RDY after VREF within 1 %
     - 1.2, 1.5 and 1.95 V, shortest
     - 32.0 us
     - 54.8 us
     - 17.5 us
     - 32.0 to 40.5 us
     - 17.5 to 60.6 us (nominal die)
     - at least 0 (project)
   * - chatter margin, estimate from .noise
     - at the trip point
     - 21.0
     - 22.1
     - 29.5
     - 21.0
     - 21.0 to 29.5
     - at least 10
   * - BOI warning level, trimmed
     - 0.1 V/ms fall from 1.6 V
     - 1.399 V
     - 1.400 V
     - 1.400 V
     - 1.383 to 1.428 V
     - 1.382 to 1.444 V
     - 1.34 to 1.46 V (project)
   * - BOI release, trimmed
     - 0.1 V/ms rise to 1.6 V
     - 1.423 V
     - 1.425 V
     - 1.422 V
     - 1.407 to 1.452 V
     - 1.406 to 1.467 V
     - 
   * - BOI hysteresis
     - release minus level
     - 23.7 mV
     - 24.4 mV
     - 22.5 mV
     - 23.3 to 24.9 mV
     - 22.2 to 25.8 mV
     - 10 to 40 mV (project)
   * - BOI lead over PG's fall
     - 15 V/ms from 1.5 V
     - 187 mV
     - 204 mV
     - 217 mV
     - 172 to 225 mV
     - 172 to 260 mV
     - at least 60 mV (project)
   * - BOI delay from its tap crossing VREF plus its trip
     - 15 V/ms from 1.5 V
     - 4.08 us
     - 6.47 us
     - 1.75 us
     - 3.67 to 4.64 us
     - 1.44 to 7.51 us
     - at most 6 us (project, pending)
   * - warning comparator input at its trip
     - 0.1 V/ms fall
     - 1.2 mV
     - 0.9 mV
     - 4.1 mV
     - -4.5 to 3.7 mV
     - -4.8 to 7.7 mV
     - 
   * - PG's fall
     - 15 V/ms from 1.5 V
     - 1.043 V
     - 0.965 V
     - 1.059 V
     - 1.008 to 1.069 V
     - 0.900 to 1.081 V
     - 
   * - BOI with PG low
     - ramps from 0 V at 1 and 10 V/ms, both loads
     - 3.95 %
     - 3.50 %
     - 4.42 %
     - at most 3.96 %
     - at most 4.42 %
     - at most 10 % (project)
   * - BOI with PG low
     - every wake case
     - 0.83 %
     - 0.81 %
     - 0.85 %
     - at most 0.83 %
     - at most 0.85 %
     - at most 10 % (project)
   * - BOI at a static 0.15 V, CMOS input alone
     - last 0.1 s of 2 s
     - 0.042 %
     - 0.79 %
     - 0.0084 %
     - at most 0.062 %
     - at most 1.3 %
     - at most 10 % (project)
   * - BOI with EN low
     - static VSTORE at the corner
     - 1.1e-07 %
     - 1.4e-07 %
     - 2.1e-07 %
     - at most 1.7e-07 %
     - at most 2.1e-07 %
     - at most 10 % (project)
   * - false BOI edges on enable
     - static 1.5 and 1.95 V
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0 (project)
   * - VREF's largest excursion
     - within 50 us of a PG edge
     - 3.5 mV
     - 3.6 mV
     - 3.4 mV
     - 3.1 to 4.2 mV
     - 2.9 to 4.8 mV
     - 
   * - VREF's largest excursion
     - within 50 us of a BOI edge
     - 3.2 mV
     - 3.2 mV
     - 2.8 mV
     - 3.1 to 3.4 mV
     - 2.5 to 3.4 mV
     - 

The trimmed rising threshold meets the 20 mV stretch row at every corner. The
comparator trips a fixed delay late, so its lag grows in proportion to the
slope (section 8.4). At 0.1 V/ms it is 1.32 to 1.56 mV rising and 1.33 to
1.60 mV falling at tt, 1.64 to 1.99 and 1.62 to 1.97 mV at ss, and 1.05 to
1.22 and 0.90 to 1.04 mV at ff, over ten samples on the extracted core (the
ramp bench's records in the same sign-off run), inside the 4 mV budget of the
comparator. The trim ramp runs at the
specification's slope, so the rising lag is trimmed out, and the falling
thresholds keep 31 mV to 1.20 V at 0.1 V/ms and 20 mV at 1 V/ms.

5.2 Temperature
~~~~~~~~~~~~~~~

One die trimmed at 27 C and ramped at 0, 27 and 70 C (block bench
``trim_tc``, nominal die, ``signoff sim benches/blocks/macro.toml trim_tc
--corner tt,ss,ff -j 8 --out build/runs/temperature``, ``make
run-temperature JOBS=8``, 2026-12-24) rises at the thresholds below. The figures are
from the extracted core with the buffers' schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - 0 C
     - 27 C
     - 70 C
   * - tt
     - 15
     - 1.3116 V
     - 1.3091 V
     - 1.3074 V
   * - ss
     - 19
     - 1.3101 V
     - 1.3080 V
     - 1.3066 V
   * - ff
     - 11
     - 1.3057 V
     - 1.3026 V
     - 1.2988 V

The nominal tt die moves by at most 2.6 mV from its 27 C threshold between 0
and 70 C, and the ff die by at most 3.7 mV.

5.3 Supply Current against VSTORE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quiescent current of the nominal die with EN high, in the PG state that
draws more, is listed below (``iq`` bench, ``signoff sim signoff/anise.toml iq
--corner tt,ss,ff --at vdd=1.2,1.35,1.5,1.65,1.8,1.95 --samples 0 -j 8 --out
build/runs/iq``, ``make run-iq JOBS=8``, 2026-12-24, extracted core). The ss and ff
corners keep their own temperatures (0 C and 70 C) at every supply. The
warning comparator adds four units of I0 to the figures of the landing before
it, and the output buffers' low-supply hold adds about 0.4 nA at ff and 70 C
with PG high.

.. list-table::
   :header-rows: 1

   * - VSTORE
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
   * - 1.20 V
     - 110.9 nA
     - 90.0 nA
     - 149.2 nA
   * - 1.35 V
     - 114.9 nA
     - 93.4 nA
     - 157.8 nA
   * - 1.50 V
     - 118.8 nA
     - 96.8 nA
     - 167.8 nA
   * - 1.65 V
     - 122.8 nA
     - 100.2 nA
     - 179.6 nA
   * - 1.80 V
     - 126.8 nA
     - 103.6 nA
     - 194.0 nA
   * - 1.95 V
     - 130.8 nA
     - 107.0 nA
     - 211.9 nA

5.4 Corner Crossings
~~~~~~~~~~~~~~~~~~~~

The ranges allow two crossings beyond the specification's corners: ss at 0 C
and 1.95 V, and ff at 70 C and 1.2 V. The threshold, glitch, wake and
power-down benches were run there with ten samples
(``signoff sim benches/blocks/macro.toml BENCH --corner ss_hv`` and
``--corner ff_lv``, 2026-12-23).

The figures are from the extracted core with the buffer's schematic, and every
run completed. They were made on the netlists before the brown-out interrupt
and were not rerun since, except the boi bench, whose figures are given after
the table, and the glitch bench, whose rows in the table were rerun on the
buffer with its low-supply hold (``signoff sim benches/blocks/macro.toml
glitch --corner ss_hv,ff_lv --samples 10``, 2026-12-24). Its ramps take the
worse of the two loads, and its static case at 0.15 V reads the same at the
crossings as at ss and ff, since neither the supply nor the passives of a
corner act at 0.15 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C, 1.95 V
     - ff, 70 C, 1.2 V
     - Limit
   * - rising threshold, untrimmed
     - 1.337 to 1.405 V
     - 1.195 to 1.266 V
     - 1.10 to 1.55 V
   * - rising threshold, trimmed
     - 1.304 to 1.320 V
     - 1.298 to 1.313 V
     - 1.27 to 1.35 V
   * - falling threshold, trimmed
     - 1.237 to 1.253 V
     - 1.228 to 1.244 V
     - 1.20 to 1.30 V
   * - PG on ramps from 0 V at 1 and 10 V/ms, CMOS input alone
     - 4.33 to 4.49 %
     - 3.42 to 3.54 %
     - at most 10 %
   * - PG on the same ramps, CMOS input and 2 pF
     - 0.86 to 0.90 %
     - 0.82 to 0.85 %
     - at most 10 %
   * - PG 2 s after a ramp to a static 0.15 V, CMOS input alone
     - 0.56 to 0.97 %
     - 0.0064 to 0.010 %
     - at most 10 %
   * - BOI on the same ramps, both loads
     - 3.46 to 4.43 %
     - 2.73 to 3.50 %
     - at most 10 %
   * - BOI 2 s after a ramp to a static 0.15 V
     - 0.70 to 1.29 %
     - 0.0080 to 0.012 %
     - at most 10 %
   * - wake-up, EN to valid PG
     - 69.2 to 97.0 us
     - 48.8 to 63.1 us
     - at most 200 us
   * - false PG edges on enable
     - 0
     - 0
     - 0
   * - enable charge above the settled current
     - 12.4 to 16.3 pC
     - 11.3 to 13.8 pC
     - aim 20 pC
   * - power-down current, EN low
     - 0.137 to 0.138 nA
     - 0.163 to 0.176 nA
     - at most 20 nA
   * - PG with EN low
     - at most 3.5e-7 %
     - at most 4.7e-7 %
     - at most 10 %

5.5 Mismatch
~~~~~~~~~~~~

The untrimmed trip point spreads by 20.4 mV (one sigma at VSTORE, tt) from
threshold mismatch: 11.8 mV from the current reference, 12.3 mV from the
voltage reference and 11.3 mV from the comparator. The largest single shares
are the current reference's diode MP1 (10.1 mV), the reference's MP5
(9.6 mV) and the comparator's M2A (4.7 mV) (block bench ``spread``,
2026-12-23, schematic, nominal neighbours). The unit current I0 spreads by 6.4 % (one
sigma, block bench ``iref_spread``), and 200 samples of the current reference
at ss and 0 C all raise RDY (``signoff sim benches/blocks/blocks.toml iref
--corner ss --samples 200``, 2026-12-23, schematic).

The 200-sample Monte Carlo run at ss and 0 C is ``make mc``. The run below was
made on the netlists before the brown-out interrupt and was not repeated at
this landing; ``make mc`` now also runs the boi and fall benches. Each sample is
trimmed and runs the threshold ramp, glitch, wake and Iq benches with seed k
for sample k, on the extracted core. The run of 2026-12-23 (``make mc
SAMPLES=200 J=4``, 100.1 min of wall time at -j 4, 117 s of CPU a sample;
summary in ``runs/mc_ss_200.md``) gave a yield of 200 of 200 samples on every
row at ss. The worst figures were as follows.

- Trimmed rising threshold: 1.3119 V mean, sigma 5.4 mV, worst 1.3217 V.
- Falling threshold: 1.2447 V mean, worst 1.2342 V at 0.1 V/ms, and 1.2167 V
  at 1 V/ms, against the project row's 1.215 V.
- Hysteresis: at least 64.8 mV.
- Wake-up: at most 127.1 us.
- PG on ramps from 0 V: at most 0.96 % of VSTORE.
- Quiescent current at 1.2 V: 62.8 to 91.5 nA.
- Trim codes: 16 to 22.

6 Typical Characteristics
-------------------------

Each plot below is drawn by a make target from a recorded run folder under
``build/runs/``, and its title names the run's command and date.

.. figure:: vth_temperature.png

   Trimmed rising threshold against temperature at each corner, one nominal
   die trimmed at 27 C, extracted core (``make plot-temperature`` from
   ``make run-temperature``). The dotted lines are the 20 mV stretch window
   around 1.31 V.

.. figure:: iq_vstore.png

   Quiescent current against VSTORE at each corner, nominal die, extracted
   core (``make plot-iq`` from ``make run-iq``).

.. figure:: wake_tt.png

   Wake-up at tt, nominal die, extracted core (``make plot-wake`` from ``make
   run-wake``). VSTORE ramps to 1.5 V with EN low, and EN rises at 0.2 ms.
   VREF overshoots as the reference starts and settles before RDY rises, and
   PG follows RDY. A 10 us EN-low pulse at 0.6 ms takes PG low and back
   high. VSTORE is then lowered into the window (1.26 V), where a second
   EN-low pulse at 1.4 ms leaves PG low, since a re-enable starts from the
   rising threshold.

.. figure:: discharge_slope.png

   Trimmed falling threshold against the discharge slope of VSTORE, nominal
   die at each corner, extracted core (``make plot-discharge`` from ``make
   run-discharge``). At 30 V/ms PG falls only once VSTORE has stopped at the
   ramp's 0.9 V floor (section 8.4).

.. figure:: boi_tt.png

   BOI at tt, nominal die, extracted core (``make plot-boi`` from ``make
   run-boi``, 2026-12-24). On the warning ramp PG and BOI rise together on
   the 1 V/ms part, BOI falls at the release near 1.42 V on the 0.1 V/ms rise
   and rises again at the warning level near 1.40 V on the 0.1 V/ms fall,
   which ends at 1.30 V with PG still high. The lower panels show VREF, VSENSE and the warning comparator's tap;
   the tap steps by one unit run at each BOI edge and with the hysteresis
   segment at each PG edge. On the 15 V/ms discharge VREF droops as the store
   slews.

.. figure:: boi_warning.png

   Warning time from BOI's rise to PG's fall against the discharge slope,
   nominal die at each corner, extracted core (``make plot-warning`` from
   ``make run-discharge``). A slope at which BOI did not rise before PG fell
   has no point.

.. figure:: harvest_tt.png

   Harvest record at tt, 27 C, nominal die, extracted core (``make demo``,
   which runs ``signoff sim signoff/anise.toml harvest --corner tt --samples
   0``, 2026-12-24).

.. figure:: harvest_model.png

   Harvest record at tt with the transistors and the behavioural model
   overlaid, with BOI below, drawn by ``make plot-model`` from the runs of the
   ``harvest`` and ``model`` benches at tt (2026-12-24). BOI follows PG there,
   because the record never reaches the warning level.

.. figure:: mc_thresholds.png

   Untrimmed (code 16, trim run at 27 C) and trimmed rising thresholds of the
   200 Monte Carlo samples at ss and 0 C, extracted core, drawn by ``make
   plot-mc`` from ``runs/mc_ss_200.csv`` (``make mc``, 2026-12-23).

7 Operation
-----------

7.1 Thresholds
~~~~~~~~~~~~~~

The divider places VSENSE at VSTORE times R_low over R_total, and the
comparator raises PG once VSENSE exceeds VREF. Every resistor of the divider
is a whole number of identical res_xhigh_po units: 160 in the upper leg
(RU), 4, 8, 16, 32 and 64 in the five trim segments (RS0 to RS4), 100 in the
lower leg (RL) and 8 in the hysteresis segment (RH), about 51 Mohm in all at
code 16. While PG is low, MH shorts the hysteresis segment. While PG is high
the segment joins the lower leg, so the falling threshold is 95 % of the
rising one (5.1 % of hysteresis in the divider block bench at tt). The
comparator trips a few millivolts late on a ramp (the lag), which adds to the
hysteresis measured on a ramp.

7.2 Trim
~~~~~~~~

The five trim segments sit at the top of the divider, and TRIM bit k shorts
the segment of 4 x 2^k units. Each step is therefore 1.25 % of the total
resistance at code 16 (4 of 320 units), and the rising threshold follows

   V_rise(code) = V_rise(16) (96 - code) / 80

so code 0 raises it by 20 % while code 31 lowers it by 18.75 %. A die is
trimmed once, at 27 C, by the procedure below.

1. Tie TRIM[4:0] to code 16 (10000) and EN to VSTORE.
2. Ramp VSTORE from 0 V to 0.9 V, hold it, and ramp it from 0.9 V upward at
   0.1 V/ms, to 1.95 V at most.
3. Record VSTORE where PG crosses half of VSTORE on its first rise. This is
   V_rise(16). A ramp on which PG never rises fails the die.
4. Take the code from the table below, or compute it as

      code = round(96 - 80 x 1.31 V / V_rise(16)), clipped to 0 to 31,

   rounding halves up, and tie TRIM[4:0] to it for good.

The computation is ``anise_meas.trim.trim_code``, which the trim testbench
runs on every die. The code table follows from the divider law and the
segment units above. A die is left within half a step (0.625 %, 8.2 mV at
1.31 V) of 1.31 V when its untrimmed threshold lies between 1.097 and 1.600 V.

.. list-table::
   :header-rows: 1

   * - Code
     - TRIM[4:0]
     - Trim units in series
     - V_rise / V_rise(16)
     - Chosen for V_rise(16) from
     - to below
   * - 0
     - 00000
     - 124
     - 1.2000
     - (any lower)
     - 1.097 V
   * - 1
     - 00001
     - 120
     - 1.1875
     - 1.097 V
     - 1.109 V
   * - 2
     - 00010
     - 116
     - 1.1750
     - 1.109 V
     - 1.121 V
   * - 3
     - 00011
     - 112
     - 1.1625
     - 1.121 V
     - 1.133 V
   * - 4
     - 00100
     - 108
     - 1.1500
     - 1.133 V
     - 1.145 V
   * - 5
     - 00101
     - 104
     - 1.1375
     - 1.145 V
     - 1.158 V
   * - 6
     - 00110
     - 100
     - 1.1250
     - 1.158 V
     - 1.171 V
   * - 7
     - 00111
     - 96
     - 1.1125
     - 1.171 V
     - 1.184 V
   * - 8
     - 01000
     - 92
     - 1.1000
     - 1.184 V
     - 1.198 V
   * - 9
     - 01001
     - 88
     - 1.0875
     - 1.198 V
     - 1.212 V
   * - 10
     - 01010
     - 84
     - 1.0750
     - 1.212 V
     - 1.226 V
   * - 11
     - 01011
     - 80
     - 1.0625
     - 1.226 V
     - 1.240 V
   * - 12
     - 01100
     - 76
     - 1.0500
     - 1.240 V
     - 1.255 V
   * - 13
     - 01101
     - 72
     - 1.0375
     - 1.255 V
     - 1.270 V
   * - 14
     - 01110
     - 68
     - 1.0250
     - 1.270 V
     - 1.286 V
   * - 15
     - 01111
     - 64
     - 1.0125
     - 1.286 V
     - 1.302 V
   * - 16
     - 10000
     - 60
     - 1.0000
     - 1.302 V
     - 1.318 V
   * - 17
     - 10001
     - 56
     - 0.9875
     - 1.318 V
     - 1.335 V
   * - 18
     - 10010
     - 52
     - 0.9750
     - 1.335 V
     - 1.352 V
   * - 19
     - 10011
     - 48
     - 0.9625
     - 1.352 V
     - 1.370 V
   * - 20
     - 10100
     - 44
     - 0.9500
     - 1.370 V
     - 1.388 V
   * - 21
     - 10101
     - 40
     - 0.9375
     - 1.388 V
     - 1.407 V
   * - 22
     - 10110
     - 36
     - 0.9250
     - 1.407 V
     - 1.426 V
   * - 23
     - 10111
     - 32
     - 0.9125
     - 1.426 V
     - 1.446 V
   * - 24
     - 11000
     - 28
     - 0.9000
     - 1.446 V
     - 1.466 V
   * - 25
     - 11001
     - 24
     - 0.8875
     - 1.466 V
     - 1.487 V
   * - 26
     - 11010
     - 20
     - 0.8750
     - 1.487 V
     - 1.508 V
   * - 27
     - 11011
     - 16
     - 0.8625
     - 1.508 V
     - 1.530 V
   * - 28
     - 11100
     - 12
     - 0.8500
     - 1.530 V
     - 1.553 V
   * - 29
     - 11101
     - 8
     - 0.8375
     - 1.553 V
     - 1.576 V
   * - 30
     - 11110
     - 4
     - 0.8250
     - 1.576 V
     - 1.600 V
   * - 31
     - 11111
     - 0
     - 0.8125
     - 1.600 V
     - (any higher)

The trim ramp runs at the specification's slope, so the comparator's rising
lag is trimmed out with the divider's ratio. The nominal dies take code 15 at
tt, 19 at ss and 11 at ff.

7.3 Power-Up, Enable and Low Supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

RDY rises once the loop has settled and C1 has then charged to the gate voltage
of an NMOS unit at I0, 45 to 134 us after a 10 us supply ramp from 0 V, and
25 to 72 us after VREF is within 1 % of its final value (extracted core, nominal
dies). Until RDY, the comparator output and PG are held low. RDY falls as soon
as the loop loses its headroom on a falling supply, at VSTORE of 0.85 to
0.95 V, and the start-up and the delay are re-armed whenever the loop current
is low, so a store that sags and recovers restarts the reference. Enabling the
macro draws at most 15.9 pC from the store above its settled current (block
bench ``iref_inrush``, 2026-12-23, schematic), 13 mV on 1.2 nF. EN low opens the divider,
clamps the bias lines, forces RDY and PG low and leaves the macro drawing only
leakage.

Below about 0.6 V no bias current flows, and RDY and the comparator's output
are not defined yet. Each output buffer then holds its output low by itself.
A low PG switches a low-Vt keeper that holds the buffer's NAND output at
VSTORE, which keeps the low-Vt pull-down on, and a 0.5 pF MIM capacitor from
PG to VSS holds PG near 0 V, where no device conducts yet. The BOI buffer is
the same cell. On supply ramps from 0 V at 1 and 10 V/ms PG stays below
4.5 % of VSTORE with a CMOS input alone and below 0.9 % with 2 pF, and after
2 s at a static 0.15 V it stays below 1.0 % (section 5.1).

7.4 Brown-Out Interrupt
~~~~~~~~~~~~~~~~~~~~~~~

BOI warns the software that the store is running down while there is still
time to save its state and shed its load. It is high while PG is high and
VSTORE is below the warning level, and low otherwise, EN low and RDY low
included. When PG rises at the cut-in, BOI rises with it, because the store
is still below the warning level. A rising store releases BOI at about
1.42 V, and a falling store raises it again at about 1.40 V, ahead of PG's
fall near 1.245 V.

The warning level is a further tap of the same trimmed divider, so it follows
the trim. With PG high the string holds 328 units at code 16, of which 96 lie
below the warning tap (VW) and 95 below the release tap (VR). The warning
level is therefore 1.0677 times the rising threshold at code 16 and the
release 1.0789 times (1.0678 and 1.0796 in the divider block bench at tt),
which is 1.399 and 1.413 V on a die trimmed to 1.31 V. Over the trim range
the ratio moves from 1.063 at code 0 to 1.074 at code 31. Two transmission
gates switched by BOI select VW or VR for the warning comparator, so the
release applies only while BOI is high.

The warning comparator ``anise_boicmp`` has the PG comparator's topology with
VREF on its non-inverting input, so its output is high below the warning
level and RDY's hold of it low is the "above the warning level" state. A wake
at a static supply therefore gives no BOI pulse before the comparator has
decided. Its output drives two small inverters, and BOI's buffer is the PG
buffer with PG in EN's place. Trim cancels the PG comparator's offset but
not the warning comparator's, and it moves the warning level by the PG
comparator's offset, so the level spreads by about 3.4 times both offsets
(figures in section 5.1).

The warning time is the time from BOI's rise to PG's fall on a discharge. The
table below gives it for the nominal die at each corner (block bench
``discharge``, ``make run-discharge``, 2026-12-24, extracted core).

.. list-table::
   :header-rows: 1

   * - Slope of VSTORE
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
   * - 0.1 V/ms
     - 1.58 ms (158 mV)
     - 1.58 ms (158 mV)
     - 1.69 ms (169 mV)
   * - 1 V/ms
     - 157.0 us (157 mV)
     - 154.8 us (155 mV)
     - 168.3 us (168 mV)
   * - 15 V/ms
     - 12.4 us (187 mV)
     - 13.6 us (204 mV)
     - 14.5 us (217 mV)
   * - 30 V/ms
     - 5.9 us (178 mV)
     - none, PG fell first
     - 9.2 us (277 mV)

On a fast discharge the warning comparator answers its tap's crossing of VREF
late: 3.67 to 4.64 us at tt and 5.60 to 7.51 us at ss, nine of ten samples
over 6 us, against a budget of 6 us (section 11). The delay runs from the tap
crossing VREF plus the comparator's trip on the 0.1 V/ms warning ramp of the
same die, so the comparator's offset is not counted.

7.5 Blocks
~~~~~~~~~~

The six leaf cells are xschem schematics in ``xschem/``. The table below gives
their function and their supply current at tt, 27 C and 1.5 V from the block
benches in ``benches/blocks/`` (``signoff sim benches/blocks/blocks.toml
BENCH --corner tt``, 2026-12-23, schematic).

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Current
   * - ``anise_iref``
     - self-biased loop whose 1:32 pair at a 2:1 current ratio drops VT ln 64
       across the triode half of a self-cascode, with a cascode on the 32
       units; dead-loop flag and an injection that fades with the loop
       current; headroom replica; RDY delay on a 0.46 pF MIM capacitor
     - 27.4 nA
   * - ``anise_vref``
     - VREF = VGS1 + (VGS3 - VGS2) + (VGS5 - VGS4), every device in weak
       inversion, cascoded followers
     - 17.4 nA
   * - ``anise_div``
     - 51 Mohm res_xhigh_po divider with a standard-Vt power-down switch, five
       binary trim segments, a PG-switched hysteresis segment and the two
       BOI-selected warning taps
     - 29.5 nA
   * - ``anise_cmp``
     - pfet_01v8_lvt input pair (two W=3, L=4 units a side), NMOS mirror
       load, common-source second stage, outputs held low by RDY
     - 30.1 nA
   * - ``anise_boicmp``
     - warning comparator: pfet_01v8_lvt pair (two W=4, L=4 units a side)
       with VREF on its non-inverting input, NMOS mirror load (two W=2, L=4
       units a side), second stage, two output inverters, output held low by
       RDY
     - two tail and two load units of I0 (not run alone)
   * - ``anise_buf``
     - six-device Schmitt input between two L=20 current limits, NAND of the
       input, EN and RDY, inverter driving PG with a low-Vt pull-down; a
       low-Vt keeper of the NAND output switched by PG, and 0.5 pF from PG to
       VSS; a second instance drives BOI with PG in EN's place
     - under 0.1 nA

8 Application Notes
-------------------

8.1 Storage Capacitor
~~~~~~~~~~~~~~~~~~~~~

The macro is designed for a 1.2 nF store. Its own current discharges 1.2 nF
at about 0.08 V/ms (100 nA), so from the
cut-in at 1.31 V the macro alone would take the store to the cut-off in about
1.3 ms. Enabling the macro draws up to 16.9 pC above its settled current
(section 5.1), a step of 14 mV on 1.2 nF, which is well inside the 65 mV
hysteresis. The testbenches place 10 pF at the macro's VSTORE pin and drive
the store through 100 ohm.

8.2 Harvester
~~~~~~~~~~~~~

A current-source harvester charges the store at its current, less the
macro's, over 1.2 nF. The harvest testbench charges from 0 V with 0.5 uA
(about 0.33 V/ms net), far more slowly than the 10 V/ms ramps from 0 V on
which PG is shown to stay low. Below about
0.6 V nothing is biased, and the output buffers hold PG and BOI low by
themselves (section 7.3). The harvest record (section 6) shows seven
charge and discharge cycles at every corner, each with PG rising between 1.27
and 1.35 V and falling between 1.20 and 1.30 V.

8.3 Load
~~~~~~~~

PG is a push-pull output referenced to VSTORE, for a CMOS reset input and up
to 2 pF, and BOI likewise. The glitch testbench runs its supply ramps from
0 V at both ends of that range, a SKY130 inverter input alone and with 2 pF,
and its static case with the input alone. Every other testbench loads PG and
BOI with the inverter input and 2 pF. Each output also carries 0.5 pF inside
the macro, which holds it low on a supply ramp with no load beyond a CMOS
input (section 7.3), so the output edges are those of up to 2.5 pF. A
load that PG switches on adds to the discharge while PG is high. In the
harvest testbench a 0.75 uA load follows PG, and the store then discharges at
about 0.29 V/ms net.

8.4 Steepest Discharge
~~~~~~~~~~~~~~~~~~~~~~

PG falls a fixed delay after VSTORE crosses the static falling threshold, so
a steeper discharge lowers the VSTORE at which PG falls. The table below gives
that VSTORE for one nominal die at each corner, trimmed at 27 C, after a rise
to 1.5 V and a linear fall to 0.9 V at each slope (bench ``discharge``,
``signoff sim benches/blocks/macro.toml discharge --corner tt,ss,ff --samples
0 -j 8 --out build/runs/discharge``, ``make run-discharge JOBS=8``,
2026-12-24, extracted core).

.. list-table::
   :header-rows: 1

   * - Slope of VSTORE
     - Net current from 1.2 nF
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
   * - 0.1 V/ms
     - 0.12 uA
     - 1.2416 V
     - 1.2427 V
     - 1.2306 V
   * - 0.3 V/ms
     - 0.36 uA
     - 1.2387 V
     - 1.2389 V
     - 1.2288 V
   * - 1 V/ms
     - 1.2 uA
     - 1.2286 V
     - 1.2268 V
     - 1.2220 V
   * - 2 V/ms
     - 2.4 uA
     - 1.2152 V
     - 1.2102 V
     - 1.2109 V
   * - 3 V/ms
     - 3.6 uA
     - 1.2021 V
     - 1.1937 V
     - 1.1998 V
   * - 4 V/ms
     - 4.8 uA
     - 1.1889 V
     - 1.1772 V
     - 1.1886 V
   * - 5 V/ms
     - 6.0 uA
     - 1.1757 V
     - 1.1605 V
     - 1.1773 V
   * - 10 V/ms
     - 12 uA
     - 1.1093 V
     - 1.0749 V
     - 1.1192 V
   * - 15 V/ms
     - 18 uA
     - 1.0428 V
     - 0.9653 V
     - 1.0593 V
   * - 30 V/ms
     - 36 uA
     - 0.900 V (floor)
     - 0.900 V (floor)
     - 0.900 V (floor)
   * - steepest slope with PG above 1.20 V
     -
     - 3.14 V/ms (3.8 uA)
     - 2.57 V/ms (3.1 uA)
     - 2.98 V/ms (3.6 uA)

The last row is interpolated in the logarithm of the slope between the two
slopes that straddle 1.20 V (``anise_meas.discharge.steepest_slope``), which
errs low. From 0.1 to 5 V/ms the falling threshold drops in proportion to the
slope, within 0.7 mV of a least-squares line through the seven slopes, by
13.4 mV per V/ms at tt, 16.7 mV at ss and 10.9 mV at ff. PG thus falls 11 to
17 us after VSTORE crosses the static falling threshold. At 30 V/ms the comparator has not resolved before VSTORE
reaches the ramp's 0.9 V floor, where PG then falls.

The landing before the brown-out interrupt gave 3.73, 3.09 and 3.60 V/ms on
the same nominal dies. VREF now droops further on a fast fall, because it
also drives the warning comparator's pair and sees its taps switch, so PG
falls later at the steep slopes, while the falling thresholds at 0.1 and
1 V/ms moved by less than 1 mV. The fast fall of PG, which is not built yet,
addresses this.

Mismatch moves the steepest slope both ways. Ten fixed-seed mismatch samples
at each corner (``signoff sim benches/blocks/macro.toml discharge --corner
tt,ss,ff --samples 10 -j 2 --out build/runs/discharge-samples``, ``make
run-discharge-samples``, 2026-12-23, extracted core) gave the ranges below on
the netlists before the brown-out interrupt. This run was not repeated at
this landing, and its slopes will be lower now, as the nominal dies' are.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
   * - steepest slope with PG above 1.20 V
     - 2.97 to 4.52 V/ms
     - 2.29 to 4.00 V/ms
     - 3.01 to 5.25 V/ms
   * - falling threshold at 0.1 V/ms
     - 1.2373 to 1.2490 V
     - 1.2365 to 1.2525 V
     - 1.2285 to 1.2447 V
   * - falling threshold at 1 V/ms
     - 1.2252 to 1.2372 V
     - 1.2208 to 1.2380 V
     - 1.2200 to 1.2379 V

The worst sample (ss, sample 1, code 18) falls at 1.2365 V at 0.1 V/ms and
1.2208 V at 1 V/ms, 7.7 and 9.0 mV below the nominal ss die, and keeps PG
above 1.20 V up to 2.29 V/ms, a net discharge of 2.7 uA from 1.2 nF. The
falling thresholds at 0.1 and 1 V/ms agree with the sign-off rows
``vth_fall_trimmed`` and ``vth_fall_1vms_trimmed``, whose samples are the same
dies.

A design should therefore keep the net discharge of the store while PG is high
at or below 1 V/ms, which is 1.2 uA from 1.2 nF. There the trimmed falling
threshold is at least 1.220 V in every sample at every corner (row
``vth_fall_1vms_trimmed``).

8.5 Enable
~~~~~~~~~~

EN is a CMOS input referenced to VSTORE, active high. With EN high the macro
monitors VSTORE as described above. EN low opens the divider at its top, opens
the start-up branch, forces RDY low, clamps the bias lines and holds PG low
at once. The macro then draws only leakage, at most 0.28 nA at ff, 70 C and
1.95 V, with PG below 1e-6 % of VSTORE. EN low also returns the divider to
its rising tap, so a re-enable inside the hysteresis window starts from the
rising threshold and leaves PG low. The wake bench shows this with a 10 us
EN-low pulse at 1.26 V from PG high, after which PG stays low with no false
edge in any sample. After EN rises, PG is valid within 115.5 us at every
corner and sample. TRIM is static, and a change while the macro is enabled is
not specified.

9 Behavioural Model
-------------------

The Verilog-A model ``model/anise.va`` (module ``anise_pg``, ports VSTORE,
VSS, EN, PG and BOI) is compiled by OpenVAF into ``build/model/anise.osdi`` with
``make model``. It keeps the hysteresis as a continuous state s with
tau ds/dt = EN sigma((VSTORE - V_rise + s H) / w) - s, and drives PG to
EN RDY s VSTORE, where RDY follows EN after the measured start-up delay. It
draws the measured quiescent current while EN is high and the power-down
current while EN is low. It takes no trim input, because its V_rise is the
trimmed threshold of the die whose parameters it carries.

BOI is a second continuous state b, high below the warning level, with
tau_w db/dt = EN sigma((V_warning - VSTORE + b H_w) / w_w) - b, so its
threshold is the warning level while b is 0 and the release while b is 1.
BOI is driven to EN RDY s b VSTORE, so it is low whenever PG is. The bench
takes the warning level and release of the untrimmed die (code 16) at the
corner, less the lag that a 0.1 and a 1 V/ms ramp give, and scales them to the
trim code by the divider law, (R_up(code) + 108) / 328 in unit runs.

ngspice loads the compiled model from ``.spiceinit``, because an ``osdi``
command in a deck's ``.control`` block runs after the deck is parsed.

::

   * .spiceinit
   osdi build/model/anise.osdi

   * deck
   .model anise_typ anise_pg
   nmon vstore 0 en pg boi anise_typ

An instance name starts with N, as for every OSDI device. The ``model``
bench extracts V_rise, H, tau, the wake delay and Iq at each corner from the
transistors in the same run, writes them into the model's deck, and compares
the model's trimmed rising threshold with the transistors'. The model's
rising threshold is not copied: it follows from the die's untrimmed threshold
at the corner's temperature, the divider law and the trim code, less the
measured delay. The static thresholds are mapped onto V_rise and H through
the loop's folds, since the equation switches inside V_rise and V_rise - H
(failure note "Model thresholds set at the loop's fold").

The model's values of one run are written as a card such as the one below,
from the nominal tt die.

::

   .model anise_typ anise_pg v_rise=1.3168 hyst=0.0810 width=0.00162
   + tau=2.788e-06 v_warning=1.3997 hyst_warning=0.0245
   + width_warning=0.00049 tau_warning=9.23e-06 t_start=6.745e-05
   + v_on=0.9151 iq=1.121e-07 ioff=1.304e-10

The table below compares the model with the transistors on the nominal die
at each corner, extracted core, from the ``model`` bench of the sign-off run
of this landing (the ``.ci/run`` of 2026-12-24, at a relative tolerance of
1e-4).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - trim code
     - 15
     - 19
     - 11
     -
   * - transistors' trimmed rising threshold, 0.1 V/ms
     - 1.3095 V
     - 1.3104 V
     - 1.2996 V
     -
   * - model's rising threshold on the same ramp
     - 1.3098 V
     - 1.3100 V
     - 1.2998 V
     -
   * - difference, ``rise_err_mv`` (row ``model_agreement``)
     - 0.31 mV
     - 0.40 mV
     - 0.28 mV
     - at most 15 mV
   * - difference of the falling thresholds
     - 1.03 mV
     - 0.24 mV
     - 0.95 mV
     -
   * - transistors' and model's BOI level, 0.1 V/ms
     - 1.3999, 1.4003 V
     - 1.4009, 1.4007 V
     - 1.4003, 1.4012 V
     -
   * - difference, ``boi_err_mv`` (row ``model_boi_agreement``)
     - 0.40 mV
     - 0.18 mV
     - 0.86 mV
     - at most 15 mV
   * - harvest cycles of the long model record (row ``model_harvest``)
     - 129
     - 123
     - 137
     - at least 100
   * - cycles in which BOI rose and fell with PG (row ``model_harvest_boi``)
     - 129
     - 123
     - 137
     - at least 100
   * - transistors' and model's wake time at 1.5 V
     - 67.5, 67.5 us
     - 94.6, 94.6 us
     - 46.2, 46.2 us
     -
   * - PG/VSTORE after a 10 us EN-low pulse at 1.26 V from PG high
     - 7e-8 %
     - 5e-8 %
     - 1e-7 %
     -

The delay is calibrated at 0.1 V/ms, and at faster slopes the model's edges
lead or trail the transistors' (6 mV at 1 V/ms at tt on the landing before the
brown-out interrupt), so the model is for slow supplies, as a harvested store is, and not for fast edges. It holds no
mismatch: a card describes one die at one corner.

10 Layout
---------

The core (anise_iref, anise_vref, anise_cmp, anise_boicmp and anise_div) is
drawn by ``make layout`` in 625.3 um by 109.7 um (68,574 um2), with the blocks
in one row under a met3 channel. The 1:K pair of the current reference and its mirrors,
the pairs and sinks of the voltage reference and both comparators' pairs and
mirrors are matched arrays with dummies, and the divider is built from
identical res_xhigh_po units with end dummies. ``signoff run
signoff/core.toml`` passes DRC (Magic and KLayout), LVS and extraction, and
the core alone trips CMPO at 1.226 to 1.363 V over the three corners at code
16 on a 0.1 V/ms ramp. The buffers are not drawn. Each block's script writes its
wires out: the current reference lists its devices, the met3 track of each net
in each of its six channels and the met4 spines between them, and stops when a
terminal has no track or two nets share one. No router or generator library
draws any wire.

The ports below are labelled on metal in the top cell ``anise_core``.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VSTORE, VSS
     - supply and ground
   * - EN
     - enable
   * - TRIM0 to TRIM4
     - trim code
   * - PG
     - power good from the buffer, which selects the divider's hysteresis tap
   * - BOI
     - brown-out interrupt from its buffer, which selects the warning tap
   * - RDY
     - reference ready, to both buffers
   * - CMPO
     - comparator output, to the PG buffer
   * - WARNO
     - warning comparator output, to the BOI buffer

.. figure:: anise_core.png

   The drawn core, from left to right anise_iref, anise_vref, anise_cmp,
   anise_boicmp and anise_div (``make png`` from ``make layout``).

11 Limitations
--------------

The buffers are not drawn and are simulated from their schematic, so
``signoff`` marks every row "met on the schematic". The warning comparator
answers a 15 V/ms discharge within the 6 us budget at tt and ff but not at ss
(5.60 to 7.51 us, nine of ten samples over 6 us, row ``boi_delay_15vms`` in
``signoff/pending``), because VREF droops while the store slews, and PG itself
falls below 1.20 V on discharges steeper than about 3 V/ms. Both wait for the
fast fall of PG, which is not built yet. The 200-sample Monte Carlo summary
of section 5.5 and the corner crossings of section 5.4 other than the boi and
glitch benches were made on the netlists before the brown-out interrupt and
were not rerun. A command bench's run that leaves the rails is run once more
at half its time step, and only the second record gives figures (failure note
"Runs that visited a false solution of the divider"); no run of the sign-off
of section 5.1 needed it. Below about 0.1 V at a static supply the simulated
PG level is set by ngspice's minimum junction conductance as much as by the
devices (failure note "Output Buffer Undefined at a Low Supply"), so the static
row is taken at 0.15 V. The behavioural model describes one
die at one corner, with no mismatch, and its delay is calibrated at 0.1 V/ms
(section 9). The block row ``vref_level`` of the voltage reference (0.40 to
0.50 V) is missed at ff (0.381 V) on the schematic, with the macro's rows met;
the failure note "Reference Level Below Its Block Window at ff" records it.
No stress outside the recommended operating conditions was simulated.
