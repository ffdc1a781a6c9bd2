# ----------------------------------------------------------------------------
# Makefile: build, demo and test targets for ANISE
# ----------------------------------------------------------------------------

PYTHON     ?= python3
VENV       := build/venv
VPY        := $(VENV)/bin/python
CELLS      := anise_iref anise_vref anise_div anise_cmp anise_buf
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS    := $(wildcard signoff/*.toml)
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := $(wildcard layout/*.tcl)
CORE       := anise_iref anise_vref anise_cmp anise_div
PYTHON_EXE ?= python3
LIMITS     := $(wildcard signoff/*.limits.toml)

.PHONY: all netlists layout png venv test pytest signoff demo mc mc-summary plot-mc clean

all: netlists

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
signoff: netlists layout venv
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=1; \
	done; echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

test: netlists layout pytest signoff

# Harvest record at the typical corner, with its plot
# signoff sim exits non-zero when a row is missed; the plot is made either
# way, and fails when the run left no record.
demo: netlists venv
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/anise.toml harvest --corner tt --samples 0
	$(VPY) python/plot_harvest.py build/signoff/anise.sim.harvest/spec/harvest/tt doc/harvest_tt.png

# Monte Carlo at ss, 0 C, 1.2 V, with its summary in runs/
# Sample k of every bench runs with seed k, so it is the same die in each;
# the summary checks this by seed, trim code and die mark. signoff sim exits
# non-zero when a sample misses a row, so its status is recorded and the
# summary judges every sample. Not part of CI.
SAMPLES    ?= 200
J          ?= 8
MC_BENCHES := trim glitch wake iq
MC_DIR     := build/mc
MC_RUN     ?= runs/mc_ss_$(SAMPLES)

mc: netlists layout venv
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
