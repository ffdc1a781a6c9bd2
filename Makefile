# ----------------------------------------------------------------------------
# Makefile: build, demo and test targets for ANISE
# ----------------------------------------------------------------------------

PYTHON     ?= python3
VENV       := build/venv
VPY        := $(VENV)/bin/python
CELLS      := anise_iref anise_vref anise_div anise_cmp anise_boicmp anise_buf
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS    := $(wildcard signoff/*.toml)
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := $(wildcard layout/*.tcl)
CORE       := anise_iref anise_vref anise_cmp anise_boicmp anise_div
PYTHON_EXE ?= python3
LIMITS     := $(wildcard signoff/*.limits.toml)

.PHONY: all netlists layout model png venv test pytest signoff demo plot-model plots mc mc-summary plot-mc clean

all: netlists layout model

# Leaf cell netlists
# xschem writes the top cell as a subcircuit only with top_is_subckt set, and
# exits 1 without a netlist when runs share a HOME without .xschem, so each
# run gets a fresh one.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	@home=$$(mktemp -d) && mkdir -p $$home/.xschem && \
	HOME=$$home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< ; \
	status=$$?; rm -rf $$home; test $$status -eq 0
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# Core layout and its LVS schematic
# Magic reads stdin once the script ends, so stdin is closed; a script
# error then ends the run without the closing "core:" line.
layout: build/layout/anise_core.mag build/spice/anise_core.spice

build/layout/anise_core.mag: $(LAYOUTS)
	@mkdir -p build/layout
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/anise_core.tcl \
	  < /dev/null > build/layout/magic.log 2>&1; \
	grep '^core:' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

build/spice/anise_core.spice: spice/anise_core.spice $(CORE:%=build/xschem/%.spice)
	@mkdir -p build/spice
	cat $(CORE:%=build/xschem/%.spice) > $@
	grep -v '^xwires' spice/anise_core.spice >> $@

# Behavioural model
model: build/model/anise.osdi

build/model/anise.osdi: model/anise.va
	@mkdir -p build/model
	openvaf $< -o $@

# Picture of the drawn core
png: doc/anise_core.png

doc/anise_core.png: build/layout/anise_core.mag layout/render.py
	$(PYTHON_EXE) layout/render.py build/layout/anise_core.gds $@

# Python environment
venv: $(VENV)/.done

$(VENV)/.done: python/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r python/requirements.txt
	@touch $@

pytest: venv
	$(VPY) -m pytest -q python/tests

# Sign-off, every configuration but the included limits
signoff: netlists layout model venv
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=1; \
	done; echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

test: netlists layout model pytest signoff

# Harvest record at the typical corner, with its plot
# signoff sim exits non-zero when a row is missed; the plot is made either
# way, and fails when the run left no record.
demo: netlists layout model venv
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/anise.toml harvest --corner tt --samples 0
	$(VPY) python/plot_harvest.py build/signoff/anise.sim.harvest/spec/harvest/tt doc/harvest_tt.png

# Harvest record of the transistors and of the model at tt, overlaid
# Both runs are made here and the plot fails when either left no record.
PLOT_RUNS := build/plot-model

plot-model: netlists layout model venv
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/anise.toml harvest --corner tt --samples 0 --out $(PLOT_RUNS)/harvest
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/anise.toml model --corner tt --samples 0 --out $(PLOT_RUNS)/model
	$(VPY) python/plot_harvest_model.py $(PLOT_RUNS)/harvest/spec/harvest/tt $(PLOT_RUNS)/model/spec/model/tt doc/harvest_model.png

# ----------------------------------------------------------------------------
# Datasheet runs and plots
# ----------------------------------------------------------------------------
# A run- target simulates into build/runs/NAME and writes run.txt there with
# the command, the date and the exit status. signoff sim exits non-zero on a
# missed row, and such a run is still plotted, so the status is kept rather
# than stopping make. A plot- target reads only its run folder and fails when
# the folder is missing or garbled. The nominal ramp runs from macro.toml,
# because --samples 0 drops the locked row whose reason lets the ramp deck
# ignore vdd, and signoff then refuses the deck.
RUNS  := build/runs
JOBS  ?= 2
SIM    = PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim

RUN_temperature       := benches/blocks/macro.toml trim_tc --corner tt,ss,ff -j $(JOBS)
RUN_iq                := signoff/anise.toml iq --corner tt,ss,ff --at vdd=1.2,1.35,1.5,1.65,1.8,1.95 --samples 0 -j $(JOBS)
RUN_wake              := signoff/anise.toml wake --corner tt --samples 0
RUN_discharge         := benches/blocks/macro.toml discharge --corner tt,ss,ff --samples 0 -j $(JOBS)
RUN_corners           := signoff/anise.toml trim glitch wake harvest iq ioff startup noise boi fall --corner tt,ss,ff --samples 0 -j $(JOBS)
RUN_untrimmed         := benches/blocks/macro.toml ramp --corner tt,ss,ff --samples 0 -j $(JOBS)
RUN_discharge-samples := benches/blocks/macro.toml discharge --corner tt,ss,ff --samples 10 -j $(JOBS)
RUN_boi               := signoff/anise.toml boi fall --corner tt --samples 0

PNG_temperature       := doc/vth_temperature.png
PNG_iq                := doc/iq_vstore.png
PNG_wake              := doc/wake_tt.png
PNG_discharge         := doc/discharge_slope.png
PNG_warning           := doc/boi_warning.png
PNG_boi               := doc/boi_tt.png

DATASHEET_PLOTS := temperature iq wake discharge boi
DATASHEET_RUNS  := $(DATASHEET_PLOTS) corners untrimmed discharge-samples

.PHONY: $(DATASHEET_RUNS:%=run-%) $(DATASHEET_PLOTS:%=plot-%)

$(DATASHEET_RUNS:%=run-%): run-%: netlists layout model venv
	@mkdir -p $(RUNS)
	$(SIM) $(RUN_$*) --out $(RUNS)/$*; status=$$?; \
	printf 'command = signoff sim %s --out %s\ndate = %s\nstatus = %s\n' \
	  '$(RUN_$*)' '$(RUNS)/$*' "$$(date -u +%F)" $$status > $(RUNS)/$*/run.txt

$(DATASHEET_PLOTS:%=plot-%): plot-%: venv
	$(VPY) python/plot_datasheet.py $* $(RUNS)/$* $(PNG_$*)

# The warning time is drawn from the discharge run
.PHONY: plot-warning
plot-warning: venv
	$(VPY) python/plot_datasheet.py warning $(RUNS)/discharge $(PNG_warning)

plots: $(DATASHEET_PLOTS:%=plot-%) plot-warning plot-model plot-mc

# Monte Carlo at ss, 0 C, 1.2 V, with its summary in runs/
# Sample k of every bench runs with seed k, so it is the same die in each;
# the summary checks this by seed, trim code and die mark. signoff sim exits
# non-zero when a sample misses a row, so its status is recorded and the
# summary judges every sample. Not part of CI.
SAMPLES    ?= 200
J          ?= 8
MC_BENCHES := trim glitch wake iq boi fall
MC_DIR     := build/mc
MC_RUN     ?= runs/mc_ss_$(SAMPLES)

mc: netlists layout model venv
	@rm -rf $(MC_DIR) && mkdir -p $(MC_DIR)
	@date -u '+%Y-%m-%d %H:%M UTC' > $(MC_DIR)/date
	@for bench in $(MC_BENCHES); do \
	  echo "signoff sim $$bench: $(SAMPLES) samples at ss, -j $(J)"; \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH /usr/bin/time -f "$$bench %e %U %S" -a -o $(MC_DIR)/times \
	    signoff sim signoff/anise.toml $$bench --corner ss --samples $(SAMPLES) -j $(J) \
	    --out $(MC_DIR)/$$bench > $(MC_DIR)/$$bench.log 2>&1; \
	  echo "$$bench $$?" >> $(MC_DIR)/status; \
	done
	@$(MAKE) --no-print-directory mc-summary SAMPLES=$(SAMPLES) J=$(J)

mc-summary: venv
	$(VPY) python/mc_summary.py signoff/anise.toml $(MC_DIR) --corner ss --samples $(SAMPLES) \
	  --benches $(MC_BENCHES) --jobs $(J) --command "make mc SAMPLES=$(SAMPLES) J=$(J)" \
	  --markdown $(MC_RUN).md --csv $(MC_RUN).csv

# Trip point histograms from the committed Monte Carlo summary
plot-mc: doc/mc_thresholds.png

doc/mc_thresholds.png: runs/mc_ss_200.csv python/plot_mc.py $(VENV)/.done
	$(VPY) python/plot_mc.py runs/mc_ss_200.csv $@

clean:
	rm -rf build spec
