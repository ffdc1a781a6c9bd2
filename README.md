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

The design, its pins and its figures are described in the datasheet (`doc/datasheet.rst`).

## Results

The table below holds the figures of the typical corner from the sign-off run of this landing
(`signoff run signoff/anise.toml`, transistor-level schematics with estimated wire loads, no
layout yet). Rows with mismatch samples give the worst of ten samples. The whole table, with
the slow and fast corners, is written by every run to `build/signoff/anise/spec/table.md`.

RESULTS_TABLE

Rows that are not met yet, and parts of the specification that are not built yet, are listed
in `signoff/pending`, which CI prints at the end of every run.

## Setting Up

The machine needs the tools of its image (ngspice, xschem, the sky130A kit under `PDK_ROOT`) and
the sign-off command `signoff`, which judges every row of the specification. The project does not
check what `signoff` checks. Only a final line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failing item is on the pending list.

Two commands set everything up and run it on a fresh machine:

```
make demo    # builds the netlists, runs the harvest record at tt and writes doc/harvest_tt.png
make test    # builds, runs the Python tests, signoff run on each configuration, prints pending
```

`make` builds the xschem netlists into `build/xschem/`. The Python requirements are pinned in
`python/requirements.txt` and installed into `build/venv` on first use. CI calls `.ci/run`,
which installs the Debian packages that it needs, runs `make test`, and fails on SIGNOFF FAIL or
ERROR. CI_WALL_TIME

The block benches (`benches/blocks/blocks.toml`) are run by hand, outside CI, at the three
corners and at the two crossings that the ranges allow (ss at 0 C and 1.95 V, ff at 70 C and
1.2 V), for example `signoff sim benches/blocks/blocks.toml iref --corner ss_hv`.

## Layout of the Repository

The folders are used as follows.

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells |
| `spice/` | `anise_core.spice`, `anise.spice` and the wire-load estimate `anise_wires.spice` |
| `benches/` | sign-off decks and command benches, `blocks/` for the block benches |
| `python/` | threshold extraction, trim, harvest and wake figures, Monte Carlo summary, tests |
| `signoff/` | `anise.toml`, the locked `anise.limits.toml`, `pending` |
| `tests/cases/` | test inputs written here |
| `doc/` | datasheet, design review, notes on design failures, plots |
