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
comparator raises PG once VSENSE exceeds VREF. Every resistor of the divider
is a whole number of identical res_xhigh_po units: 160 in the upper leg, 60 in
the trim segments at code 16, 100 in the lower leg and 8 in the hysteresis
segment, about 51 Mohm in all. While PG is high the hysteresis segment joins
the lower leg, so the falling threshold is 95 % of the rising one (5.1 % of
hysteresis in the divider block bench at tt). The comparator trips a few
millivolts late on a ramp (the lag), which adds to the hysteresis measured on
a ramp.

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
of an NMOS unit at I0, 45 to 134 us after a 10 us supply ramp from 0 V, and
25 to 72 us after VREF is within 1 % of its final value (extracted core, nominal
dies). Until RDY, the comparator output and PG are held
low. RDY falls as soon as the loop loses its headroom on a falling supply, at
VSTORE of 0.85 to 0.95 V, and the start-up and the delay are re-armed whenever
the loop current is low, so a store that sags and recovers restarts the
reference. Enabling the macro draws at most 15.9 pC from the store above its
settled current (block bench ``iref_inrush``, schematic), 13 mV on 1.2 nF. EN low opens the divider, clamps the bias lines, forces RDY and
PG low and leaves the macro drawing only leakage.

4 Blocks
--------

The five leaf cells are xschem schematics in ``xschem/``. The table below gives
their function and their supply current at tt, 27 C and 1.5 V from the block
benches in ``benches/blocks/`` (``signoff sim benches/blocks/blocks.toml
BENCH --corner tt``, schematic).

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
       binary trim segments and a PG-switched hysteresis segment
     - 29.5 nA
   * - ``anise_cmp``
     - pfet_01v8_lvt input pair (two W=3, L=4 units a side), NMOS mirror load, common-source
       second stage, outputs held low by RDY
     - 30.1 nA
   * - ``anise_buf``
     - six-device Schmitt input between two L=20 current limits, NAND of the
       input, EN and RDY, inverter driving PG
     - under 0.1 nA

5 Characteristics
-----------------

5.1 Electrical Characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below is from the sign-off run of this landing
(``signoff run signoff/anise.toml``, run on 2026-12-23 outside CI on the same
netlists and seeds as CI). The core is the extracted layout with its wiring
capacitance, and the buffer is its schematic, so ``signoff`` marks the rows
"met on the schematic". Rows with samples ran ten fixed-seed mismatch samples
at each corner: tt (27 C, 1.5 V), ss (0 C, 1.2 V, high resistance and
capacitance) and ff (70 C, 1.95 V, low resistance and capacitance).

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - tt
     - tt, ss and ff
     - Limit
   * - rising threshold, untrimmed
     - code 16, 0.1 V/ms
     - 1.269 to 1.336 V
     - 1.195 to 1.405 V
     - 1.10 to 1.55 V
   * - rising threshold, trimmed
     - one trim at 27 C, 0.1 V/ms
     - 1.303 to 1.317 V
     - 1.298 to 1.320 V
     - 1.27 to 1.35 V
   * - falling threshold, trimmed
     - 0.1 V/ms
     - 1.237 to 1.249 V
     - 1.229 to 1.253 V
     - 1.20 to 1.30 V
   * - falling threshold, trimmed
     - 1 V/ms
     - 1.225 to 1.237 V
     - 1.220 to 1.238 V
     - at least 1.215 V (project)
   * - hysteresis, trimmed
     - 0.1 V/ms
     - 65.7 to 69.2 mV
     - 65.2 to 72.8 mV
     - at least 40 mV
   * - PG on a ramp from 0 V
     - 1 and 10 V/ms to 1.15 V
     - at most 0.98 % of VSTORE
     - at most 0.98 %
     - at most 10 %
   * - PG below the cut-off
     - harvest record down to 0 V
     - at most 0.98 %
     - at most 0.98 %
     - at most 10 %
   * - PG with EN low
     - static 1.2, 1.5, 1.95 V
     - at most 3.9e-7 %
     - at most 4.7e-7 %
     - at most 10 %
   * - quiescent current
     - 27 C, 1.5 V, worse PG state
     - 90.6 to 114.0 nA
     - (tt only)
     - at most 300 nA
   * - power-down current
     - EN low, 70 C, 1.95 V
     - (ff only)
     - 0.255 to 0.275 nA
     - at most 20 nA
   * - wake-up, EN to valid PG
     - static 1.2 to 1.95 V
     - 59.3 to 80.5 us
     - 42.0 to 115.5 us
     - at most 200 us
   * - enable charge above the settled current
     - static 1.2 to 1.95 V
     - 12.9 to 16.4 pC
     - 10.6 to 16.9 pC
     - aim 20 pC (project)
   * - start-up, 10 us ramp to RDY and VREF
     - 1.2, 1.5, 1.95 V, nominal
     - 65.2 to 95.0 us
     - 45.3 to 134.0 us
     - at most 200 us
   * - RDY after VREF within 1 %
     - 1.2, 1.5, 1.95 V, nominal
     - 40.8 to 48.9 us
     - 25.0 to 71.6 us
     - at least 0 (project)
   * - harvest cycles
     - harvest record
     - 7
     - 7
     - at least 3
   * - chatter margin, estimate from .noise
     - at the trip point, nominal
     - 32.8
     - 14.3 to 32.8
     - at least 10

The trimmed rising threshold meets the 20 mV stretch row at every corner. The
comparator's lag, estimated from the 0.1 and 1 V/ms ramps of the ``ramp``
bench, is 4.5 to 5.8 mV at VSTORE at tt, 6.1 to 7.5 mV at ss and 3.1 to
4.4 mV at ff on the extracted core (3.5 to 5.7 mV on the schematic), over the
plan's 4 mV budget. The trim ramp runs at the specification's slope, so the
rising lag is trimmed out, and the falling thresholds keep 28 mV to 1.20 V
at 0.1 V/ms and 20 mV at 1 V/ms.

5.2 Temperature
~~~~~~~~~~~~~~~

One die trimmed at 27 C and ramped at 0, 27 and 70 C (block bench
``trim_tc``, nominal die, ``signoff sim benches/blocks/macro.toml trim_tc
--corner C``) rises at the thresholds below.

The figures are from the extracted core with the buffer's schematic.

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
and 70 C.

5.3 Corner Crossings
~~~~~~~~~~~~~~~~~~~~

The ranges allow two crossings beyond the specification's corners: ss at 0 C
and 1.95 V, and ff at 70 C and 1.2 V. The threshold, glitch, wake and
power-down benches were run there with ten samples
(``signoff sim benches/blocks/macro.toml BENCH --corner ss_hv`` and
``--corner ff_lv``).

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

5.4 Mismatch
~~~~~~~~~~~~

The untrimmed trip point spreads by 20.4 mV (one sigma at VSTORE, tt) from
threshold mismatch: 11.8 mV from the current reference, 12.3 mV from the
voltage reference and 11.3 mV from the comparator. The largest single shares
are the current reference's diode MP1 (10.1 mV), the reference's MP5
(9.6 mV) and the comparator's M2A (4.7 mV) (block bench ``spread``,
schematic, nominal neighbours). The unit current I0 spreads by 6.4 % (one
sigma, block bench ``iref_spread``), and 200 samples of the current reference
at ss and 0 C all raise RDY (``signoff sim benches/blocks/blocks.toml iref
--corner ss --samples 200``, schematic).

6 Layout
--------

The core (anise_iref, anise_vref, anise_cmp and anise_div) is drawn by
``make layout`` in 572 um by 108 um (61,871 um2), with the blocks in one row
under a met3 channel (``doc/anise_core.png``). The 1:K pair of the current
reference and its mirrors, the pairs and sinks of the voltage reference and
the comparator's pair and mirror are matched arrays with dummies, and the
divider is built from identical res_xhigh_po units with end dummies. The ports
VSTORE, VSS, EN, TRIM0 to TRIM4, PG, RDY and CMPO are labelled on metal in the
top cell. ``signoff run signoff/core.toml`` passes DRC (Magic and KLayout),
LVS and extraction, and the core alone trips CMPO at 1.227 to 1.364 V over
the three corners at code 16 on a 0.1 V/ms ramp. The buffer is not drawn.
Each block's script writes its wires out: the current reference lists its
devices, the met3 track of each net in each of its six channels and the met4
spines between them, and stops when a terminal has no track or two nets
share one. No router or generator library draws any wire.

7 Limitations
-------------

The buffer is simulated from its schematic. The behavioural model and the
200-sample Monte Carlo target are not built yet, and they stand in
``signoff/pending``.
