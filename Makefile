export PDK_ROOT ?= /opt/pdk
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := drosa_bias drosa_core drosa_switches drosa_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/sar_ctrl.so
LAYOUT := build/layout/drosa_core.mag
SAR_BENCH := build/sar_bench/Vsar_bench
CONFIG := signoff/drosa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

.PHONY: all netlists cosim layout layout-plot venv run check test signoff design-review \
        trim-step dac-settle decision-threshold loop-breaks crossings review-mismatch \
        records dac-transfer thd-sweep residual-records loop-swing offset-records plots clean \
        threshold-convergence \
        sar-bench sar-reset sar-flow hold controller-power

all: netlists cosim layout sar-bench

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

# CONTROLLER BENCH, RESET TEST AND FLOW
sar-bench: $(SAR_BENCH)

$(SAR_BENCH): tb/sar_bench.sv rtl/sar_ctrl.sv
	@rm -rf build/sar_bench && mkdir -p build/sar_bench
	verilator --binary --timing --sched-zero-delay -Wall -Wno-PROCASSINIT -j 2 \
	  --top-module sar_bench -Mdir build/sar_bench tb/sar_bench.sv rtl/sar_ctrl.sv \
	  > build/sar_bench.log 2>&1 || { tail -30 build/sar_bench.log >&2; exit 1; }

sar-reset:
	$(SIM) sar_reset --corner tt --out build/signoff/sar_reset

sar-flow:
	$(SIM) sar_flow --corner tt --out build/signoff/sar_flow

# ROUTED CONTROLLER ON TRANSISTORS, OUTSIDE CI
# The flow runs once into build/flow, and its routed cells and wire capacitance become
# a SPICE subcircuit of kit cells for the hold and power decks of flow/routed.toml.
export FLOW_HOME ?= /opt/orfs/flow
FLOW_RESULTS := build/flow/orfs/results/sky130hd/sar_ctrl/base
ROUTED := build/flow/sar_ctrl_routed.spice

$(FLOW_RESULTS)/6_final.odb: rtl/sar_ctrl.sv flow/config.mk flow/sar_ctrl.sdc flow/sar_flow.py
	python3 flow/sar_flow.py --work build/flow

$(ROUTED): $(FLOW_RESULTS)/6_final.odb flow/write_cdl.tcl flow/routed_netlist.py
	SAR_ODB=$(FLOW_RESULTS)/6_final.odb SAR_CDL=build/flow/sar_ctrl.cdl \
	  SAR_CDL_MASTERS=$(FLOW_HOME)/platforms/sky130hd/cdl/sky130hd.cdl \
	  openroad -no_init -exit flow/write_cdl.tcl > build/flow/write_cdl.log 2>&1 \
	  || { tail -20 build/flow/write_cdl.log >&2; exit 1; }
	python3 flow/routed_netlist.py build/flow/sar_ctrl.cdl $(FLOW_RESULTS)/6_final.spef $@

hold: all
	signoff sim flow/routed.toml hold_path -j $(JOBS) --out build/signoff/hold

controller-power: all $(ROUTED)
	signoff sim flow/routed.toml controller_power --corner tt --out build/signoff/controller_power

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

# CONVERGED DECISIONS, OUTSIDE CI
# Each threshold is a figure BENCH.NAME of benches/convergence.toml, where BENCH_tight is the
# same deck with benches/tolerances.spice made ten times tighter. Both run at each corner, and
# on seeds 1 to THRESHOLD_SAMPLES where that is set, with the trim step of the same run, and
# the target fails where the two thresholds lie more than 0.01 step apart. The model's
# threshold is a command bench that takes the tight file as an option, and brings its own
# trim step.
CONVERGENCE := build/convergence
DECK_THRESHOLDS := decision_threshold.threshold_rst_mv
THRESHOLDS := $(DECK_THRESHOLDS) model_threshold.threshold_mv:model_threshold.trim_step_mv
THRESHOLD_CORNERS := ss_cold,ff_hot
THRESHOLD_SAMPLES ?= 0
THRESHOLD_DECKS := $(foreach threshold,$(DECK_THRESHOLDS),$(firstword $(subst ., ,$(threshold))))
THRESHOLD_BENCHES := $(THRESHOLD_DECKS) model_threshold

$(CONVERGENCE)/tolerances_tight.spice: benches/tolerances.spice benches/threshold_convergence.py | venv
	python3 -m benches.threshold_convergence tighten $< $@

$(CONVERGENCE)/%_tight.sp: benches/%.sp
	@mkdir -p $(dir $@)
	sed 's|^\.include \$$ROOT/benches/tolerances\.spice$$|.include $$ROOT/$(CONVERGENCE)/tolerances_tight.spice|' $< > $@
	@grep -q '^\.include \$$ROOT/$(CONVERGENCE)/tolerances_tight\.spice$$' $@ \
	  || { echo "$@: no include of benches/tolerances.spice in $<" >&2; rm -f $@; exit 1; }

threshold-convergence: all venv $(CONVERGENCE)/tolerances_tight.spice $(THRESHOLD_DECKS:%=$(CONVERGENCE)/%_tight.sp)
	signoff sim benches/convergence.toml trim_step $(THRESHOLD_BENCHES) $(THRESHOLD_BENCHES:%=%_tight) \
	  --corner $(THRESHOLD_CORNERS) --samples $(THRESHOLD_SAMPLES) -j $(JOBS) --out $(RUNS)/threshold_convergence
	python3 -m benches.threshold_convergence compare $(RUNS)/threshold_convergence $(THRESHOLDS) \
	  --corners $(THRESHOLD_CORNERS)

# RECORDS AND PLOTS, OUTSIDE CI
# Run folders go under RUNS, and the records and plots read them from there. The trim
# transfer and the calibration trace are the review's trim-step deck and the calibration
# deck of the rows with one wrdata added. They are written here so that they cannot drift
# from the decks that they copy.
RUNS ?= build/signoff
RECORDS := build/records
RECORD_SIM := signoff sim benches/records.toml
RECORD_CORNERS := tt,ss_cold,ff_hot
DAC_SEEDS := 10
# inp_amplitude is the peak, so these are 0.1 to 0.5 Vpp.
THD_AMPLITUDES := 0.05,0.1,0.15,0.2,0.25
THD_FREQUENCIES := 1000,2000,5000,10000,20000,50000
THD_CORNERS := tt,ss_cold,ff_hot

$(RECORDS)/trim_transfer.sp: benches/blocks/trim_step.sp
	@mkdir -p $(dir $@)
	sed '/^let offset = /a wrdata trim_transfer.txt offset' $< > $@
	@grep -q '^wrdata trim_transfer.txt' $@ || { echo "$@: no line 'let offset' in $<" >&2; rm -f $@; exit 1; }

$(RECORDS)/calibration_trace.sp: benches/calibration.sp
	@mkdir -p $(dir $@)
	sed -e '/^save v(out)/s/$$/ v(xdut.xanalog.ota_out) v(xdut.cmp) v(xdut.lclk) v(xdut.rst)/' \
	  -e '/^tran /a set wr_singlescale' \
	  -e '/^tran /a set wr_vecnames' \
	  -e '/^tran /a wrdata calibration_trace.txt v(en) v(done) v(xdut.rst) v(xdut.lclk) v(xdut.cmp) v(xdut.xanalog.ota_out) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(out) v(inp)' \
	  $< > $@
	@grep -q 'save v(out).*xdut.xanalog.ota_out' $@ && grep -q '^wrdata calibration_trace.txt' $@ \
	  || { echo "$@: no 'save v(out)' or 'tran' line in $<" >&2; rm -f $@; exit 1; }

records: dac-transfer thd-sweep residual-records

dac-transfer: all venv $(RECORDS)/trim_transfer.sp
	$(RECORD_SIM) trim_transfer --corner $(RECORD_CORNERS) --samples 0 -j $(JOBS) --out $(RUNS)/dac_transfer
	$(RECORD_SIM) trim_transfer --corner $(RECORD_CORNERS) --samples $(DAC_SEEDS) -j $(JOBS) \
	  --out $(RUNS)/dac_transfer_seeds
	python3 -m measure.sweeps dac $(RUNS)/dac_transfer $(RUNS)/dac_transfer_seeds $(RECORDS)

thd-sweep: all venv
	$(RECORD_SIM) follower_sweep --corner $(THD_CORNERS) --at inp_amplitude=$(THD_AMPLITUDES) \
	  --at inp_frequency=10000 --samples 0 -j $(JOBS) --out $(RUNS)/thd_amplitude
	$(RECORD_SIM) follower_sweep --corner $(THD_CORNERS) --at inp_amplitude=0.25 \
	  --at inp_frequency=$(THD_FREQUENCIES) --samples 0 -j $(JOBS) --out $(RUNS)/thd_frequency
	python3 -m measure.sweeps thd $(RUNS)/thd_amplitude $(RUNS)/thd_frequency $(RECORDS)

# LOOP OVER THE OUTPUT SWING
# signoff sim holds every level to the gain row, which the specification sets at 0.6 V
# alone, and fails on the lower gain at the ends of the swing. Its status is ignored, and
# the table fails on any run that printed no figures.
LOOP_LEVELS := 0.35,0.6,0.85

loop-swing: all venv
	-$(RECORD_SIM) loop --corner $(RECORD_CORNERS) --at inp_dc=$(LOOP_LEVELS) --samples 0 -j $(JOBS) \
	  --out $(RUNS)/loop_swing
	python3 -m measure.sweeps loop $(RUNS)/loop_swing $(RECORDS)

# LARGE OFFSETS ON TRANSISTORS
# Each seed is screened by the model's group sum in 13 to 16 s, and only the seeds beyond
# 6.5 mV are calibrated, at about 4 minutes each. With the tail's corner shift out of the
# sum, about 1 seed in 30 lies beyond 6.5 mV at each corner, so 150 seeds give both signs.
# signoff sim fails when a run fails, so the table is still written and names the failed runs.
OFFSET_SEEDS := 150
OFFSET_CORNERS := ss_cold,ff_hot

offset-records: all venv
	status=0; $(RECORD_SIM) offset_records --corner $(OFFSET_CORNERS) --samples $(OFFSET_SEEDS) \
	  -j $(JOBS) --out $(RUNS)/offset_records || status=1; \
	python3 -m model.offset_records table $(RUNS)/offset_records $(RECORDS) || status=1; exit $$status

# Each plot reads a run under RUNS, which make runs only when its record is missing, and
# the model's population and seed files under build/records, which the model writes. The
# calibration trace is plotted at seed 1, so that it holds mismatch, and signoff runs at
# least two seeds.
PLOT_CORNERS := tt,ss_cold,ff_hot
CALIBRATION_RECORD := $(RUNS)/plot_calibration/spec/calibration_trace/tt_sample_1/calibration_trace.txt
SPECTRUM_RECORD := $(RUNS)/plot_follower/spec/follower/tt/follower_out.txt
LOOP_EXTRACTED := $(RUNS)/plot_loop_extracted/spec/loop/tt/loop_injection.txt
LOOP_SCHEMATIC := $(RUNS)/plot_loop_schematic/spec/loop/tt/loop_injection.txt

$(CALIBRATION_RECORD): $(RECORDS)/calibration_trace.sp | all venv
	$(RECORD_SIM) calibration_trace --corner tt --samples 2 -j $(JOBS) --out $(RUNS)/plot_calibration \
	  || { rm -f $@; exit 1; }

$(SPECTRUM_RECORD): benches/follower.sp | all venv
	$(RECORD_SIM) follower --corner tt --samples 0 --out $(RUNS)/plot_follower || { rm -f $@; exit 1; }

$(LOOP_EXTRACTED): benches/loop.sp | all venv
	$(RECORD_SIM) loop --corner tt --samples 0 --out $(RUNS)/plot_loop_extracted || { rm -f $@; exit 1; }

$(LOOP_SCHEMATIC): benches/loop.sp | all venv
	$(RECORD_SIM) loop --corner tt --samples 0 --schematic --out $(RUNS)/plot_loop_schematic \
	  || { rm -f $@; exit 1; }

plots: layout-plot venv $(CALIBRATION_RECORD) $(SPECTRUM_RECORD) $(LOOP_EXTRACTED) $(LOOP_SCHEMATIC)
	python3 -m doc.plots.calibration $(CALIBRATION_RECORD) doc/calibration_trace.png --label "tt, seed 1"
	python3 -m doc.plots.loop $(LOOP_SCHEMATIC) $(LOOP_EXTRACTED) doc/loop_gain.png
	python3 -m doc.plots.spectrum $(SPECTRUM_RECORD) doc/follower_spectrum.png
	python3 -m doc.plots.histogram $(RECORDS) $(PLOT_CORNERS) doc/residual_histogram.png

# RESIDUAL SPREAD AGAINST THE MODEL, OUTSIDE CI
# Each seed is one run of the model bench, which holds a whole calibration on transistors,
# so 30 seeds and the nominal run at three corners take about 6 core-hours. The records go
# to build/records: seeds_CORNER.csv, population_CORNER.csv and residual_spread.csv.
RECORD_SEEDS ?= 30

residual-records: all venv
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples $(RECORD_SEEDS) \
	  -j $(JOBS) --out build/signoff/records
	python3 -m model.records build/signoff/records build/records

# CI
test: venv
	python3 -m pytest -q tests

# The configurations run side by side, so that the drawn core's DRC and LVS, which run on one
# core, overlap the simulations of the other. Each log is printed once all have ended, and the
# target fails if any run did.
signoff: all venv
	@mkdir -p build/signoff
	@status=0; pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; exit $$status

check: all test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
