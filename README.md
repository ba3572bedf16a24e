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
| drosa_core | xschem/drosa_core.sch | drosa_ota (bulk-driven pair in four ABBA wells, folded cascode, low-voltage cascode mirror) and drosa_trim_dac (63 units, a fixed unit, a half-step unit) |
| drosa_switches | xschem/drosa_switches.sch | Low-Vt transmission gates for calibration and follower mode, reset switch with dummies |
| drosa_latch | xschem/drosa_latch.sch | StrongARM with a low-Vt input pair and a NAND SR latch |
| drosa_analog | spice/drosa_analog.spice | The four blocks wired |
| drosa | spice/drosa.spice | drosa_analog, sar_ctrl in d_cosim through Verilator, bridges and kit cells on every control line |
| sar_ctrl | rtl/sar_ctrl.sv | Synchroniser, settle count, four clocks a bit, code hold, trim bypass |

## Results

Figures from spec/table.md of the sign-off run `signoff run signoff/drosa.toml` that `.ci/run` made in a clean clone of this revision's design (commit 79ca0ad; later commits change only documents). Every figure is from the schematic (no block is drawn yet), over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C) and ff_hot (ff, 1.32 V, 70 C), with seeds 1 to 10 where the row takes mismatch.

| Row | Limit | Worst | Where | Range over runs | Status |
|---|---|---|---|---|---|
| Residual offset after calibration, 10 seeds | ±2 mV | 0.56 mV | ff_hot seed 1 | -0.50 to 0.56 mV | met, schematic |
| Whole circuit calibrates and follows, tt, 3 seeds | ±2 mV | -0.46 mV | tt seed 3 | -0.46 to 0.05 mV | met, schematic |
| Whole circuit calibrates and follows, every corner, 3 seeds | ±2 mV | 0.56 mV | ff_hot seed 1 | -0.46 to 0.56 mV | met, schematic |
| Out follows inp at 0.5 V after calibration, 3 seeds | ±5 mV | 0.66 mV | ff_hot seed 1 | -0.32 to 0.66 mV | met, schematic |
| Out follows inp at 0.7 V after calibration, 3 seeds | ±5 mV | -0.63 mV | tt seed 3 | -0.63 to 0.46 mV | met, schematic |
| Calibration done after enable | 40 us | 33.5 us | ss_cold | 33.5 us | met, schematic |
| Open-loop DC gain at 0.6 V out | 55 dB | 59.6 dB | ff_hot | 59.6 to 61.6 dB | met, schematic |
| Unity-gain frequency into 2 pF | 1 MHz | 1.20 MHz | ff_hot | 1.20 to 1.55 MHz | met, schematic |
| Phase margin into 2 pF | 60 deg | 72.6 deg | ss_cold | 72.6 to 74.3 deg | met, schematic |
| Follower THD, 0.5 Vpp, 10 kHz | -55 dBc | -60.8 dBc | tt | -62.9 to -60.8 dBc | met, schematic |
| Power in follower mode, bench current included | 100 uW | 51.1 uW | tt | | met, schematic |
| Well forward bias, 0.35 to 0.85 V in, 70 C | 300 mV | 205 mV | ss, 1.14 V, 70 C | 48 to 205 mV | met, schematic |
| Output branch headroom, 1.14 and 1.32 V, 0 and 70 C (project row) | 50 mV | 66.0 mV | ff, 1.32 V, 70 C | 66.0 to 80.4 mV | met, schematic |
| Input-referred noise, 100 Hz to 100 kHz (stretch) | 60 uVrms | 42.4 uVrms | ff_hot | 33.4 to 42.4 uVrms | met, schematic |
| PSRR at 1 kHz (stretch) | 50 dB | 53.5 dB | ff_hot | 53.5 to 62.6 dB | met, schematic |
| Offset before trim, 3 sigma of 10 seeds (reported) | | 14.4 mV | ff_hot | mean ±3 sigma from -13.8 to 15.1 mV | schematic |

The crossings of the ranges give a wells figure of 210 mV at ss, 1.32 V, 70 C, above the 205 mV of the sign-off corners, and every row is met there too (`make crossings`, doc/design_review.rst). The second configuration, `signoff run signoff/drosa_core.toml`, met unity_gain_frequency on the schematic at 1.20 to 1.55 MHz in the same run, and stays open until the core is drawn.

The specification holds the gain, unity-gain frequency, phase margin and noise rows on the extracted core, which is not drawn yet. Those rows, the model's rows and the controller's bench, reset test and flow rows stand open in signoff/pending with their reasons.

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

`make` builds the xschem netlists under build/xschem and the Verilator model of sar_ctrl for d_cosim under build/cosim. `make check` also makes a Python environment in build/venv from requirements.txt. `.ci/run` installs the system packages and calls `make check`. The design review decks run at tt with `make design-review`.

Two longer runs stay outside CI and are recorded in doc/design_review.rst. `make crossings` runs each block's shortest bench and the calibration, loop, follower and wells decks at the four crossings of the ranges (benches/crossings.toml). `make review-mismatch` runs the latch offset and trim-step decks on seeds 1 to 10 at every corner, and the kit's mult check (benches/review_mismatch.toml).

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 with d_cosim, xschem, Verilator and the sky130A kit under $PDK_ROOT. There are two configurations: signoff/drosa.toml holds every row of the specification on the schematic, and signoff/drosa_core.toml will hold the drawn core's unity-gain frequency on its extracted layout. Only a last line of SIGNOFF PASS from `signoff run` on each is signed off. Until then the run ends in SIGNOFF OPEN when every miss stands in signoff/pending, and CI passes on that, while SIGNOFF FAIL or ERROR fails CI.

## Documents

- doc/design_review.rst: the findings of the design review with the run that covers each.
- doc/failures.rst: design failures met so far, with cause and fix.
