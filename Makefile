export PDK_ROOT ?= /opt/pdk
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := drosa_bias drosa_core drosa_switches drosa_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/sar_ctrl.so
LAYOUT := build/layout/drosa_core.mag
CONFIG := signoff/drosa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

.PHONY: all netlists cosim layout layout-plot venv run check test signoff design-review \
        trim-step dac-settle decision-threshold loop-breaks crossings review-mismatch \
        records residual-records clean

all: netlists cosim layout

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(dir $@) -N $(notdir $@) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }

# CONTROLLER MODEL FOR D_COSIM
# vlnggen names its library after the first .v file it is given; with .sv sources it
# writes a bare .so, which is renamed here.
cosim: $(COSIM)

$(COSIM): rtl/sar_ctrl.sv cosim/sar_ctrl_cosim.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall --top-module sar_ctrl_cosim \
	  ../../cosim/sar_ctrl_cosim.sv ../../rtl/sar_ctrl.sv > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log >&2; exit 1; }
	mv build/cosim/.so $@

# LAYOUT OF THE CORE
# Magic runs in build/layout, so the device cells land beside the core. A Tcl error ends
# the script without a save and Magic still exits 0, so the log is read as well.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT)

$(LAYOUT): $(wildcard layout/*.tcl)
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/drosa_core.tcl < /dev/null > magic.log 2>&1
	@if grep -q '^Error' build/layout/magic.log || ! test -f $@; then \
	  tail -20 build/layout/magic.log >&2; rm -f $@; exit 1; fi

# KLayout's Python module lives in the EDA tree, not in the project's venv.
PYTHON_EXE ?= /opt/eda/bin/python3

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/drosa_core.gds doc/drosa_core_layout.png --width 600

# PYTHON FOR THE MEASUREMENTS AND TESTS
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# WHOLE CIRCUIT AT TT
run: all
	$(SIM) calibration --corner tt

# DESIGN REVIEW DECKS AT TT
design-review: trim-step dac-settle decision-threshold loop-breaks

trim-step: all
	$(SIM) trim_step --corner tt --samples 0

dac-settle: all
	$(SIM) dac_settle --corner tt --samples 0

decision-threshold: all
	$(SIM) decision_threshold --corner tt --samples 0

loop-breaks: all venv
	$(SIM) loop --corner tt --samples 0
	$(SIM) loop_break_inn --corner tt --samples 0

# CROSSINGS OF THE RANGES, OUTSIDE CI
JOBS ?= 2
CROSSINGS := ff_hot_low_supply,ss_hot_high_supply,ss_cold_passives_low,ff_hot_passives_high
CROSSING_BENCHES := dac_settle trim_step op_audit switch_ron latch_speed calibration loop follower wells

crossings: all venv
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/signoff/crossings

# MISMATCH SPREADS OF THE REVIEW DECKS, OUTSIDE CI
# Seeds and corners come from the rows of the configuration: 10 seeds at tt, ss_cold and
# ff_hot for the latch and the trim step, 60 seeds at tt for the mult check, 10 seeds at tt
# for the offset by group.
review-mismatch: all venv
	signoff sim benches/review_mismatch.toml latch_offset trim_step mult_spread offset_groups \
	  -j $(JOBS) --out build/signoff/review_mismatch

# RESIDUAL SPREAD AGAINST THE MODEL, OUTSIDE CI
# Each seed is one run of the model bench, which holds a whole calibration on transistors,
# so 30 seeds and the nominal run at three corners take about 6 core-hours. The records go
# to build/records: seeds_CORNER.csv, population_CORNER.csv and residual_spread.csv.
RECORD_SEEDS ?= 30

records: residual-records

residual-records: all venv
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples $(RECORD_SEEDS) \
	  -j $(JOBS) --out build/signoff/records
	python3 -m model.records build/signoff/records build/records

# CI
test: venv
	python3 -m pytest -q tests

# Every configuration runs even after one fails, and the target fails if any did.
signoff: all venv
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

check: all test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
