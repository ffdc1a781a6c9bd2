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
macro is supplied only from VSTORE and draws about 110 nA at 1.5 V. It is built
on SKY130 from MOS devices, res_xhigh_po resistors and MIM capacitors, with no
bipolar devices and no clock.

A self-biased subthreshold current reference sets a unit current of about
5 nA. A MOS-only reference of weighted gate-source voltages, biased from it,
gives VREF near 0.45 V. A two-stage comparator compares VREF with a tap of a
trimmed resistive divider of VSTORE, and a Schmitt buffer passes its decision to
PG only while EN is high and the current reference reports itself ready.

2 Pins
------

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

The top subcircuit is ``anise VSTORE VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG``
in ``spice/anise.spice``.

3 Operation
-----------

3.1 Thresholds
~~~~~~~~~~~~~~

The divider places VSENSE at VSTORE times R_low over R_total, and the
comparator raises PG once VSENSE exceeds VREF. While PG is high a hysteresis
segment of 8.3 % of the lower leg joins the lower leg, so the falling threshold
is 95 % of the rising one. The comparator trips a few millivolts late on a ramp
(the lag), which adds to the hysteresis measured on a ramp.

3.2 Trim
~~~~~~~~

The five trim segments sit at the top of the divider. Each step is 1.25 % of
the total resistance at code 16, so the rising threshold follows

   V_rise(code) = V_rise(16) (96 - code) / 80

and code 0 raises it by 20 % while code 31 lowers it by 18.75 %. A die is
trimmed once, from one rising ramp at 0.1 V/ms and 27 C, with

   code = round(96 - 80 x 1.31 V / V_rise(16)), clipped to 0 to 31.

The computation is ``anise_meas.trim.trim_code``.

3.3 Power-Up, Enable and Low Supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

RDY rises once the loop has settled and C1 has then charged to the gate voltage
of an NMOS unit at I0, 20 to 125 us after EN, and at least 11 us after VREF is
within 1 % of its final value. Until RDY, the comparator output and PG are held
low. RDY falls as soon as the loop loses its headroom on a falling supply, at
VSTORE of 0.85 to 0.95 V, and the start-up and the delay are re-armed whenever
the loop current is low, so a store that sags and recovers restarts the
reference. Enabling the macro draws at most 14.4 pC from the store above its
settled current. EN low opens the divider, clamps the bias lines, forces RDY and
PG low and leaves the macro drawing only leakage.

4 Blocks
--------

The five leaf cells are xschem schematics in ``xschem/``. The table below gives
their function and their supply current at tt, 27 C and 1.5 V from the block
benches in ``benches/blocks/`` (schematic).

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Current
   * - ``anise_iref``
     - self-biased loop whose 1:32 pair at a 2:1 current ratio drops VT ln 64
       across the triode half of a self-cascode; dead-loop flag and an
       injection that fades with the loop current; headroom replica; RDY delay
       on a 0.46 pF MIM capacitor
     - 29.8 nA
   * - ``anise_vref``
     - VREF = VGS1 + (VGS3 - VGS2) + (VGS5 - VGS4), every device in weak
       inversion, cascoded followers
     - 18.2 nA
   * - ``anise_div``
     - 50 Mohm res_xhigh_po divider with a standard-Vt power-down switch, five
       binary trim segments and a PG-switched hysteresis segment
     - 30.0 nA
   * - ``anise_cmp``
     - pfet_01v8_lvt input pair (W=6, L=4), NMOS mirror load, common-source
       second stage, outputs held low by RDY
     - 30.1 nA
   * - ``anise_buf``
     - six-device Schmitt input between two L=20 current limits, NAND of the
       input, EN and RDY, inverter driving PG
     - under 0.1 nA

5 Characteristics
-----------------

The characteristics below are from the sign-off run of this landing
(``signoff run signoff/anise.toml``, transistor-level schematics, three
corners, ten fixed-seed mismatch samples where the row asks for them). They
cover the runs that completed; single runs that stopped on a solver overflow
inside the kit's behavioural resistor, and the misses, are listed in the
README's table of results and in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - Value
     - Limit
   * - rising threshold, untrimmed
     - code 16, 0.1 V/ms
     - 1.119 to 1.452 V
     - 1.10 to 1.55 V
   * - rising threshold, trimmed
     - one trim at 27 C, 0.1 V/ms
     - 1.290 to 1.365 V
     - 1.27 to 1.35 V
   * - falling threshold, trimmed
     - 0.1 V/ms
     - 1.225 to 1.285 V
     - 1.20 to 1.30 V
   * - hysteresis, trimmed
     - 0.1 V/ms
     - 63.1 to 80.3 mV
     - at least 40 mV
   * - comparator lag, estimate
     - 0.1 V/ms, from the 1 V/ms ramp
     - 2.6 to 7.3 mV
     - budget 4 mV
   * - quiescent current
     - tt, 27 C, 1.5 V
     - 74.7 to 144.3 nA
     - at most 300 nA
   * - power-down current
     - ff, 70 C, 1.95 V, EN low
     - 0.354 to 0.406 nA
     - at most 20 nA
   * - wake-up, EN to valid PG
     - static 1.2 to 1.95 V
     - 41.7 to 176.4 us
     - at most 200 us
   * - PG on a ramp from 0 V
     - 1 and 10 V/ms to 1.15 V
     - at most 0.26 % of VSTORE
     - at most 10 %
   * - chatter margin, estimate from .noise
     - at the trip point
     - 20.6 to 30.0
     - at least 10

The trimmed rising threshold of one fast, hot sample (1.365 V) is above its
limit: its untrimmed threshold at 27 C needs code 0 and its reference drifts up
between 27 C and 70 C. Two slow, cold samples give no valid PG within 400 us
of enable. The comparator's lag exceeds its 4 mV budget in the slower samples.

6 Limitations
-------------

The figures above come from the transistor-level schematics with estimated wire
loads. The core is not laid out yet, so no figure is from an extracted layout.
The behavioural model, the 200-sample Monte Carlo target and the planted faults
are not built yet. Every row and part that is not met or not built stands in
``signoff/pending``.
