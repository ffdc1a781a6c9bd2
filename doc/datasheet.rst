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
macro is supplied only from VSTORE and draws about 100 nA at 1.5 V. It is built
on SKY130 from MOS devices, res_xhigh_po resistors and MIM capacitors, with no
bipolar devices and no clock. The core is drawn in 572 um by 108 um.

A self-biased subthreshold current reference sets a unit current of about
5 nA. A MOS-only reference of weighted gate-source voltages, biased from it,
gives VREF near 0.40 V. A two-stage comparator compares VREF with a tap of a
trimmed resistive divider of VSTORE, and a Schmitt buffer passes its decision to
PG only while EN is high and the current reference reports itself ready.

The macro contains no clocked logic, since its gating by EN and RDY is done
by transistors. There is no logic bench and no OpenROAD flow, because there is
no logic to place.

Its main figures, over ten mismatch samples at each of the three corners on the
extracted core, are listed below (section 5.1 gives their runs).

- Rising threshold 1.298 to 1.320 V after one trim at 27 C (1.31 V within
  40 mV, and within the 20 mV stretch row).
- Falling threshold 1.229 to 1.253 V, hysteresis 65.2 to 72.8 mV.
- Quiescent current 90.6 to 114.0 nA at 1.5 V and 27 C, power-down current
  below 0.28 nA at 1.95 V and 70 C.
- Wake-up from EN to a valid PG within 115.5 us.
- PG below 1 % of VSTORE on supply ramps from 0 V at 1 and 10 V/ms.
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
     - power good, push-pull, for a CMOS input and 2 pF
   * - BOI
     - output
     - 0 or VSTORE
     - brown-out interrupt, active high, push-pull, for a CMOS input and 2 pF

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
     -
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
harvest iq ioff startup noise --corner tt,ss,ff --samples 0 -j 2 --out
build/runs/corners`` (``make run-corners``, 2026-12-23), and the untrimmed
threshold from ``signoff sim benches/blocks/macro.toml ramp --corner tt,ss,ff
--samples 0 -j 2 --out build/runs/untrimmed`` (``make run-untrimmed``,
2026-12-23). Static figures there are taken at the corner's own VSTORE. The
sample columns are from the sign-off run of this landing (``signoff run
signoff/anise.toml``, run on 2026-12-23 outside CI on the same netlists and
seeds as CI). The sign-off takes the quiescent current at tt only, the
power-down current at ff only, PG with EN low at 1.2, 1.5 and 1.95 V, the
start-up and RDY rows on the nominal die at 1.2, 1.5 and 1.95 V, and the
chatter estimate on the nominal die.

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
     - 1.296 V
     - 1.362 V
     - 1.225 V
     - 1.269 to 1.336 V
     - 1.195 to 1.405 V
     - 1.10 to 1.55 V
   * - trim code
     - one rising ramp at 27 C
     - 15
     - 19
     - 11
     -
     -
     - 0 to 31
   * - rising threshold, trimmed
     - one trim at 27 C, 0.1 V/ms
     - 1.310 V
     - 1.311 V
     - 1.302 V
     - 1.303 to 1.317 V
     - 1.298 to 1.320 V
     - 1.27 to 1.35 V
   * - falling threshold, trimmed
     - 0.1 V/ms
     - 1.243 V
     - 1.244 V
     - 1.233 V
     - 1.237 to 1.249 V
     - 1.229 to 1.253 V
     - 1.20 to 1.30 V
   * - falling threshold, trimmed
     - 1 V/ms
     - 1.232 V
     - 1.230 V
     - 1.226 V
     - 1.225 to 1.237 V
     - 1.220 to 1.238 V
     - at least 1.215 V (project)
   * - hysteresis, trimmed
     - 0.1 V/ms
     - 67.2 mV
     - 67.1 mV
     - 69.6 mV
     - 65.7 to 69.2 mV
     - 65.2 to 72.8 mV
     - at least 40 mV
   * - PG edges on the threshold ramp
     - 0.1 V/ms, up and down
     - 2
     - 2
     - 2
     - 2
     - 2
     - exactly 2
   * - PG on a ramp from 0 V
     - 1 and 10 V/ms to 1.15 V
     - 0.98 %
     - 0.96 %
     - 0.96 %
     - at most 0.98 %
     - at most 0.98 %
     - at most 10 %
   * - PG below the cut-off
     - harvest record down to 0 V
     - 0.98 %
     - 0.96 %
     - 0.96 %
     - at most 0.98 %
     - at most 0.98 %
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
     - 2.7e-7 %
     - 3.8e-7 %
     - 4.3e-7 %
     - at most 3.9e-7 %
     - at most 4.7e-7 %
     - at most 10 %
   * - quiescent current
     - EN high, worse PG state
     - 99.2 nA
     - 75.0 nA
     - 186.4 nA
     - 90.6 to 114.0 nA
     - (tt only)
     - at most 300 nA (tt, 1.5 V)
   * - power-down current
     - EN low
     - 0.088 nA
     - 0.064 nA
     - 0.259 nA
     - (ff only)
     - 0.255 to 0.275 nA (ff only)
     - at most 20 nA (ff, 1.95 V)
   * - wake-up, EN to valid PG
     - static 1.2 to 1.95 V
     - 69.0 us
     - 97.1 us
     - 47.7 us
     - 59.3 to 80.5 us
     - 42.0 to 115.5 us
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
     - 15.8 pC
     - 16.2 pC
     - 12.1 pC
     - 12.9 to 16.4 pC
     - 10.6 to 16.9 pC
     - aim 20 pC (project)
   * - start-up, 10 us ramp to RDY and VREF
     - 1.2, 1.5 and 1.95 V, longest
     - 95.0 us
     - 134.0 us
     - 61.6 us
     - 65.2 to 95.0 us
     - 45.3 to 134.0 us (nominal die)
     - at most 200 us
   * - RDY after VREF within 1 %
     - 1.2, 1.5 and 1.95 V, shortest
     - 40.8 us
     - 63.4 us
     - 25.0 us
     - 40.8 to 48.9 us
     - 25.0 to 71.6 us (nominal die)
     - at least 0 (project)
   * - chatter margin, estimate from .noise
     - at the trip point
     - 32.8
     - 21.9
     - 14.3
     - 32.8
     - 14.3 to 32.8 (nominal die)
     - at least 10

The trimmed rising threshold meets the 20 mV stretch row at every corner. The
comparator trips a fixed delay late, so its lag grows in proportion to the
slope (section 8.4). At 0.1 V/ms it is 1.07 to 1.39 mV rising and 1.15 to
1.46 mV falling at tt, 1.47 to 1.81 and 1.43 to 1.82 mV at ss, and 0.75 to
1.05 and 0.61 to 0.92 mV at ff, over ten samples on the extracted core
(``signoff sim signoff/anise.toml ramp --corner C --samples 10``, 2026-12-23),
inside the 4 mV budget of the comparator. The trim ramp runs at the
specification's slope, so the rising lag is trimmed out, and the falling
thresholds keep 28 mV to 1.20 V at 0.1 V/ms and 20 mV at 1 V/ms.

5.2 Temperature
~~~~~~~~~~~~~~~

One die trimmed at 27 C and ramped at 0, 27 and 70 C (block bench
``trim_tc``, nominal die, ``signoff sim benches/blocks/macro.toml trim_tc
--corner tt,ss,ff -j 2 --out build/runs/temperature``, ``make
run-temperature``, 2026-12-23) rises at the thresholds below. The figures are
from the extracted core with the buffer's schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - 0 C
     - 27 C
     - 70 C
   * - tt
     - 15
     - 1.3136 V
     - 1.3105 V
     - 1.3103 V
   * - ss
     - 19
     - 1.3113 V
     - 1.3098 V
     - 1.3081 V
   * - ff
     - 11
     - 1.3079 V
     - 1.3040 V
     - 1.3023 V

The nominal tt die moves by at most 3.1 mV from its 27 C threshold between 0
and 70 C, and the ff die by at most 3.9 mV.

5.3 Supply Current against VSTORE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quiescent current of the nominal die with EN high, in the PG state that
draws more, is listed below (``iq`` bench, ``signoff sim signoff/anise.toml iq
--corner tt,ss,ff --at vdd=1.2,1.35,1.5,1.65,1.8,1.95 --samples 0 -j 2 --out
build/runs/iq``, ``make run-iq``, 2026-12-23, extracted core). The ss and ff
corners keep their own temperatures (0 C and 70 C) at every supply.

.. list-table::
   :header-rows: 1

   * - VSTORE
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
   * - 1.20 V
     - 92.7 nA
     - 75.0 nA
     - 124.0 nA
   * - 1.35 V
     - 95.5 nA
     - 77.9 nA
     - 132.5 nA
   * - 1.50 V
     - 99.2 nA
     - 81.2 nA
     - 142.4 nA
   * - 1.65 V
     - 103.1 nA
     - 84.6 nA
     - 154.2 nA
   * - 1.80 V
     - 107.0 nA
     - 87.9 nA
     - 168.5 nA
   * - 1.95 V
     - 111.0 nA
     - 91.2 nA
     - 186.4 nA

5.4 Corner Crossings
~~~~~~~~~~~~~~~~~~~~

The ranges allow two crossings beyond the specification's corners: ss at 0 C
and 1.95 V, and ff at 70 C and 1.2 V. The threshold, glitch, wake and
power-down benches were run there with ten samples
(``signoff sim benches/blocks/macro.toml BENCH --corner ss_hv`` and
``--corner ff_lv``, 2026-12-23).

The figures are from the extracted core with the buffer's schematic, and every
run completed.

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
   * - PG on a 10 V/ms ramp from 0 V
     - at most 0.96 %
     - at most 0.96 %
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

The 200-sample Monte Carlo run at ss and 0 C is ``make mc``. Each sample is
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

.. figure:: harvest_tt.png

   Harvest record at tt, 27 C, nominal die, extracted core (``make demo``,
   which runs ``signoff sim signoff/anise.toml harvest --corner tt --samples
   0``, 2026-12-23).

.. figure:: harvest_model.png

   Harvest record at tt with the transistors and the behavioural model
   overlaid, drawn by ``make plot-model`` from the run of the ``model`` bench
   at tt.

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
``discharge``, ``make run-discharge``, «DISDATE», extracted core).

«WARNTABLE»

On a fast discharge the warning comparator answers its tap's crossing of VREF
late: «DELAYTT» at tt and «DELAYSS» at ss over ten samples, against a budget
of 6 us (section 11).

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
       input, EN and RDY, inverter driving PG; a second instance drives BOI
       with PG in EN's place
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
0.9 V nothing is biased, and PG stays below 1 % of VSTORE because the buffer's
pull-down conducts by default. The harvest record (section 6) shows seven
charge and discharge cycles at every corner, each with PG rising between 1.27
and 1.35 V and falling between 1.20 and 1.30 V.

8.3 Load
~~~~~~~~

PG is a push-pull output referenced to VSTORE, for a CMOS reset input and up
to 2 pF. Every testbench loads it with a SKY130 inverter input and 2 pF. A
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
0 -j 2 --out build/runs/discharge``, ``make run-discharge``, 2026-12-23,
extracted core).

.. list-table::
   :header-rows: 1

   * - Slope of VSTORE
     - Net current from 1.2 nF
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
   * - 0.1 V/ms
     - 0.12 uA
     - 1.2432 V
     - 1.2442 V
     - 1.2327 V
   * - 0.3 V/ms
     - 0.36 uA
     - 1.2407 V
     - 1.2408 V
     - 1.2311 V
   * - 1 V/ms
     - 1.2 uA
     - 1.2316 V
     - 1.2298 V
     - 1.2255 V
   * - 2 V/ms
     - 2.4 uA
     - 1.2197 V
     - 1.2153 V
     - 1.2158 V
   * - 3 V/ms
     - 3.6 uA
     - 1.2084 V
     - 1.2014 V
     - 1.2061 V
   * - 4 V/ms
     - 4.8 uA
     - 1.1974 V
     - 1.1875 V
     - 1.1966 V
   * - 5 V/ms
     - 6.0 uA
     - 1.1865 V
     - 1.1739 V
     - 1.1871 V
   * - 10 V/ms
     - 12 uA
     - 1.1330 V
     - 1.1056 V
     - 1.1399 V
   * - 30 V/ms
     - 36 uA
     - 0.900 V (floor)
     - 0.900 V (floor)
     - 0.9314 V
   * - steepest slope with PG above 1.20 V
     -
     - 3.73 V/ms (4.5 uA)
     - 3.09 V/ms (3.7 uA)
     - 3.60 V/ms (4.3 uA)

The last row is interpolated in the logarithm of the slope between the two
slopes that straddle 1.20 V (``anise_meas.discharge.steepest_slope``), which
errs low. From 0.1 to 5 V/ms the falling threshold drops in proportion to the
slope, within 0.9 mV of a straight line, by 11.6 mV per V/ms at tt, 14.3 mV at
ss and 9.4 mV at ff. PG thus falls 9 to 14 us after VSTORE crosses the static
falling threshold. At 30 V/ms the comparator has not resolved before VSTORE
reaches the ramp's 0.9 V floor, where PG then falls.

Mismatch moves the steepest slope both ways. Ten fixed-seed mismatch samples
at each corner (``signoff sim benches/blocks/macro.toml discharge --corner
tt,ss,ff --samples 10 -j 2 --out build/runs/discharge-samples``, ``make
run-discharge-samples``, 2026-12-23, extracted core) give the ranges below.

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
VSS, EN and PG) is compiled by OpenVAF into ``build/model/anise.osdi`` with
``make model``. It keeps the hysteresis as a continuous state s with
tau ds/dt = EN sigma((VSTORE - V_rise + s H) / w) - s, and drives PG to
EN RDY s VSTORE, where RDY follows EN after the measured start-up delay. It
draws the measured quiescent current while EN is high and the power-down
current while EN is low. It takes no trim input, because its V_rise is the
trimmed threshold of the die whose parameters it carries.

ngspice loads the compiled model from ``.spiceinit``, because an ``osdi``
command in a deck's ``.control`` block runs after the deck is parsed.

::

   * .spiceinit
   osdi build/model/anise.osdi

   * deck
   .model anise_typ anise_pg
   nmon vstore 0 en pg anise_typ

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

   .model anise_typ anise_pg v_rise=1.3186 hyst=0.0805 width=0.00161
   + tau=2.761e-06 t_start=6.890e-05 v_on=0.9075 iq=9.239e-08 ioff=8.806e-11

The table below compares the model with the transistors on the nominal die
at each corner, extracted core (``signoff sim signoff/anise.toml model
--corner tt,ss,ff --samples 0``, 2026-12-23).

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
     - 1.3105 V
     - 1.3113 V
     - 1.3023 V
     -
   * - model's rising threshold on the same ramp
     - 1.3117 V
     - 1.3113 V
     - 1.3011 V
     -
   * - difference, ``rise_err_mv`` (row ``model_agreement``)
     - 1.26 mV
     - 0.05 mV
     - 1.20 mV
     - at most 15 mV
   * - difference of the falling thresholds
     - 1.79 mV
     - 0.14 mV
     - 0.50 mV
     -
   * - harvest cycles of the long model record (row ``model_harvest``)
     - 127
     - 122
     - 133
     - at least 100
   * - transistors' and model's wake time at 1.5 V
     - 68.9, 68.9 us
     - 96.3, 96.3 us
     - 47.4, 47.4 us
     -
   * - PG/VSTORE after a 10 us EN-low pulse at 1.26 V from PG high
     - 5e-8 %
     - 4e-8 %
     - 7e-8 %
     -

The delay is calibrated at 0.1 V/ms. At 1 V/ms the model rises 6 mV earlier
than the transistors at tt (1.3154 against 1.3213 V), so the model is for
slow supplies, as a harvested store is, and not for fast edges. It holds no
mismatch: a card describes one die at one corner.

10 Layout
---------

The core (anise_iref, anise_vref, anise_cmp and anise_div) is drawn by
``make layout`` in 572 um by 108 um (61,871 um2), with the blocks in one row
under a met3 channel. The 1:K pair of the current reference and its mirrors,
the pairs and sinks of the voltage reference and the comparator's pair and
mirror are matched arrays with dummies, and the divider is built from
identical res_xhigh_po units with end dummies. ``signoff run
signoff/core.toml`` passes DRC (Magic and KLayout), LVS and extraction, and
the core alone trips CMPO at 1.227 to 1.364 V over the three corners at code
16 on a 0.1 V/ms ramp. The buffer is not drawn. Each block's script writes its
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
   * - RDY
     - reference ready, to the buffer
   * - CMPO
     - comparator output, to the buffer

.. figure:: anise_core.png

   The drawn core, from left to right anise_iref, anise_vref, anise_cmp and
   anise_div (``make png`` from ``make layout``).

11 Limitations
--------------

The buffer is not drawn and is simulated from its schematic, so ``signoff``
marks every row "met on the schematic". The behavioural model describes one
die at one corner, with no mismatch, and its delay is calibrated at 0.1 V/ms
(section 9). The block row ``vref_level`` of the voltage reference (0.40 to
0.50 V) is missed at ff (0.381 V) on the schematic, with the macro's rows met;
the failure note "Reference Level Below Its Block Window at ff" records it.
No stress outside the recommended operating conditions was simulated.
