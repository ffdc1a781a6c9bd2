# ANISE

ANISE is a nanowatt power-good monitor, built as a hard macro on SKY130. It sits on the 1.2 nF
storage capacitor of an RF energy harvester (VSTORE), holds a battery-less microcontroller in
reset with PG low until VSTORE passes 1.31 V, and pulls PG low again before VSTORE falls below
1.20 V. A MOS-only subthreshold reference is compared with a trimmed resistive divider of VSTORE,
and the comparator's decision reaches PG only while the current reference reports itself ready.

```
          ┌──────────┐ VBP, VBN ┌──────────┐  VREF  ┌──────────┐  CMPO  ┌──────────┐
 EN ─────►│   iref   ├─────────►│   vref   ├───────►│ cmp  (−) ├───────►│   buf    ├──┬──► PG
          │ start-up ├── RDY ──────────────────────►│      (+) │ RDY ──►│ Schmitt  │  │
          └──────────┘                              └────▲─────┘ EN ───►└──────────┘  │
 EN, TRIM[4:0] ───────────────►┌──────────┐  VSENSE      │                            │
                               │   div    ├──────────────┘                            │
                               └────▲─────┘                                           │
                                    └──────────────── tap select ─────────────────────┘
```

The design, its pins and its figures are described in the datasheet (`doc/datasheet.rst`). The
harvest record at tt (`doc/harvest_tt.png`) is written by `make demo` through
`python/plot_harvest.py`.

## Results

The figures below come from `signoff run signoff/anise.toml` on the netlists of this landing,
run on 2026-12-23 outside CI before the landing (the same netlists and seeds as CI, which
writes its own table to `build/signoff/anise/spec/table.md`).
The run stopped in single mismatch samples on a solver overflow inside the kit's behavioural
resistor, and a row with such a run reads "not measured" in the table that `signoff` writes. The
figures of the runs that completed are therefore given here, from the run folders of the same run:
three corners, ten fixed-seed mismatch samples where the row asks for them, transistor-level
schematics with estimated wire loads, no layout.

| Row | Limit | tt, completed runs | All corners, completed runs | Runs that stopped or missed |
|---|---|---|---|---|
| vth_rise_untrimmed | 1.10 to 1.55 V | 1.224 to 1.360 V | 1.119 to 1.452 V | tt sample 7 (solver) |
| vth_rise_trimmed | 1.27 to 1.35 V | 1.302 to 1.323 V | 1.290 to 1.365 V | ff sample 5 at 1.365 V, tt sample 7 (solver) |
| vth_fall_trimmed | 1.20 to 1.30 V | 1.233 to 1.249 V | 1.225 to 1.285 V | tt sample 7 (solver) |
| hysteresis | at least 40 mV | 65.3 to 74.5 mV | 63.1 to 80.3 mV | tt sample 7 (solver) |
| pg_low_ramp_1vms | at most 10 % | at most 0.256 % | at most 0.259 % | tt sample 7 (solver) |
| pg_low_ramp_10vms | at most 10 % | at most 0.251 % | at most 0.257 % | tt sample 7 (solver) |
| pg_low_below_cutoff | at most 10 % | at most 0.259 % | at most 0.264 % | tt sample 7, ss sample 4 (solver) |
| pg_edges_window | exactly 2 | 2 | 2 | tt sample 7 (solver) |
| pg_no_false_wake | 0 | 0 | 0 | ss samples 8 and 10 (no valid PG in 400 us), three runs (solver) |
| chatter_estimate (estimate from .noise) | at least 10 | 30.0 | 20.6 to 30.0 | none |
| pg_low_en_low | at most 10 % | at most 4.0e-07 % | at most 4.7e-07 % | ff sample 4 at 1.5 V (time step) |
| iq | at most 300 nA | 74.7 to 144.3 nA | (tt only) | none |
| iq_150 (stretch) | at most 150 nA | 74.7 to 144.3 nA | (tt only) | none |
| ioff | at most 20 nA | (ff only) | 0.354 to 0.406 nA | none |
| wakeup | at most 200 us | 50.1 to 134.5 us | 41.7 to 176.4 us | ss samples 8 and 10 (over 400 us), three runs (solver) |
| function_typical | at least 3 cycles | 7 | (tt only) | none |
| function | at least 3 cycles | 6 or 7 | 6 or 7 | ff sample 5 (0 cycles), two runs (solver) |
| startup | at most 200 us | 0 us | 0 us | none |
| model_agreement, model_harvest | | | | the model is not built |

Rows that are not met yet, and parts of the specification that are not built yet, are listed
in `signoff/pending`, which CI prints at the end of every run.

## Setting Up

The machine needs the tools of its image (ngspice, xschem, Magic, KLayout, the sky130A kit under
`PDK_ROOT`) and
the sign-off command `signoff`, which judges every row of the specification. The project does not
check what `signoff` checks. Only a final line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failing item is on the pending list.

Two commands set everything up and run it on a fresh machine:

```
make demo    # builds the netlists, runs the harvest record at tt and writes doc/harvest_tt.png
make test    # builds, runs the Python tests, signoff run on each configuration, prints pending
```

`make layout` draws the core (`anise_iref`, `anise_vref`, `anise_cmp` and `anise_div` in a row,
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
no figure, since `signoff` voids a run whose `post` exits non-zero.

`make` builds the xschem netlists into `build/xschem/`. The Python requirements are pinned in
`python/requirements.txt` and installed into `build/venv` on first use. CI calls `.ci/run`,
which installs the Debian packages that it needs, runs `make test`, and fails on SIGNOFF FAIL or
ERROR. The clean-clone runs of `.ci/run` for this landing took 647 to 743 s of wall time on 8
cores, almost all of it in the sign-off run.

The block benches (`benches/blocks/blocks.toml`) are run by hand, outside CI, at the three
corners and at the two crossings that the ranges allow (ss at 0 C and 1.95 V, ff at 70 C and
1.2 V), for example `signoff sim benches/blocks/blocks.toml iref --corner ss_hv`.

## Layout of the Repository

The folders are used as follows.

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells |
| `spice/` | `anise_core.spice`, `anise.spice` and the wire-load estimate `anise_wires.spice`, which only the schematic-level block benches still use |
| `layout/` | Magic scripts of the four core blocks and of the core, and the PNG renderer |
| `benches/` | sign-off decks and command benches, `blocks/` for the block benches |
| `python/` | threshold extraction, trim, harvest and wake figures, Monte Carlo summary, tests |
| `signoff/` | `anise.toml`, the locked `anise.limits.toml`, `core.toml` for the drawn core, `pending` |
| `tests/cases/` | test inputs written here |
| `doc/` | datasheet, design review, notes on design failures, plots |
