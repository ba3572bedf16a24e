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

Figures from spec/table.md of the sign-off run `signoff run signoff/drosa.toml` that `.ci/run` made in a clean clone of this revision's design (commit e919245; later commits change documents, and the trim DAC script in a way that leaves its extracted netlist identical). drosa_core is simulated from its extracted layout (capacitance only) in every row, and drosa_bias, drosa_switches and drosa_latch from their schematics with estimated wire loads. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C) and ff_hot (ff, 1.32 V, 70 C), with seeds 1 to 10 where the row takes mismatch. signoff prints "met on the schematic" for these rows because three of the four blocks are schematic; its notes name the blocks that were not extracted. The [datasheet](doc/datasheet.rst) gives the same figures with their runs and views, together with the records made outside CI (the trim DAC's transfer and THD against amplitude and frequency) and the plots.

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

The drawn core has its own configuration, `signoff run signoff/drosa_core.toml`, which ends in SIGNOFF PASS in the same run: DRC clean in Magic and in the kit's KLayout deck, LVS matched (551 devices, 18 ports), unity_gain_frequency 1.15 to 1.48 MHz on the extracted core at tt, ss_cold and ff_hot, and its layout fault caught. The layout is drawn in doc/drosa_core_layout.png: the trim DAC array at the bottom, the pair's four ABBA wells in the middle and the folded branches on top. doc/design_review.rst gives the matching, the extracted loads and what the drawing leaves open, and the crossings on the extracted core, where every row is met too (`make crossings`).

The offset before trim reads 6.9 mV (3 sigma) where the schematic gave 14.4 mV. Both views have the same expected spread. The yield model's sum over the OTA's matched groups, with the kit's mismatch slopes, gives a sigma of 3.1 to 3.4 mV on the schematic and 3.1 to 3.3 mV extracted at tt, most of it from the pair, whose threshold spread reaches the input multiplied by gm/gmb, about 3.7. The two netlists draw different numbers for the same seed, and in nine cases of ten a sample sigma of ten seeds lies between 0.6 and 1.4 times the true one, which covers the 1.96 mV extracted and the 4.33 mV on the schematic. On the schematic's seed 4, at -10.2 mV, the pair gives -7.5 mV (2.6 sigma of its own term), the mirror -2.1 mV and the sinks -1.4 mV (`offset_groups` of benches/review_mismatch.toml, `--schematic`, tt, seeds 1 to 10). The loop deck's 1.6 and 1.9 mV sit low for a sigma of 3.2 mV, and we have not looked into them.

CI ran 19 minutes on 8 cores (`.ci/run`, clean clone), of which 16 minutes are the rows of drosa.toml. One calibration at ss_cold takes 3.0 minutes on the extracted core against 0.8 minutes on the schematic. The controller's benches came later and have not been timed in a whole run: the flow takes 1 min 46 s on one core under `signoff sim`, and the bench and the reset test a few seconds.

The controller's rows were run one bench at a time with `signoff sim signoff/drosa.toml BENCH --corner tt` on this revision, not in a whole sign-off run:

| Row | Limit | Figure | Run |
|---|---|---|---|
| Self-checking bench, failed checks | 0 | 0 | sar_bench, RTL in Verilator |
| Self-checking bench, cases | 64 | 219 | sar_bench |
| Outputs unknown after reset | 0 | 0 | sar_reset, RTL in Icarus |
| Routing violations | 0 | 0 | sar_flow, stock flow on sky130hd |
| Setup slack, slow and fast Liberty, 5% derate | 0 ns | 289.09 and 298.31 ns | sar_flow, routed with extracted SPEF |
| Hold slack, slow and fast Liberty, 5% derate | 0 ns | 2.147 and 0.128 ns | sar_flow, with 0.27 ns of hold uncertainty |

The flow times the controller on the kit's lowest Liberty views (ss at -40 C and 1.28 V, ff at -40 C and 1.56 V), since none is made for the 1.14 to 1.32 V rail. `make hold` checks the shortest routed path on the kit cells' transistors at ss_cold and ff_hot with seeds 1 to 10: the worst hold margin is 0.499 ns, at ff_hot. doc/design_review.rst (section The controller) has the cases of the bench, the hold run and the controller's power.

The yield model (doc/design_review.rst, The yield model) predicts each seed's held code and residual from block decks on the same netlist and draw. On seeds 1 to 5 at every corner it holds the transistors' code and agrees within 0.011 step, against the 1 step of the specification (`signoff sim signoff/drosa.toml model --corner tt,ss_cold,ff_hot --samples 5`, extracted core, decision deck rerun after its last fix). Its figures over 100,000 parts, from the model:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim step, mV | 0.98 to 1.07 | 0.89 to 0.99 | 1.12 to 1.21 |
| Trim range, mV | 30.6 to 33.4 | 28.0 to 31.0 | 34.9 to 37.8 |
| Drift with the code held, uV/C | 0.8 to 3.7 | 0.7 to 4.0 | 1.9 to 11.7 |
| Residual, 3 sigma, mV | 0.88 to 0.96 | 0.80 to 0.89 | 1.00 to 1.09 |

One model run takes about 4.5 minutes at ss_cold, so the bench adds about 75 core-minutes to CI, which has not been run as a whole since.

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

Five longer runs stay outside CI and are recorded in doc/design_review.rst. `make crossings` runs each block's shortest bench and the calibration, loop, follower and wells decks at the four crossings of the ranges (benches/crossings.toml). `make review-mismatch` runs the latch offset and trim-step decks on seeds 1 to 10 at every corner, the offset before trim by group on seeds 1 to 10 at tt, and the kit's mult check (benches/review_mismatch.toml). `make hold` and `make controller-power` run the routed controller as the kit cells' transistors (flow/routed.toml): its shortest hold path on seeds 1 to 10 at ss_cold and ff_hot, and its supply power at tt. `make residual-records` runs the model bench on 30 seeds and the nominal circuit at each corner and writes the transistors' residuals, the model's population and their spreads to build/records (seeds_CORNER.csv, population_CORNER.csv, residual_spread.csv). It takes about 6 core-hours.

Two more are recorded in the datasheet, through benches/records.toml. `make records` runs these and `make residual-records`: the trim DAC's 64-code transfer at tt, ss_cold and ff_hot, nominal and on seeds 1 to 10, and the follower's THD over 0.1 to 0.5 Vpp at 10 kHz and over 1 to 50 kHz at 0.5 Vpp at the same corners, and writes their tables to build/records. `make plots` draws the PNGs of the datasheet in doc/ from runs at tt, which it makes where they are missing. Both put their run folders under build/signoff unless RUNS names another folder. With the default two jobs, `make records` took 42 minutes (13 for the DAC, 28 for THD) and `make plots` about 5 minutes from no runs.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Magic, Netgen, KLayout and the sky130A kit under $PDK_ROOT. The Python packages (numpy, scipy, pytest and matplotlib for the plots) are listed in requirements.txt. There are two configurations: signoff/drosa.toml holds every row of the specification, with the extracted core and the other blocks on their schematics, and signoff/drosa_core.toml holds the drawn core's DRC, LVS and unity-gain frequency on its extracted layout. Only a last line of SIGNOFF PASS from `signoff run` on each is signed off. Until then the run ends in SIGNOFF OPEN when every miss stands in signoff/pending, and CI passes on that, while SIGNOFF FAIL or ERROR fails CI.

## Documents

- doc/datasheet.rst: the macro's operation, ports, conditions and results, with the run and view of each figure.
- doc/design_review.rst: the findings of the design review with the run that covers each.
- doc/failures.rst: design failures met so far, with cause and fix.
