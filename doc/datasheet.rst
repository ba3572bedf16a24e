DROSA datasheet
===============

DROSA is a unity-gain buffer macro for the SKY130 sensor-interface chip. It drives a 2 pF
filter capacitor from a sensor signal of 0.35 to 0.85 V on a 1.14 to 1.32 V supply, and
trims its own input offset each time it is enabled, so no production trim is needed.

The core is a folded-cascode OTA whose PMOS input pair is driven on its n-wells. The pair's
gates sit at a fixed bias (vg, about 0.2 V), and the signal moves the wells, which lets the
input reach both ends of its range without a rail-to-rail pair. Each side of the pair is
split into two wells placed A B B A. Every PMOS of the core is the kit's low-Vt device,
because a standard-Vt stack does not fit in 1.14 V.

A 6-bit binary-weighted current DAC steers its units into the two folded nodes and moves
the input offset by about 1 mV a code. Code 32 is zero trim. At enable a successive
approximation controller (sar_ctrl, SystemVerilog on sky130_fd_sc_hd) searches the code
while a StrongARM latch compares the open-loop output with the 0.6 V reference. Then the
switch network closes the follower loop, connects the load and raises done.

Block diagram
-------------

::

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

The follower's feedback is taken at ota_out, ahead of the load switch, so the switch and
the 2 pF stay out of the loop's DC path. drosa_bias mirrors the bench current only. It has
no self-biased loop and so needs no start-up circuit.

Operation
---------

While en is low the OTA's branches are off, the controller is held in reset and the code
is 32. The bias reference and the DAC bias keep running from the bench current.

When en rises the controller synchronises it over two clocks and waits eight more for the
bias, the DAC and the OTA to settle. During calibration both inputs of the core are tied
to vref, the load switch is open and out is held at vref. Each of the six bits then takes
four clocks:

#. The trial bit is set and ota_out is reset (rst high) to vref_reset, a copy of vref
   filtered by 63 kohm and 4 pF inside drosa_switches, so the vref pin moves by less than
   3 mV during calibration.
#. rst opens and the OTA integrates its own offset on ota_out for one clock.
#. lclk fires the latch, which compares ota_out with vref.
#. The bit is kept or cleared (cmp high clears it) and ota_out is reset again.

A half-step unit enters a folded node while cal is high and is dumped to vss afterwards,
so the search decides half a step away from the held code and the residual is centred on
zero. After the sixth bit cal falls, the follower loop closes and done rises, 33.5 us
after en at 1 MHz in every run at every corner. The code is then held until en falls. With trim_en low the code reads 32
while following, which shows the offset before trim on the same part.

.. image:: calibration_trace.png
   :alt: ota_out, trim code and control lines during calibration at tt, seed 1

The trace above is the whole circuit at tt on mismatch seed 1, with the extracted core
and the controller in d_cosim (``make plots``, from the calibration deck with a wrdata
added). The label over each compare is the latch's decision, read when lclk falls. On
this seed the offset before trim is -0.770 mV, the search ends at code 33, done rises
33.5 us after en and the residual reads 0.285 mV, as in the CI run's figure for tt seed 1.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 20 54

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.32 V
     -
   * - inp
     - input
     - 0.35 to 0.85 V
     - Buffer input, on the A wells in follower mode
   * - out
     - output
     - 0.35 to 0.85 V
     - Buffer output into the 2 pF filter capacitor, held at vref during calibration
   * - vref
     - input
     - 0.6 V
     - Reference, through a 1 kohm source impedance
   * - ibias
     - input
     - 5 uA
     - Bench current sunk by drosa_bias, from a source of 10 Mohm and 0.5 pF
   * - clk
     - input
     - 1 MHz
     - Controller clock, running before en rises
   * - en
     - input
     - digital, asynchronous
     - High: bias on, calibrate, then follow. Low: OTA off, controller reset
   * - trim_en
     - input
     - digital
     - High: calibrated code. Low: code 32 (zero trim)
   * - done
     - output
     - digital
     - High once the follower loop is closed

en must stay low for at least 10 us after vdd and ibias are valid, and must never be tied
to vdd. The controller is reset only by en low, and the DAC bias line needs up to 9.67 us
after power-up before the search can trust it (``dac_settle`` at ff, 70 C, 1.14 V, the
slowest of the crossings, extracted core, ``make crossings``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Sign-off corners
   * - Supply vdd
     - 1.14 to 1.32 V
     - 1.2, 1.14 and 1.32 V
   * - Temperature
     - 0 to 70 C
     - 27, 0 and 70 C
   * - Input and output level
     - 0.35 to 0.85 V
     -
   * - Load on out
     - 2 pF (kit MIM)
     -
   * - Bench current ibias
     - 5 uA
     -
   * - Clock
     - 1 MHz
     -

The sign-off corners are tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.32 V, 70 C, resistors and capacitors low). A row that
takes mismatch runs the fixed seeds 1 to 3 or 1 to 10, as the row names.

Results
-------

Each figure names the run that made it and its view. In every transistor figure below,
drosa_core is simulated from its extracted layout (capacitance only), while drosa_bias,
drosa_switches and drosa_latch are schematics with junction areas and estimated wire
loads. That view is called "extracted core" here.

.. list-table:: Runs
   :header-rows: 1
   :widths: 18 50 32

   * - Run
     - Command
     - Revision and view
   * - CI
     - ``signoff run signoff/drosa.toml`` by the CI script in a clean clone
     - commit 5862001, extracted core
   * - CI core
     - ``signoff run signoff/drosa_core.toml`` in the same CI run
     - commit 5862001, extracted core alone
   * - crossings
     - ``make crossings``, nominal
     - extracted core
   * - records
     - ``make records`` and ``make plots``, nominal unless seeds are named
     - the circuit of commit 5862001 (the same as that of e919245), extracted core unless
       the schematic is named

Both configurations ended in SIGNOFF PASS in the CI run, with the four planted faults
caught.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 34 10 12 16 14 14

   * - Row
     - Limit
     - Worst
     - Where
     - View
     - Run
   * - Residual offset after calibration, 10 seeds
     - ±2 mV
     - 0.60 mV
     - ff_hot seed 2
     - extracted core
     - CI
   * - Whole circuit calibrates and follows, tt, 3 seeds
     - ±2 mV
     - 0.28 mV
     - tt seed 1
     - extracted core
     - CI
   * - Whole circuit calibrates and follows, every corner, 3 seeds
     - ±2 mV
     - 0.60 mV
     - ff_hot seed 2
     - extracted core
     - CI
   * - Calibration done after enable
     - 40 us
     - 33.5 us
     - every corner
     - extracted core
     - CI
   * - Open-loop DC gain at 0.6 V out
     - 55 dB
     - 59.7 dB
     - ff_hot
     - extracted core
     - CI
   * - Unity-gain frequency into 2 pF
     - 1 MHz
     - 1.15 MHz
     - ff_hot
     - extracted core
     - CI, CI core
   * - Phase margin into 2 pF
     - 60 deg
     - 67.2 deg
     - ss_cold
     - extracted core
     - CI
   * - Follower THD, 0.5 Vpp, 10 kHz
     - -55 dBc
     - -60.7 dBc
     - tt
     - extracted core
     - CI
   * - Power in follower mode, bench current included
     - 100 uW
     - 51.1 uW
     - tt
     - extracted core
     - CI
   * - Well forward bias, 0.35 to 0.85 V in, 70 C
     - 300 mV
     - 205 mV
     - ss_cold
     - extracted core
     - CI
   * - Input-referred noise, 100 Hz to 100 kHz (stretch)
     - 60 uVrms
     - 42.4 uVrms
     - ff_hot
     - extracted core
     - CI
   * - PSRR at 1 kHz (stretch)
     - 50 dB
     - 53.6 dB
     - ff_hot
     - extracted core
     - CI
   * - Offset before trim, 3 sigma of 10 seeds (reported)
     -
     - 6.9 mV
     - ff_hot
     - extracted core
     - CI
   * - Core area (reported)
     -
     - 56,017 um2
     - drosa_core
     - layout
     - CI core
   * - Trim step, from the model (reported)
     -
     - 1.02 mV
     - tt (0.94 to 1.16 mV over the corners)
     - model
     - CI
   * - Trim range, from the model (reported)
     -
     - 31.9 mV
     - tt (29.3 to 36.3 mV)
     - model
     - CI
   * - Offset drift with the code held, nominal part, from the model (reported)
     -
     - 1.98 uV/C
     - tt (1.69 to 2.63 uV/C over the corners, -4.3 to 13.3 uV/C over 30 seeds a corner
       in make residual-records)
     - model
     - CI
   * - Residual 3 sigma over 100,000 parts, from the model (reported)
     -
     - 0.91 mV
     - tt (0.84 to 1.05 mV)
     - model
     - CI
   * - Model against transistors on the same seeds, 5 seeds
     - 1 LSB
     - 0.011 LSB
     - ss_cold seed 4
     - model and extracted core
     - CI
   * - Controller bench, failed checks
     - 0
     - 0
     - 219 cases
     - RTL
     - CI
   * - Controller bench, cases run
     - 64
     - 219
     -
     - RTL
     - CI
   * - Controller reset test, unknown outputs
     - 0
     - 0
     -
     - RTL
     - CI
   * - Controller routing violations, stock flow
     - 0
     - 0
     -
     - routed
     - CI
   * - Controller setup slack, slow and fast, 5% derate
     - 0 ns
     - 289.09 and 298.31 ns
     -
     - routed
     - CI
   * - Controller hold slack, slow and fast, 5% derate
     - 0 ns
     - 2.147 and 0.128 ns
     - 0.27 ns of hold uncertainty
     - routed
     - CI

The project's own rows, which guard cases that the specification's rows cannot see, are
met in the same run:

.. list-table:: Project rows
   :header-rows: 1
   :widths: 34 10 12 16 14 14

   * - Row
     - Limit
     - Worst
     - Where
     - View
     - Run
   * - Out follows inp at 0.5 V after calibration, 3 seeds
     - ±5 mV
     - 0.71 mV
     - ff_hot seed 2
     - extracted core
     - CI
   * - Out follows inp at 0.7 V after calibration, 3 seeds
     - ±5 mV
     - -0.58 mV
     - ff_hot seed 1
     - extracted core
     - CI
   * - Output branch headroom over vdsat, 1.14 and 1.32 V, 0 and 70 C
     - 50 mV
     - 63.7 mV
     - ff_hot, 1.32 V, 70 C
     - extracted core
     - CI

Two figures of the controller have no row and are recorded outside CI, on the routed
controller as the kit cells' transistors with the wire capacitance of its SPEF:

- Controller power at 1 MHz, tt (``make controller-power``): 0.485 uW with en low,
  0.654 uW in the search and 0.472 uW after done. The 51.1 uW of the power row includes
  the kit buffers and drivers around the controller, but not the controller itself, which
  runs in d_cosim and draws no current there.
- Hold margin of the shortest register-to-register path with its clock buffers
  (``make hold``, seeds 1 to 10): 3.43 to 4.62 ns at ss, 0 C, 1.14 V and 0.499 to
  0.550 ns at ff, 70 C, 1.32 V. Its spread below nominal, up to 0.26 ns, is set as 0.27 ns
  of hold uncertainty in the flow's SDC, because the flow's Liberty starts at 1.28 V.

Block figures
~~~~~~~~~~~~~

The design review's decks give these figures of the blocks, which the rows do not hold
directly. The first four come from ``make design-review`` at tt on the extracted core, and
the latch's from ``make review-mismatch`` on its schematic, seeds 1 to 10.

.. list-table::
   :header-rows: 1
   :widths: 44 24 32

   * - Figure
     - Value
     - Run and view
   * - Trim step, least to greatest over the 63 transitions
     - 1.007 to 1.041 mV
     - design-review, tt, extracted core
   * - Trim range from code 32 to the nearer end
     - 31.9 mV
     - design-review, tt, extracted core
   * - DAC error at the first trim-dependent compare
     - 0.0003 step
     - design-review, tt, extracted core
   * - Decision threshold, and its shift by the rst edge
     - 0.324 mV, 5.7 uV
     - design-review, tt, extracted core
   * - Latch offset, 3 sigma over each corner
     - 11.2 to 11.8 mV
     - review-mismatch, schematic
   * - Latch offset, worst mean plus 3 sigma
     - 14.4 mV (ss_cold)
     - review-mismatch, schematic

At the crossings
~~~~~~~~~~~~~~~~

``make crossings`` runs each block's shortest bench and the calibration, loop, follower and
wells decks once, nominal, at four crossings of the ranges:

- ff at 70 C and 1.14 V,
- ss at 70 C and 1.32 V,
- ss at 0 C and 1.14 V with the resistors and capacitors low,
- ff at 70 C and 1.32 V with the resistors and capacitors high.

Every row is met there. The worst figures over the four, on the extracted core as the
design review records them (section Crossings), are:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Worst
     - Crossing
   * - Residual after calibration
     - -0.553 mV
     - ff, 70 C, 1.32 V, passives high
   * - DC gain
     - 58.3 dB
     - ff, 70 C, 1.14 V
   * - Unity-gain frequency
     - 1.077 MHz
     - ff, 70 C, 1.32 V, passives high
   * - Phase margin
     - 64.8 deg
     - ss, 0 C, 1.14 V, passives low
   * - THD, 0.5 Vpp, 10 kHz
     - -61.2 dBc
     - ss, 70 C, 1.32 V
   * - Well forward bias at 70 C
     - 210.8 mV
     - ss, 70 C, 1.32 V
   * - Output branch headroom
     - 64.4 mV
     - ff, 70 C, 1.32 V, passives high

Loop gain
---------

.. image:: loop_gain.png
   :alt: follower loop gain and phase at tt, schematic against extracted core

``make plots`` runs the loop deck of the rows at tt, nominal, once on the extracted core
and once on the schematic (``--schematic``). The loop is broken at the core output by
double injection, so the feedback switch, the inn wells, the latch and the 2 pF load all
stay on the load side.

.. list-table:: Loop at tt (records)
   :header-rows: 1
   :widths: 28 24 24 24

   * - View
     - DC gain
     - Unity-gain frequency
     - Phase margin
   * - Schematic, core without wire loads
     - 61.57 dB
     - 1.421 MHz
     - 72.36 deg
   * - Extracted core
     - 61.57 dB
     - 1.332 MHz
     - 67.87 deg

The extraction adds capacitance on every net of the core, most of it on the folded nodes,
which run through the whole DAC array and carry about 0.55 pF each. The core's schematic
no longer carries estimated wire loads (they were 15 fF on each folded node, and were
removed once the core was drawn), so the schematic curve is the core without wiring.
The wiring costs 6% of the unity-gain frequency and 4.5 deg of margin at tt, and leaves
the DC gain unchanged.

Loop gain over the output swing
-------------------------------

The gain row holds the loop at 0.6 V out only. ``make loop-swing`` runs the loop deck of
the rows with the follower at 0.35, 0.6 and 0.85 V (``signoff sim benches/records.toml
loop --corner tt,ss_cold,ff_hot --at inp_dc=0.35,0.6,0.85 --samples 0``), nominal, and
measure/sweeps.py writes the table below to build/records/loop_swing.csv. drosa_core is
extracted, and drosa_bias, drosa_switches and drosa_latch are schematics.

.. list-table:: Loop against the output level (records)
   :header-rows: 1
   :widths: 16 16 20 24 24

   * - Corner
     - Output
     - DC gain
     - Unity-gain frequency
     - Phase margin
   * - tt
     - 0.35 V
     - 57.14 dB
     - 1.649 MHz
     - 62.47 deg
   * - tt
     - 0.6 V
     - 61.57 dB
     - 1.332 MHz
     - 67.87 deg
   * - tt
     - 0.85 V
     - 56.77 dB
     - 1.094 MHz
     - 72.07 deg
   * - ss_cold
     - 0.35 V
     - 58.88 dB
     - 1.704 MHz
     - 63.91 deg
   * - ss_cold
     - 0.6 V
     - 60.94 dB
     - 1.483 MHz
     - 67.23 deg
   * - ss_cold
     - 0.85 V
     - 52.37 dB
     - 1.115 MHz
     - 73.45 deg
   * - ff_hot
     - 0.35 V
     - 51.42 dB
     - 1.431 MHz
     - 64.71 deg
   * - ff_hot
     - 0.6 V
     - 59.67 dB
     - 1.152 MHz
     - 69.63 deg
   * - ff_hot
     - 0.85 V
     - 58.40 dB
     - 1.034 MHz
     - 71.82 deg

- The gain is highest at 0.6 V at every corner. It falls to 51.4 dB at 0.35 V at ff_hot
  and to 52.4 dB at 0.85 V at ss_cold, below the 55 dB that the specification holds at
  0.6 V and above the 50 dB that the plan targets at the ends of the swing.
- The unity-gain frequency falls as the output rises, to 1.03 MHz at 0.85 V at ff_hot,
  and the phase margin rises with it. The least margin is 62.5 deg at 0.35 V at tt.
- The runs are nominal. We have not run them on mismatch seeds or at the crossings.

Follower spectrum
-----------------

.. image:: follower_spectrum.png
   :alt: spectrum of the follower output at 0.5 Vpp and 10 kHz, tt

The spectrum comes from the THD row's own deck at tt, nominal, on the extracted core
(``make plots``). The coherent FFT over the last two periods gives -60.72 dBc of second
and -88.11 dBc of third harmonic, for -60.68 dBc of THD, as in the CI run. The bins
between the harmonics show the floor of the record, near -135 dBc.

Trim DAC transfer
-----------------

``make records`` runs the trim-step deck of the design review, with a wrdata added, over
all 64 codes in unity gain at tt, ss_cold and ff_hot, nominal and on seeds 1 to 10. The
view is the extracted core with drosa_bias on its schematic. measure/dac_linearity.py
takes the offset referred to the input at each code and reads the LSB from the line
through codes 0 and 63. DNL and INL are given in that LSB, and a reversal is a step that
runs against the direction of the whole transfer.

.. list-table:: Trim transfer, nominal (records)
   :header-rows: 1
   :widths: 16 14 20 16 18 16

   * - Corner
     - LSB
     - Code 0 and 63
     - Least and greatest step
     - Worst DNL
     - Worst INL
   * - tt
     - 1.020 mV
     - -32.24 and 32.04 mV
     - 1.007 and 1.041 mV
     - 0.020 LSB (62 to 63)
     - -0.268 LSB (code 35)
   * - ss_cold
     - 0.938 mV
     - -29.79 and 29.30 mV
     - 0.925 and 0.958 mV
     - 0.021 LSB (62 to 63)
     - -0.283 LSB (code 35)
   * - ff_hot
     - 1.161 mV
     - -36.23 and 36.89 mV
     - 1.146 and 1.183 mV
     - 0.019 LSB (62 to 63)
     - -0.257 LSB (code 35)

.. list-table:: Trim transfer, seeds 1 to 10 (records)
   :header-rows: 1
   :widths: 16 24 30 30

   * - Corner
     - LSB over seeds
     - Worst DNL
     - Worst INL
   * - tt
     - 0.942 to 1.112 mV
     - 0.128 LSB (seed 9, 31 to 32)
     - -0.318 LSB (seed 9, code 31)
   * - ss_cold
     - 0.855 to 1.037 mV
     - 0.146 LSB (seed 9, 31 to 32)
     - -0.340 LSB (seed 9, code 31)
   * - ff_hot
     - 1.082 to 1.284 mV
     - 0.110 LSB (seed 9, 31 to 32)
     - -0.299 LSB (seed 9, code 31)

- The transfer is monotonic in all 33 runs, with no reversal.
- Without mismatch the steps grow steadily with the code, by 3.2 to 3.6% from the first to
  the last, which bows the transfer to -0.26 to -0.28 LSB of INL near mid-scale. The
  search settles on the nearest code, so the residual sees the local step and not the INL.
- With mismatch the worst DNL sits on a major carry (15 to 16, 31 to 32, 47 to 48 or 55 to
  56) on 7 of the 10 seeds. The greatest is 0.146 LSB at ss_cold, 0.134 mV, within
  the 0.3 mV that the residual budget allows for DNL. ``make review-mismatch``, as the
  design review records it, read up to 0.132 mV there. Its seeds do not draw the same
  values as these runs, so the two agree only in spread.
- The half step at code 32 is -0.510, -0.468 and -0.580 mV at tt, ss_cold and ff_hot.

THD against amplitude and frequency
-----------------------------------

The follower deck of the THD row runs at one point, 0.5 Vpp at 10 kHz. ``make records``
runs a copy of it whose run length and time step follow the frequency (100 us to settle,
then two whole periods at 2000 points a period, as the row's deck has at 10 kHz), over
amplitude at 10 kHz and over frequency at 0.5 Vpp. The input comes through the bench's
1 kohm around 0.6 V, the view is the extracted core, and every run is nominal. At 0.5 Vpp
and 10 kHz the sweep gives -60.68, -61.72 and -62.75 dBc at tt, ss_cold and ff_hot, the
CI run's figures within 0.1 dB.

.. list-table:: THD at 10 kHz against amplitude, dBc (records)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Amplitude
     - tt
     - ss_cold
     - ff_hot
   * - 0.1 Vpp
     - -73.04
     - -79.61
     - -76.94
   * - 0.2 Vpp
     - -67.30
     - -71.96
     - -70.84
   * - 0.3 Vpp
     - -64.17
     - -67.07
     - -67.22
   * - 0.4 Vpp
     - -62.13
     - -63.93
     - -64.67
   * - 0.5 Vpp
     - -60.68
     - -61.72
     - -62.75

.. list-table:: THD at 0.5 Vpp against frequency, dBc (records)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Frequency
     - tt
     - ss_cold
     - ff_hot
   * - 1 kHz
     - -79.22
     - -75.93
     - -78.49
   * - 2 kHz
     - -74.26
     - -73.46
     - -75.26
   * - 5 kHz
     - -66.65
     - -67.38
     - -68.56
   * - 10 kHz
     - -60.68
     - -61.72
     - -62.75
   * - 20 kHz
     - -54.68
     - -55.80
     - -56.78
   * - 50 kHz
     - -46.77
     - -47.93
     - -48.90

- The second harmonic is the largest at every point. It grows by 5 to 8 dB for each
  doubling of amplitude, and by about 6 dB an octave above 2 kHz.
- From 5 kHz up the third harmonic stays 13 dB or more below the second. At 1 kHz the two
  come within 5 dB at ff_hot.
- The specification holds THD at 10 kHz only, where every corner keeps 5.7 dB or more in
  hand. Held against the same -55 dBc, the follower misses at 20 kHz at tt (-54.68 dBc)
  and at 50 kHz at every corner (-46.77 dBc at tt), while ss_cold and ff_hot still pass at
  20 kHz.
- We have not run the sweep on mismatch seeds or at the crossings. Nor have we separated
  the causes of the rise with frequency. The loop gain falling with frequency would give
  it, and so would the nonlinear well capacitance of the input pair driven from the 1 kohm
  source.

Decisions in simulation
-----------------------

The residual turns on decisions of the latch that an error of microvolts at the OTA's input
can move, so every deck in which the latch decides runs at reltol 1e-4, vntol 0.1 uV,
abstol 1 pA and a largest step of 20 ns (benches/tolerances.spice). That is the loosest
setting at which the decision threshold stays within 0.01 step of its value at ten times
tighter tolerances. ``make threshold-convergence`` (nominal, extracted core) finds the
threshold by bisection through the real reset, integration and compare:

.. list-table:: Threshold at the chosen and at ten times tighter tolerances
   :header-rows: 1
   :widths: 40 20 20 20

   * - Deck
     - Corner
     - Threshold, mV
     - Moved, steps
   * - decision_threshold, code 32
     - ss_cold
     - 0.4799
     - -0.00006
   * - decision_threshold, code 32
     - ff_hot
     - -0.1031
     - 0.00000
   * - the model's threshold deck, replayed decision
     - ss_cold
     - -0.0237
     - 0.00000
   * - the model's threshold deck, replayed decision
     - ff_hot
     - -0.0810
     - 0.00000

At the ngspice defaults the same threshold moved by up to 0.32 step on mismatch seeds at
ss_cold, although no code of the CI seeds changed. One calibration at ss_cold takes about
4 minutes at the chosen setting against about 2 at the defaults.

Residual offset of the population
---------------------------------

.. image:: residual_histogram.png
   :alt: residual offset of the model's population with the transistor seeds

The histogram is the model's population of 100,000 parts at each corner, drawn from the
parameters of the nominal run, with the transistors' residuals of seeds 1 to 30 on it.
Both come from ``make residual-records JOBS=5`` (the model bench on seeds 1 to 30 and the
nominal circuit at each corner, 119 minutes), with ``python3 -m model.records`` and
``python3 -m doc.plots.histogram`` run on its folder. The transistor residuals are from the
extracted core with the other blocks on their schematics.

The model predicts each part's code from two measurements on that part's own draw: the
follower's offset with the code forced, at the codes its search visits, and the decision
threshold found by bisection through the real reset, integration and compare. Where its
code equals the transistors', its agreement compares the static residual with the
transient one. The population draws the offset before trim from the sums over the OTA's
matched groups, the latch pair from the kit's slope and the noise from .noise, around the
nominal run's transfer and threshold.

.. list-table:: Residual spread, make residual-records
   :header-rows: 1
   :widths: 14 12 22 22 14 16

   * - Corner
     - Seeds run
     - Transistors, mean and 3 sigma
     - Model population, mean and 3 sigma
     - Codes held alike
     - Worst agreement
   * - tt
     - 30
     - 0.05 mV, 0.87 mV
     - -0.05 mV, 0.91 mV
     - 31 of 31
     - 0.017 LSB
   * - ss_cold
     - 30
     - -0.01 mV, 0.81 mV
     - -0.02 mV, 0.84 mV
     - 31 of 31
     - 0.014 LSB
   * - ff_hot
     - 30
     - -0.08 mV, 0.99 mV
     - -0.08 mV, 1.04 mV
     - 31 of 31
     - 0.022 LSB

Every run gave its figures, and the model holds the transistors' code on the 30 seeds and
the nominal circuit at every corner. One run, ff_hot seed 19, decided bit 1 with a margin
of 0.0089 step, below the 0.01 step that the threshold is known to, and its codes agree.
The population's 3 sigma lies 3 to 5% above that of the 30 seeds. The residual of every
transistor seed lies within ±0.59 mV. The population keeps the nominal run's own DAC
transfer, so the DAC's mismatch between parts is not in it, and the latch's noise is left
out because it has no operating point that .noise can use.

The drift of a calibrated part moves with the code it holds, because the trim step is the
DAC's unit current over the pair's bulk transconductance, which falls with temperature
while the unit current does not.

Layout
------

.. image:: drosa_core_layout.png
   :alt: layout of drosa_core

drosa_core measures 183.5 by 305.3 um (56,017 um2), of which the trim DAC array at the
bottom takes 33,030 um2. The pair's four A B B A wells sit in the middle and the folded
branches on top. DRC is clean in Magic and in the kit's KLayout deck, and LVS matches with
551 devices and 18 ports (CI core).

What is not covered
-------------------

- ngspice has no periodic noise analysis and its devices are silent in transient. The
  noise figure is from .noise of the follower, and the calibration runs carry no noise, so
  decision noise is not in any transistor residual above. The model's population carries
  the OTA's .noise estimate in the decision bandwidth, not the latch's.
- The offset before trim reads 6.9 mV (3 sigma) on the extracted core where the schematic
  gave 14.4 mV. The model's sum over the matched groups expects about 3.2 mV sigma in both
  views, and a sample sigma of ten seeds covers both readings. The loop deck at tt on seeds
  1 to 10 reads 1.6 mV (extracted) and 1.9 mV (schematic) sigma of ota_out, low for that
  expectation, and has not been looked into.
- The controller's hold deck is typed from the routed timing report; a new route needs it
  typed again.
- The THD sweep is nominal and stops at the three sign-off corners. THD above 10 kHz
  misses -55 dBc, as listed above.
