# ANISE

ANISE is a nanowatt power-good monitor, built as a hard macro on SKY130. It sits on the 1.2 nF
storage capacitor of an RF energy harvester (VSTORE), holds a battery-less microcontroller in
reset with PG low until VSTORE passes 1.31 V, and pulls PG low again before VSTORE falls below
1.20 V. A MOS-only subthreshold reference is compared with a trimmed resistive divider of VSTORE,
and the comparator's decision reaches PG only while the current reference reports itself ready.
A brown-out interrupt, BOI, is high while PG is high and the store is below a warning level near
1.40 V, so the software is warned before PG falls. The macro draws about 120 nA at 1.5 V, is
trimmed once by a static 5-bit code, and is drawn in 625.3 um by 109.7 um (the core, without the output
buffers).

The blocks and their nets are shown below. Every block is supplied from VSTORE and VSS.

```
          ┌──────────┐ VBP, VBN ┌──────────┐  VREF  ┌──────────┐  CMPO  ┌──────────┐
 EN ─────►│   iref   ├─────────►│   vref   ├───────►│ cmp  (−) ├───────►│   buf    ├──┬──► PG
          │ start-up ├── RDY ──────────────────────►│      (+) │ RDY ──►│ Schmitt  │  │
          └──────────┘                              └────▲─────┘ EN ───►└──────────┘  │
 EN, TRIM[4:0] ───────────────►┌──────────┐  VSENSE      │                            │
                               │   div    ├──────────────┘                            │
                               │          │  VWARN ┌──────────┐  WARNO ┌─────────┐    │
                               │          ├───────►│boicmp (−)├───────►│   buf   ├─┬──┼──► BOI
                               │          │ VREF ─►│      (+) │ RDY ──►│ Schmitt │ │  │
                               └──▲────▲──┘        └──────────┘ PG ───►└─────────┘ │  │
                                  │    └─────────── warning tap select (BOI, PG) ──┘  │
                                  └──────────────── hysteresis tap select (PG) ───────┘
```

The macro contains no clocked logic, since its gating by EN and RDY is done by transistors. There
is no logic bench and no OpenROAD flow, because there is no logic to place.

The project needs the sign-off tool `signoff`, which judges every row of the specification. The
project does not check what `signoff` checks. Only a final line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list (`signoff/pending`).

The design, its pins, its figures and its application notes are in the datasheet
(`doc/datasheet.rst`).

## Results

The figures below come from the `.ci/run` of commit 613f0e7 on a clean clone with an empty HOME,
2026-12-24, whose `signoff run signoff/anise.toml` also writes its own table to
`build/signoff/anise/spec/table.md`. The core is the extracted layout with its wiring capacitance
and the two buffers are their schematic, so `signoff` marks each row "met on the schematic". Rows
with samples ran ten fixed-seed mismatch samples at each of tt, ss and ff; rows marked nominal ran
the nominal die. Every run of that sign-off completed and stayed within the rails at its first
attempt. The glitch rows take the worse of two loads on PG and BOI, a CMOS input alone and with
2 pF.

| Row | Limit | tt | tt, ss and ff |
|---|---|---|---|
| vth_rise_untrimmed | 1.1 to 1.55 V | 1.268 to 1.310 V | 1.197 to 1.377 V |
| vth_rise_trimmed | 1.27 to 1.35 V | 1.305 to 1.317 V | 1.301 to 1.319 V |
| vth_rise_trimmed_20mv (stretch) | 1.29 to 1.33 V | 1.305 to 1.317 V | 1.301 to 1.319 V |
| vth_fall_trimmed | 1.2 to 1.3 V | 1.236 to 1.249 V | 1.231 to 1.251 V |
| hysteresis | at least 40 mV | 66.5 to 69.0 mV | 66.3 to 70.7 mV |
| pg_low_ramp_1vms | at most 10 % | at most 4.04 % | at most 4.45 % |
| pg_low_ramp_10vms | at most 10 % | at most 4.04 % | at most 4.47 % |
| pg_low_below_cutoff | at most 10 % | at most 0.885 % | at most 0.893 % |
| pg_edges_window | exactly 2 | 2 | 2 |
| pg_no_false_wake | exactly 0 | 0 | 0 |
| chatter_estimate (nominal) | at least 10 | 21.0 | 21.0 to 29.5 |
| pg_low_en_low | at most 10 % | at most 1.7e-07 % | at most 2.1e-07 % |
| iq | at most 300 nA | 111.0 to 134.5 nA | (tt only) |
| iq_150 (stretch) | at most 150 nA | 111.0 to 134.5 nA | (tt only) |
| ioff | at most 20 nA | (ff only) | 0.351 to 0.397 nA |
| wakeup | at most 200 us | 62.0 to 75.7 us | 42.4 to 109.2 us |
| function_typical | at least 3 | 7 | (tt only) |
| function | at least 3 | 7 | 7 |
| startup (nominal) | at most 200 us | 59.2 to 103.1 us | 40.1 to 142.9 us |
| model_agreement (nominal) | at most 15 mV | 0.450 mV | 0.186 to 0.588 mV |
| model_harvest (nominal) | at least 100 | 127 | 123 to 136 |
| rdy_after_vref (project) (nominal) | at least 0 us | 32.0 to 40.5 us | 17.5 to 60.7 us |
| vth_fall_1vms_trimmed (project) | at least 1.215 V | 1.223 to 1.236 V | 1.221 to 1.236 V |
| pg_low_static (project) | at most 10 % | at most 0.052 % | at most 0.971 % |
| boi_level_trimmed (project) | 1.34 to 1.46 V | 1.383 to 1.428 V | 1.382 to 1.444 V |
| boi_hysteresis (project) | 10 to 40 mV | 23.3 to 24.9 mV | 22.2 to 25.8 mV |
| boi_lead_15vms (project) | at least 60 mV | 172.3 to 224.9 mV | 172.3 to 260.3 mV |
| boi_delay_15vms (project) | at most 6 us | 3.67 to 4.64 us | 1.44 to 7.51 us, missed at ss (pending) |
| boi_low_pg_low (project) | at most 10 % | at most 3.96 % | at most 4.42 % |
| boi_low_pg_low_wake (project) | at most 10 % | at most 0.834 % | at most 0.847 % |
| boi_low_en_low (project) | at most 10 % | at most 1.7e-07 % | at most 2.1e-07 % |
| boi_low_static (project) | at most 10 % | at most 0.062 % | at most 1.29 % |
| model_boi_agreement (project) (nominal) | at most 15 mV | 0.429 mV | 0.300 to 1.035 mV |
| model_harvest_boi (project) (nominal) | at least 100 | 127 | 123 to 136 |
| boi_false_wake (project) | exactly 0 | 0 | 0 |

`signoff run signoff/core.toml` passes DRC, LVS and extraction of the drawn core and its rows on
the core alone (CMPO trips at 1.226 to 1.363 V at code 16). The planted faults are the divider's
power-down switch gated by EN (caught by `ioff`), the hysteresis resistor drawn with twice its
units (caught by `model_harvest`), a dropped via at the hysteresis tap of the drawn divider
(caught by LVS), and two slips in BOI's release tap, both caught by `boi_hysteresis`: the release
switches wired to the level tap, so that BOI keeps no tap hysteresis and chatters at its level, and
the release segment drawn with three unit runs where one is meant, which gives 52 to 55 mV of
hysteresis on the nominal dies.

Rows that are not met yet, and parts of the later work that are not built yet, are listed in
`signoff/pending`, which CI prints at the end of every run. At this landing it holds the
warning comparator's delay on a 15 V/ms discharge at ss (`boi_delay_15vms`), the fast fall of PG, the drawn buffers and top level, and the Monte Carlo record, which
was not rerun.

The 200-sample Monte Carlo run at ss and 0 C (`make mc`, outside CI; 2026-12-23, 100.1 min at
-j 4) met every row at ss in 200 of 200 samples on the extracted core of the landing before the
brown-out interrupt. Its summary, with each row's yield, mean, sigma and worst sample, is
`runs/mc_ss_200.md`. It was not rerun on these netlists; `make mc` now includes the boi and fall benches.

The datasheet adds figures outside the sign-off, each from a `make run-` target on the extracted
core of this landing, run on 2026-12-24: the nominal die at each corner (`make run-corners`, `make
run-untrimmed`), the trimmed threshold from 0 to 70 C (`make run-temperature`), the quiescent
current from 1.2 to 1.95 V (`make run-iq`), the wake-up waveform (`make run-wake`), BOI on its
ramp and discharge (`make run-boi`) and the falling threshold and BOI's warning time against
discharge slope (`make run-discharge`), each with `JOBS=8`. The glitch bench at the corner
crossings was rerun with `signoff sim benches/blocks/macro.toml glitch --corner ss_hv,ff_lv
--samples 10`. The sampled discharge run (`make run-discharge-samples`) and the corner crossings
other than the boi and glitch benches were not rerun at this landing.

## Setting Up

The machine needs the tools of its image (ngspice, xschem, Magic, KLayout, OpenVAF, the sky130A kit under
`PDK_ROOT`) and `signoff`. Two commands set everything up and run it on a fresh machine:

```
make demo    # builds every view, runs the harvest record at tt and writes doc/harvest_tt.png
.ci/run      # builds, runs the Python tests, signoff run on each configuration, prints pending
```

The other commands are listed in the next table. A `run-` target simulates into
`build/runs/NAME/` and writes the command, the date and the exit status beside the run in
`run.txt`. A `plot-` target draws one datasheet plot from that folder only, names the run in the
plot's title, and fails when the folder is missing or garbled.

| Command | Does |
|---|---|
| `make` | every view that the sign-off reads: the xschem netlists, the drawn core and its LVS schematic, the compiled model |
| `make netlists layout model venv` | xschem netlists, the drawn core and its LVS schematic, the compiled model, the Python environment |
| `make test` | what `.ci/run` runs, without the package checks |
| `make pytest` | the Python tests alone |
| `make png` | `doc/anise_core.png` from the drawn core |
| `make run-temperature`, `make plot-temperature` | one trimmed die at 0, 27 and 70 C at each corner, `doc/vth_temperature.png` |
| `make run-iq`, `make plot-iq` | quiescent current at VSTORE of 1.2 to 1.95 V at each corner, `doc/iq_vstore.png` |
| `make run-wake`, `make plot-wake` | the wake bench at tt, `doc/wake_tt.png` |
| `make run-discharge`, `make plot-discharge` | trimmed falling threshold on discharges of 0.1 to 30 V/ms, `doc/discharge_slope.png` |
| `make plot-warning` | BOI's warning time against discharge slope from the same run, `doc/boi_warning.png` |
| `make run-boi`, `make plot-boi` | the boi and fall benches at tt, `doc/boi_tt.png` |
| `make run-discharge-samples` | the same with ten mismatch samples at each corner |
| `make run-corners` | every sign-off bench but `ramp` on the nominal die at tt, ss and ff (the datasheet's corner columns) |
| `make run-untrimmed` | the untrimmed threshold ramp on the nominal die at tt, ss and ff |
| `make plot-model` | the harvest record at tt of the transistors and of the model, overlaid, `doc/harvest_model.png` (runs both benches first) |
| `make mc`, `make plot-mc` | 200 fixed-seed samples at ss of trim, glitch, wake and iq, summarised into `runs/mc_ss_200.md` and `.csv` (389 min of CPU, so about 49 min at -j 8, not timed); histograms in `doc/mc_thresholds.png` |
| `make plots` | every `plot-` target above |

`make layout` draws the core (`anise_iref`, `anise_vref`, `anise_cmp`, `anise_boicmp` and `anise_div` in a row,
joined by a met3 channel above them) with Magic into `build/layout/`, and writes the core's LVS
schematic, `spice/anise_core.spice` without its wire loads and with the leaf netlists, into
`build/spice/`. `signoff/anise.toml` simulates the extracted core (wiring capacitance only) with
the buffer as a schematic, and `signoff/core.toml` checks the core's DRC, LVS and extraction and
runs its trip point alone. `make png` redraws `doc/anise_core.png` from the built layout with
KLayout's Python module (`PYTHON_EXE`).

Every simulation runs with a node tolerance of 30 uV (in place of 1 uV), set in
`signoff/anise.toml`, which cuts the Newton iterations on the nanoampere nodes from 22 to 6 a time
point and moves the quiescent current by 0.03 %. It also runs with Gear integration, because the
trapezoidal rule rings from step to step after every PG edge.

Every transient starts from all nodes at 0 V with `uic` and reaches a static VSTORE by a ramp,
because the kit's res_xhigh_po has false solutions hundreds of volts away. Every saved node is
checked against -0.1 V to VSTORE + 0.1 V at every time point (`anise_meas.rails`), by the command
benches themselves and by a `post` script for each plain deck. A run that leaves that band gives
no figure, since `signoff` voids a run whose `post` exits non-zero. A command bench then runs the
same deck once more at half its largest time step, keeps the first run's files beside it as
`TAG.rails.*` with the reason in `TAG.rerun`, and takes its figures only from the second record,
which must pass the same check (note on false divider solutions in `doc/failures/`).

`make` builds the xschem netlists into `build/xschem/`, the drawn core into `build/layout/` and
the compiled model into `build/model/`. The Python requirements are pinned in
`python/requirements.txt` and installed into `build/venv` on first use. CI calls `.ci/run`,
which installs the Debian packages that it needs, runs `make test`, and fails on SIGNOFF FAIL or
ERROR. Almost all of its time is the sign-off run on the extracted core and its planted
faults: the `.ci/run` named under Results took 2,344 s of wall time on 8 cores (spec rows 1,747 s,
faults 532 s), 544 s over the 30 minutes that CI aims at. The glitch bench, which runs each ramp
at two loads and a static case, takes about 53 s a die against 38 s before (note on the
sign-off's time budget). Runs that several benches of one
die share, the trim ramp, the threshold ramp and the warning ramp, are run once and copied, and
each copy says so in a `.shared` file beside it (note on the sign-off's time budget in
`doc/failures/`).

The block benches (`benches/blocks/blocks.toml`, schematic) are run by hand, outside CI, at the
three corners and at the two crossings that the ranges allow (ss at 0 C and 1.95 V, ff at 70 C
and 1.2 V), for example `signoff sim benches/blocks/blocks.toml iref --corner ss_hv`. The
sign-off benches at the crossings and the trimmed drift from 0 to 70 C run on the drawn core
from `benches/blocks/macro.toml`, for example
`signoff sim benches/blocks/macro.toml wake --corner ff_lv --samples 10`.

## Layout of the Repository

The folders are used as follows.

| Folder | Contents |
|---|---|
| `xschem/` | the six leaf cells |
| `model/` | the Verilog-A model, compiled by OpenVAF into `build/model/` |
| `spice/` | `anise_core.spice`, `anise.spice` and the wire-load estimate `anise_wires.spice`, which only the schematic-level block benches still use |
| `layout/` | Magic scripts of the five core blocks and of the core, and the PNG renderer |
| `benches/` | sign-off decks and command benches, `blocks/` for the block benches and the macro benches run by hand |
| `python/` | threshold extraction, trim, harvest, wake and discharge figures, Monte Carlo summary, readers of recorded runs, the datasheet plots, tests |
| `signoff/` | `anise.toml`, the locked `anise.limits.toml`, `core.toml` for the drawn core, `pending` |
| `tests/cases/` | test inputs written here |
| `doc/` | datasheet, design review, notes on design failures, plots |
| `runs/` | the recorded Monte Carlo summary, written by `make mc` |
| `build/runs/` | run folders of the `run-` targets, not committed |
