# DROSA

DROSA is a low-voltage buffer macro for the SKY130 sensor-interface chip. Its core is a folded-cascode OTA whose PMOS input pair is driven on the n-wells, so the input swings from 0.35 to 0.85 V on a 1.14 to 1.32 V supply. At enable it trims its own input offset: a successive-approximation controller steps a 6-bit current DAC in the folded nodes while a StrongARM latch watches the open-loop output. It then closes as a unity-gain follower into a 2 pF filter capacitor. The main figure is the residual offset after calibration, within ±2 mV from 0 to 70 C.

## Block diagram

```
             vref (0.6 V)
   inp ──┐     │
         ▼     ▼
   ┌──────────────────┐ inp_int ┌───────────────────┐ ota_out        ┌──────────┐
   │  drosa_switches  │────────►│    drosa_core     │──────┬────────►│ load TG  │──► out ── 2 pF
   │ input, feedback, │ inn_int │ bulk-driven OTA   │      │         └──────────┘
   │ reset, load TGs  │────────►│ + 6-bit trim DAC  │      ▼
   └──────────────────┘         └───────────────────┘ ┌─────────────┐
        ▲ cal, rst        vg, vbp.. ▲   ▲ code, half  │ drosa_latch │◄─ vref
        │                  ┌────────┘   │             │ StrongARM   │◄─ lclk
        │            ┌────────────┐     │             └─────────────┘
        │   ibias ──►│ drosa_bias │     │                   │ cmp
        │            └────────────┘     │                   ▼
        │                  ▲ en_bias    │     ┌──────────────────────────────┐
        └──────────────────┴────────────┴─────│ sar_ctrl (SystemVerilog,     │◄─ clk, en, trim_en
                                              │ sky130_fd_sc_hd) ──► done    │
                                              └──────────────────────────────┘
```

| Block | Source | Contents |
|---|---|---|
| drosa_bias | xschem/drosa_bias.sch | Cascode bias mirrored from the 5 uA bench current, pair gate bias vg with a 20 pF MIM bypass, DAC unit bias |
| drosa_core | xschem/drosa_core.sch, layout/drosa_core.tcl | drosa_ota (bulk-driven pair in four ABBA wells, folded cascode, low-voltage cascode mirror) and drosa_trim_dac (63 units, a fixed unit, a half-step unit) |
| drosa_switches | xschem/drosa_switches.sch | Low-Vt transmission gates for calibration and follower mode, reset switch with dummies |
| drosa_latch | xschem/drosa_latch.sch | StrongARM with a low-Vt input pair and a NAND SR latch |
| drosa_analog | spice/drosa_analog.spice | The four blocks wired |
| drosa | spice/drosa.spice | drosa_analog, sar_ctrl in d_cosim through Verilator, bridges and kit cells on every control line |
| sar_ctrl | rtl/sar_ctrl.sv, tb/, flow/ | Synchroniser, settle count, four clocks a bit, code hold, trim bypass. Self-checking bench, reset test and stock flow on sky130_fd_sc_hd |

## Results

Figures from spec/table.md of the sign-off run `signoff run signoff/drosa.toml` that `.ci/run` made in a clean clone of commit 5862001 (later commits change documents, the residual histogram and signoff/pending, and move the reader of ngspice show dumps into measure/record.py, checked by pytest and on the dumps of earlier runs but not by a whole CI run). Both configurations end in SIGNOFF PASS there, with every planted fault caught. drosa_core is simulated from its extracted layout (capacitance only) in every row, and drosa_bias, drosa_switches and drosa_latch from their schematics with estimated wire loads. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C) and ff_hot (ff, 1.32 V, 70 C), with seeds 1 to 10 where the row takes mismatch. signoff prints "met on the schematic" for these rows because three of the four blocks are schematic; its notes name the blocks that were not extracted. The [datasheet](doc/datasheet.rst) gives the same figures with their runs and views, together with the records made outside CI and the plots.

| Row | Limit | Worst | Where | Range over runs | Status |
|---|---|---|---|---|---|
| Residual offset after calibration, 10 seeds | ±2 mV | 0.60 mV | ff_hot seed 2 | -0.58 to 0.60 mV | met, extracted core |
| Whole circuit calibrates and follows, tt, 3 seeds | ±2 mV | 0.28 mV | tt seed 1 | -0.01 to 0.28 mV | met, extracted core |
| Whole circuit calibrates and follows, every corner, 3 seeds | ±2 mV | 0.60 mV | ff_hot seed 2 | -0.42 to 0.60 mV | met, extracted core |
| Out follows inp at 0.5 V after calibration, 3 seeds | ±5 mV | 0.71 mV | ff_hot seed 2 | -0.28 to 0.71 mV | met, extracted core |
| Out follows inp at 0.7 V after calibration, 3 seeds | ±5 mV | -0.58 mV | ff_hot seed 1 | -0.58 to 0.49 mV | met, extracted core |
| Calibration done after enable | 40 us | 33.5 us | ss_cold | 33.5 us | met, extracted core |
| Open-loop DC gain at 0.6 V out | 55 dB | 59.7 dB | ff_hot | 59.7 to 61.6 dB | met, extracted core |
| Unity-gain frequency into 2 pF | 1 MHz | 1.15 MHz | ff_hot | 1.15 to 1.48 MHz | met, extracted core |
| Phase margin into 2 pF | 60 deg | 67.2 deg | ss_cold | 67.2 to 69.6 deg | met, extracted core |
| Follower THD, 0.5 Vpp, 10 kHz | -55 dBc | -60.7 dBc | tt | -62.8 to -60.7 dBc | met, extracted core |
| Power in follower mode, bench current included | 100 uW | 51.1 uW | tt | | met, extracted core |
| Well forward bias, 0.35 to 0.85 V in, 70 C | 300 mV | 205 mV | ss_cold | 47 to 205 mV | met, extracted core |
| Output branch headroom, 1.14 and 1.32 V, 0 and 70 C (project row) | 50 mV | 63.7 mV | ff_hot, 1.32 V, 70 C | 63.7 to 80.7 mV | met, extracted core |
| Input-referred noise, 100 Hz to 100 kHz (stretch) | 60 uVrms | 42.4 uVrms | ff_hot | 33.4 to 42.4 uVrms | met, extracted core |
| PSRR at 1 kHz (stretch) | 50 dB | 53.6 dB | ff_hot | 53.6 to 62.6 dB | met, extracted core |
| Offset before trim, 3 sigma of 10 seeds (reported) | | 6.9 mV | ff_hot | mean ±3 sigma from -6.9 to 6.1 mV | extracted core |
| Core area (reported) | | 56,017 um2 | bounding box of drosa_core | | extracted |
| Model against transistors, same seeds, noise off, 5 seeds | 1 step | 0.011 step | ss_cold seed 4 | 0.00004 to 0.011 step | met, model and extracted core |
| Trim step, from the model (reported) | | 1.02 mV | tt | 0.94 to 1.16 mV over the corners | model |
| Trim range, from the model (reported) | | 31.9 mV | tt | 29.3 to 36.3 mV | model |
| Offset drift with the code held, nominal part, from the model (reported) | | 1.98 uV/C | tt | 1.69 to 2.63 uV/C over the corners; -4.3 to 13.3 uV/C over 30 seeds a corner (make residual-records) | model |
| Residual 3 sigma over 100,000 parts, from the model (reported) | | 0.91 mV | tt | 0.84 to 1.05 mV | model |
| Model decks draw the same mismatch as the calibration run (project row) | 0.001 uV | 0 uV | every seed | 0 | met, extracted core |
| Controller bench, failed checks | 0 | 0 | | | met, RTL in Verilator |
| Controller bench, cases | 64 | 219 | | | met, RTL in Verilator |
| Controller outputs unknown after reset | 0 | 0 | | | met, RTL in Icarus |
| Controller routing violations, stock flow on sky130hd | 0 | 0 | | | met, routed |
| Controller setup slack, slow / fast Liberty, 5% derate | 0 ns | 289.09 / 298.31 ns | | | met, routed with its SPEF |
| Controller hold slack, slow / fast Liberty, 5% derate | 0 ns | 2.147 / 0.128 ns | | | met, routed with its SPEF |

The drawn core has its own configuration, `signoff run signoff/drosa_core.toml`, which ends in SIGNOFF PASS in the same run: DRC clean in Magic and in the kit's KLayout deck, LVS matched (551 devices, 18 ports), unity_gain_frequency 1.15 to 1.48 MHz on the extracted core at tt, ss_cold and ff_hot, and its layout fault caught. The layout is drawn in doc/drosa_core_layout.png: the trim DAC array at the bottom, the pair's four ABBA wells in the middle and the folded branches on top. doc/design_review.rst gives the matching, the extracted loads and what the drawing leaves open, and the crossings on the extracted core, where every row is met too (`make crossings`).

The planted faults and the rows that catch them in this run:

| Fault | Where | Caught by |
|---|---|---|
| feedback_gate_phase | drosa_switches generator | follower_thd, -12.2 dBc at ss_cold |
| reset_switch_phase | drosa_switches generator | function_tt, -4.22 mV at tt seed 3 |
| sar_decision_bit | rtl/sar_ctrl.sv | logic_bench_failures, 5030 failed checks |
| dac_trunks_swapped | layout/drosa_core.tcl | LVS of drosa_core (drosa_core.toml) |

The yield model (doc/design_review.rst, The yield model) predicts each seed's held code and residual from two measurements on the calibration run's own netlist and mismatch draw: the follower's operating points with the code forced, taken at exactly the codes that its predicted search visits, and the decision threshold that benches/model_threshold.sp finds by bisection through the real reset, integration and compare. So when the model and the transistors hold the same code, its agreement compares the static residual at that code with the transient residual of the calibration run, and says nothing more about the decision terms. What the model adds is the code: the project rows model_code (seeds 1 to 5) and model_code_nominal hold the model's code equal to the transistors' on every run whose smallest decision margin (ota_out against vref at each lclk edge, referred to the input) exceeds 0.01 step, the threshold error that `make threshold-convergence` demonstrates. The population figures (the residual's 3 sigma over 100,000 parts) come from the sums over the OTA's matched groups with the kit's mismatch slopes, the latch pair's spread and the .noise estimate, around the nominal run's own transfer and threshold. Outside CI, `make residual-records` ran the model bench on seeds 1 to 30 and the nominal circuit at every corner (extracted core, the other blocks on their schematics): no run failed, the model held the transistors' code on all 93, one run (ff_hot seed 19) had its smallest margin below 0.01 step, and the population's 3 sigma lies 3 to 5% above that of the 30 transistor seeds.

The controller is timed on the kit's lowest Liberty views (ss at -40 C and 1.28 V, ff at -40 C and 1.56 V), since none is made for the 1.14 to 1.32 V rail, with 0.27 ns of hold uncertainty from `make hold` (the shortest routed path on the kit cells' transistors at ss_cold and ff_hot, seeds 1 to 10, worst margin 0.499 ns at ff_hot).

The offset before trim reads 6.9 mV (3 sigma) where the schematic gave 14.4 mV. Both views have the same expected spread. The yield model's sum over the OTA's matched groups, with the kit's mismatch slopes, gives a sigma of 3.1 to 3.4 mV on the schematic and 3.1 to 3.3 mV extracted at tt, most of it from the pair, whose threshold spread reaches the input multiplied by gm/gmb, about 3.7. The two netlists draw different numbers for the same seed, and in nine cases of ten a sample sigma of ten seeds lies between 0.6 and 1.4 times the true one, which covers the 1.96 mV extracted and the 4.33 mV on the schematic. On the schematic's seed 4, at -10.2 mV, the pair gives -7.5 mV (2.6 sigma of its own term), the mirror -2.1 mV and the sinks -1.4 mV (`offset_groups` of benches/review_mismatch.toml, `--schematic`, tt, seeds 1 to 10). The loop deck's 1.6 and 1.9 mV sit low for a sigma of 3.2 mV, and we have not looked into them.

CI ran 24 minutes 53 seconds on 8 cores (`.ci/run`, clean clone, empty HOME). One calibration at ss_cold takes 3.0 minutes on the extracted core against 0.8 minutes on the schematic, and one run of the model bench, which holds a whole calibration, about 4.5 minutes.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V | |
| inp | input | 0.35 to 0.85 V | Buffer input |
| out | output | 0.35 to 0.85 V | Buffer output into the 2 pF filter capacitor, held at vref during calibration |
| vref | input | 0.6 V | Reference, 1 kohm source impedance |
| ibias | input | 5 uA | Bench current sunk by drosa_bias, 10 Mohm and 0.5 pF source impedance |
| clk | input | 1 MHz | Clock, running before en rises |
| en | input | digital, asynchronous | High: bias on, calibrate, then follow. Low: OTA off, controller reset. Must stay low for at least 10 us after vdd and ibias are valid |
| trim_en | input | digital | High: calibrated code. Low: code 32 (zero trim), for the offset before trim |
| done | output | digital | High once the follower is closed |

en must not be tied to vdd. The controller is reset only by en low, and the DAC bias line needs up to 9.7 us after power-up (``dac_settle`` at ff, 70 C, 1.14 V, schematic, run by `make crossings`) before the search can trust it.

## Use

Two commands do all the set-up on a fresh machine:

```
make run     # netlists, the controller model and the whole circuit at tt, printing its figures
make check   # what CI runs: build, pytest, signoff run on each configuration, then the pending list
```

`make` builds the xschem netlists under build/xschem, the Verilator model of sar_ctrl for d_cosim under build/cosim, the controller's self-checking bench under build/sar_bench, and the core's layout under build/layout (Magic runs layout/drosa_core.tcl, which places the parts drawn by the other scripts in layout/). `make layout-plot` renders doc/drosa_core_layout.png with KLayout's Python module ($PYTHON_EXE). `make check` also makes a Python environment in build/venv from requirements.txt. `.ci/run` installs the system packages and calls `make check`. The design review decks run at tt with `make design-review`.

Eight longer runs stay outside CI and are recorded in doc/design_review.rst. `make crossings` runs each block's shortest bench and the calibration, loop, follower and wells decks at the four crossings of the ranges (benches/crossings.toml). `make review-mismatch` runs the latch offset and trim-step decks on seeds 1 to 10 at every corner, the offset before trim by group on seeds 1 to 10 at tt, and the kit's mult check (benches/review_mismatch.toml). `make hold` and `make controller-power` run the routed controller as the kit cells' transistors (flow/routed.toml): its shortest hold path on seeds 1 to 10 at ss_cold and ff_hot, and its supply power at tt. `make residual-records` runs the model bench on 30 seeds and the nominal circuit at each corner and writes the transistors' residuals, the model's population, every run's codes and decision margins, and the runs whose smallest margin is 0.01 step or less to build/records (seeds_CORNER.csv, population_CORNER.csv, decisions_CORNER.csv, residual_spread.csv, below_threshold_error.csv). It took 583 core-minutes, 119 minutes at `JOBS=5`. `make threshold-convergence` finds the decision threshold by bisection through the real reset, integration and compare, in benches/decision_threshold.sp and in the model's own threshold deck, at ss_cold and ff_hot, at the tolerances of benches/tolerances.spice and at ten times tighter ones, and fails unless the two agree within 0.01 step (benches/convergence.toml; `THRESHOLD_SAMPLES=N` adds seeds). `make offset-records` screens 150 seeds at ss_cold and ff_hot by the model's sum over the matched groups, calibrates on transistors every seed whose sum lies 6.5 mV or more from zero, and writes build/records/offset_records.csv. `make loop-swing` runs the loop deck with the follower at 0.35, 0.6 and 0.85 V at every corner and writes build/records/loop_swing.csv.

Two more are recorded in the datasheet, through benches/records.toml. `make records` runs these and `make residual-records`: the trim DAC's 64-code transfer at tt, ss_cold and ff_hot, nominal and on seeds 1 to 10, and the follower's THD over 0.1 to 0.5 Vpp at 10 kHz and over 1 to 50 kHz at 0.5 Vpp at the same corners, and writes their tables to build/records. `make plots` draws the PNGs of the datasheet in doc/ from runs at tt, which it makes where they are missing. Both put their run folders under build/signoff unless RUNS names another folder. With the default two jobs, `make records` took 42 minutes (13 for the DAC, 28 for THD) and `make plots` about 5 minutes from no runs.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Magic, Netgen, KLayout and the sky130A kit under $PDK_ROOT. The Python packages (numpy, scipy, pytest and matplotlib for the plots) are listed in requirements.txt. There are two configurations: signoff/drosa.toml holds every row of the specification, with the extracted core and the other blocks on their schematics, and signoff/drosa_core.toml holds the drawn core's DRC, LVS and unity-gain frequency on its extracted layout. Only a last line of SIGNOFF PASS from `signoff run` on each is signed off. Until then the run ends in SIGNOFF OPEN when every miss stands in signoff/pending, and CI passes on that, while SIGNOFF FAIL or ERROR fails CI.

## Documents

- doc/datasheet.rst: the macro's operation, ports, conditions and results, with the run and view of each figure.
- doc/design_review.rst: the findings of the design review with the run that covers each.
- doc/failures.rst: design failures met so far, with cause and fix.
