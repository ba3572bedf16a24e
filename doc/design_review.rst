Design review
=============

The plan was read by reviewers who had only the specification and the plan, each looking
for one kind of failure (ordinary operation, limits and mode changes, budgets). They worked
cases by hand from the kit's model cards and device tables. The plan carries every fix
below, and no limit was eased.

Findings
--------

The run column names the deck and corner of each figure. Every figure is from the schematic
(``signoff sim signoff/drosa.toml BENCH --corner CORNER``, nominal unless seeds are named).
The figures are those of the circuit after the review of the first landing below, which
re-biased the output branch and bypassed vg.

.. list-table::
   :header-rows: 1
   :widths: 3 22 7 20 18 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Standard-Vt PMOS does not fit 1.14 V. pfet_01v8 has a threshold near 1.05 V, so a
       bulk-driven source sits 0.37 to 0.46 V above a 0.35 V well at 70 C, and a cascode
       mirror or a 20 nA DAC unit runs out of headroom.
     - blocker
     - Every PMOS of the core and the DAC is pfet_01v8_lvt, with its larger mismatch in the
       offset budget. vg is fixed near 0.2 V.
     - ``wells`` (row well_forward_bias, 70 C at every corner), pair source printed at
       0.35, 0.6 and 0.85 V in
     - tt: 128 mV, source 478, 531 and 579 mV. ss: 205 mV. ff: 48 mV. The crossing ss,
       70 C, 1.32 V gives 210 mV, the worst seen.
   * - 2
     - gmb at 4 uA a side is short of 30 uS at 70 C, so the step grows to 1.4 to 2.2 mV and
       the UGF into 2.5 pF falls to 1.4 to 1.9 MHz.
     - blocker
     - Tail 18 uA, pair W/L 400 a side (L 1 um), DAC unit near 22 nA set from the hot-corner
       gmb.
     - ``trim_step`` at codes 0, 31, 32 and 63; ``loop`` (row unity_gain_frequency)
     - tt: step 1.019 mV, range 31.9 mV, UGF 1.39 MHz. ss_cold: step 0.937 mV, range
       29.4 mV, UGF 1.55 MHz. ff_hot: step 1.158 mV, range 36.3 mV, UGF 1.20 MHz.
   * - 3
     - The binary search leaves a one-sided residual of up to a full step, past 2 mV at
       ff_hot once comparator, DNL and noise are added.
     - major
     - One half-step unit enters a folded node only while cal is high.
     - ``trim_step`` (half_step_mv); ``calibration`` (rows residual_offset and function,
       10 and 3 seeds)
     - tt: half step -0.510 mV. Residual -0.50 to 0.56 mV on seeds 1 to 10 at every
       corner (``signoff run``).
   * - 4
     - The DAC bias line cannot settle in four clocks when released from a rail, so a wrong
       early bit leaves 12 to 45 mV.
     - blocker
     - The DAC bias line is never clamped and keeps running while en is low. en must stay
       low 10 us after the supply and bench current are valid.
     - ``dac_settle`` (full scale at the first trim-dependent compare, and vdac after
       power-up); ``calibration`` raises en exactly 10 us after the supply
     - tt: error below 0.0001 step at codes 0 and 63, vdac settled 8.9 us after power-up.
       ss_cold: 0.0025 step, 8.4 us. ff_hot: 0.0001 step, 9.6 us. The crossing ff, 70 C,
       1.14 V takes 9.7 us, the longest seen.
   * - 5
     - Mode switches double ota_out, and a wide reset switch injects about 0.7 mV of input
       error when it opens. The open load switch leaks into ota_out with out near 0 V.
     - major
     - Reset switch 1 um with half-size dummies. Mode switches sized at ss_cold from a sweep.
       out held at vref by a small switch during calibration.
     - ``decision_threshold`` at code 32 with and without the rst edge; ``switch_inject``
     - The rst edge moves the threshold by 0.7 uV at tt (0.366 mV), -5.8 uV at ss_cold and
       2.5 uV at ff_hot. A change of netlist order alone moved it by 5 uV, so these are at
       the deck's resolution. Injection 0.015 fC at tt, 0.040 fC at ff_hot.
   * - 6
     - The offset spread of an lvt pair fills the 4 mV sigma budget, so the range must
       cover 6 sigma.
     - major
     - Sinks and mirror at L of 4 um or more. Range from the step deck at ss_cold.
     - ``calibration`` (row offset_before_trim, 3 sigma of 10 seeds); ``trim_step``
     - Sigma of seeds 1 to 10 (``signoff run``): 4.3, 4.0 and 4.8 mV at tt, ss_cold and
       ff_hot, so ff_hot is over the 4.5 mV budget. Its range is 34.3 mV or more on every
       seed, above 6 sigma. Range at ss_cold 27.3 to 32.0 mV over the same seeds.
   * - 7
     - A loop break at inn_int with an L-C pair hides the inn wells and reads the UGF about
       24% high.
     - minor
     - The loop is broken at the core output by double injection, so the wells stay on the
       load side.
     - ``loop`` and ``loop_break_inn`` (the second placement, between the feedback switch
       and the wells)
     - 1.3881, 1.5475 and 1.1962 MHz at tt, ss_cold and ff_hot, the same from both
       placements.

Cases from the second reading
-----------------------------

A second reading of the plan and the specification raised three cases. Each held for the
plan as written.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 8
     - The calibration rows pass even if the circuit never leaves calibration. With cal
       stuck high out stays at vref, which equals inp at 0.6 V, so the residual reads zero.
     - major
     - The calibration deck steps inp to 0.5 and 0.7 V after the offset readings, and two
       rows of the project's own (follows_low_step, follows_high_step) hold out to within
       5 mV of inp on three seeds at every corner.
     - ``calibration`` at tt on a copy with cal driven from en_bias: residual 0.00001 mV,
       follow_low_mv +100 mV, so the new rows fail it.
   * - 9
     - The controller shares the 1.14 to 1.32 V rail, but the flow times it on Liberty at
       1.28 V and above. Near threshold at ss, 0 C, clock-buffer mismatch can exceed a
       short register-to-register path, and a hold failure corrupts the search.
     - major
     - ``make hold`` simulates the shortest routed path with its clock buffers as the kit
       cells' transistors at both ends of the rail, and the SDC takes the spread of its
       margin over seeds as hold uncertainty (0.27 ns).
     - ``hold_path`` of flow/routed.toml, seeds 1 to 10: worst margin 0.499 ns at ff_hot,
       3.43 ns or more at ss_cold (section The controller).
   * - 10
     - Nothing says how long en must stay low after power-up. With en tied high the
       registers wake in any state, and with en raised just after the supply the DAC bias
       line is still charging.
     - major
     - The port table of the README requires en low for 10 us after vdd and ibias are
       valid, from vdac_powerup_us of ``dac_settle`` (9.6 us at ff_hot).
     - ``calibration`` raises en exactly 10 us after the supply at every corner.

Review of the first landing
---------------------------

Once the whole circuit had landed, it was read again against its own runs. Each case
below was run, fixed at its cause where it failed, and kept as a run. Figures are from the
schematic, nominal unless seeds are named, and come from ``signoff sim`` of the named
bench.

.. list-table::
   :header-rows: 1
   :widths: 3 28 7 28 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run
   * - 11
     - The output branch had no headroom at the edges of the input range. In follower mode
       at code 32, the PMOS cascode XM13 kept 43 mV over its vdsat at tt and 18 mV at
       ss_cold with 0.85 V in, and went into triode (-31 mV) at ff, 70 C, 1.14 V. The NMOS
       cascode XM9 kept 45 mV at ss, 70 C, 1.32 V with 0.35 V in, and XM12 55 mV at ff_hot.
       Over 1.14 and 1.32 V at 0 and 70 C the worst was -33 mV (tt, 70 C, 1.14 V). The
       mirror's vdsat of 131 mV and the cascode's 80 mV did not fit in the 0.29 V left above
       0.85 V at 1.14 V, whatever the bias.
     - major
     - Mirror XM10 and XM11 at W/L 40 (W 80 L 2), vdsat 60 to 80 mV. Cascodes XM12 and XM13
       at W/L 80 (W 240 L 3). vbpc diode W 2 to 9, so the mirror drains sit 0.13 to 0.16 V
       below vdd. vbnc diode W 0.7 to 0.85, so the folded nodes sit at 0.155 to 0.195 V.
       This costs about 3 dB of gain and 8% of UGF.
     - ``op_audit`` prints the least vds - vdsat of every device of the folded branches at
       0.35, 0.6 and 0.85 V in. The project row ``output_headroom`` holds it at 50 mV at
       every corner over vdd 1.14 and 1.32 V and 0 and 70 C: 66.0 to 80.4 mV, worst at
       ff, 70 C, 1.32 V with 0.35 V in. At the crossings 66.7 to 72.1 mV.
   * - 12
     - The crossings that the ranges allow had never been run.
     - major
     - ``make crossings`` runs each block's shortest bench and the calibration, loop,
       follower and wells decks at four crossings, through ``benches/crossings.toml``,
       outside CI.
     - Every row is met at every crossing (table below). The plan's 1.6 MHz UGF target is
       missed at three of them, as at ff_hot.
   * - 13
     - The review decks had never run with mismatch, so the latch budget (3 sigma within
       20 mV) and the DAC's DNL were unchecked.
     - minor
     - ``trim_step`` now takes all 64 codes and prints every step with the least, the
       greatest and the worst DNL. ``make review-mismatch`` runs it and ``latch_offset``
       on seeds 1 to 10 at each corner.
     - Latch 3 sigma 11.2 to 11.8 mV, worst mean plus 3 sigma 14.4 mV. Worst DNL 0.13 mV
       (table below).
   * - 14
     - A failure note said that the sinks (mult=25) and the tail (mult=9) take the spread
       of one unit and that the offset before trim reads pessimistically.
     - minor
     - The note is corrected. xschem writes mult and m together, and the kit divides the
       draw by sqrt(mult).
     - ``mult_spread``, tt, seeds 1 to 60: sigma/mean 0.216% for mult=25 m=25, 0.184% for
       25 instances, 0.934% for one unit.
   * - 15
     - vg followed the input. The wells couple about 1 pF into vg, which was fed through
       about 180 kohm, so the input steps of the calibration deck at 55 and 59 us moved vg
       by -56 and +115 mV at tt, and the pair source with it.
     - minor
     - A 20 pF kit MIM from vg to vss in drosa_bias, and 2 uA into 100 kohm in place of
       1.1 uA into 180 kohm, so vg keeps its level (205 mV at tt).
     - ``calibration`` at tt, vg probed: -6 and +11 mV, back within 1 mV in 4.0 and
       5.5 us (before: 1.4 and 1.5 us from ten times the excursion). out settles within 0.1 mV in 0.52 and 0.95 us after the steps, against 1.38
       and 1.57 us before. THD at tt, ss_cold and ff_hot: -60.99, -61.92 and -63.17 dBc
       before both fixes, -60.78, -61.85 and -62.85 dBc after.
   * - 16
     - The follower, noise, psrr, wells and loop decks each repeated the bench sources and
       the follower-mode lines, so a change of the bench reached only some of them. The
       wells deck probed the pair source through drosa_analog, which gives no value once
       the core is extracted.
     - minor
     - One file of bench sources and loads, one of follower-mode lines and one that wires
       the four blocks at the top level serve every row deck, the audit and the review
       decks.
     - Every figure of the seven decks printed the same at tt before and after the change.

A planted fault guards the follower's feedback switch. Its patch gives the PMOS of the
feedback gate the NMOS's gate line, a slip in the switch generator's table. The NMOS alone
cannot pass the top of the swing, so in the sign-off run the THD read -11.9 dBc at ss_cold
and also missed at tt, while ff_hot read -65.7 dBc, and the row follower_thd failed.

The drawn core
~~~~~~~~~~~~~~

layout/drosa_core.tcl places three parts, each drawn by its own script from the kit's
generators: the trim DAC at the bottom, the pair and tail above it and the folded branches
on top (doc/drosa_core_layout.png). ``signoff run signoff/drosa_core.toml`` passes DRC in
both tools and LVS with 551 devices and 18 ports, and gives 56,017 um2 (183.5 by 305.3 um),
of which the DAC array takes 33,030 um2.

- Pair: four n-wells in A B B A order (A on inp_int, B on inn_int), each with its own tap
  ring labelled with its net and 1.27 um or more from every other well, with a dummy on vdd
  at each end of the row. The tail (nf 9) is centred on the row with a dummy finger at each
  side.
- Sinks: four rows of L 8 um units in A B B A patterns and a middle row with the odd unit of
  each side, point-symmetric with A (fold_p) and B (fold_n) exchanged. A vss track runs
  between fold_p and fold_n in every row.
- Cascodes and mirror: the NMOS cascodes centred with dummies, the PMOS cascodes in four
  rows of A B A and B A B with dummies, the mirror as A B B A four times.
- DAC: one unit cell (its stacked sections and its own steering pair) placed in a loop as
  13 rows of 5. Every row reads the same as its mirror row backwards, so each bit is centred
  on the middle unit, and a ring of dummy units surrounds the array.

The schematic's estimated loads are gone, and the extraction (``signoff extract``) gives
these totals of capacitance to every other net:

.. list-table::
   :header-rows: 1
   :widths: 30 25 25

   * - Net
     - Schematic estimate, fF
     - Extracted, fF
   * - fold_p / fold_n
     - 15 / 15
     - 561 / 553
   * - ota_out
     - 10
     - 108
   * - vdac
     - 20
     - 2006
   * - inp_int / inn_int (wells included)
     - 100 / 100
     - 133 / 135

The folded nodes run through the whole DAC array, so they carry 37 times the estimate,
about 230 fF of it to the rails. The loop at tt reads 1.33 MHz and 67.9 deg extracted
(``loop``), where the schematic with its estimated loads read 1.39 MHz, and 72.6 to
74.3 deg over the corners. Every corner and crossing stays above 1 MHz and 60 deg. The design review decks at tt on the extracted core
(``make design-review``) give a step of 1.007 to 1.041 mV, a range of 31.9 mV, a DAC error
of 0.0003 step at the first compare, vdac settled 8.87 us after power-up, and a decision
threshold of 0.324 mV with 5.7 uV from the rst edge.

What the drawing leaves open:

- The MSB lines couple unequally into the folded nodes: code5 and its inverse put 59 fF on
  fold_p and 57 fF on fold_n, split differently between the two. The lines are static once
  the code is held, so only the first decisions see the kick.
- Inside the input part the fold_p strap sits 1.5 um lower than fold_n's (74.6 against
  74.3 fF of wiring).
- The pair's end dummies have two fingers against the devices' twenty, and the tail's
  dummies sit outside its ring rather than abutted.

Crossings
~~~~~~~~~

``make crossings``, nominal, run on the extracted core (drosa_core drawn, capacitance only)
with the other blocks on the schematic. The corners keep their process corner's passives
unless named. The wells row is read at 70 C at each.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ff, 70 C, 1.14 V
     - ss, 70 C, 1.32 V
     - ss, 0 C, 1.14 V, RC low
     - ff, 70 C, 1.32 V, RC high
   * - Residual after calibration, mV
     - 0.460 (code 32)
     - 0.202 (code 32)
     - -0.036 (code 32)
     - -0.553 (code 31)
   * - Follows 0.5 / 0.7 V, mV
     - 0.59 / 0.31
     - 0.28 / 0.10
     - 0.07 / -0.17
     - -0.42 / -0.72
   * - Calibration time, us
     - 33.50
     - 33.50
     - 33.50
     - 33.50
   * - Power, uW
     - 50.6
     - 57.1
     - 47.0
     - 61.1
   * - DC gain, dB
     - 58.31
     - 62.68
     - 60.76
     - 60.27
   * - UGF, MHz
     - 1.102
     - 1.287
     - 1.620
     - 1.077
   * - Phase margin, deg
     - 70.4
     - 67.2
     - 64.8
     - 71.0
   * - THD, dBc
     - -62.70
     - -61.24
     - -62.20
     - -62.12
   * - Well forward bias at 70 C, mV
     - 42.4
     - 210.8
     - 162.7
     - 95.3
   * - Headroom margin, mV
     - 68.1
     - 72.5
     - 69.1
     - 64.4
   * - Trim step, mV (least to greatest)
     - 1.178 to 1.217
     - 1.008 to 1.039
     - 0.948 to 0.981
     - 1.119 to 1.156
   * - Trim range, mV
     - 37.3
     - 31.9
     - 30.0
     - 35.5
   * - DAC error at the first compare, steps
     - 2e-5
     - 0.0001
     - 0.027
     - 0.0004
   * - vdac settled after power-up, us
     - 9.67
     - 9.56
     - 8.40
     - 9.63
   * - Input / feedback / load switch, kohm
     - 0.19 / 0.19 / 0.09
     - 0.30 / 0.30 / 0.13
     - 4.14 / 4.14 / 1.77
     - 0.12 / 0.12 / 0.05
   * - Latch threshold, mV
     - -2.33
     - 1.85
     - -1.34
     - 1.98
   * - Latch delay at 0.1 mV, ns
     - 3.6
     - 4.7
     - 9.5
     - 3.0

Every row of the specification is met at every crossing. Against the plan's targets:

- The UGF is 1.08 to 1.29 MHz at three crossings, below the 1.6 MHz target, as at ff_hot.
  The load switch is the cause (see the failure notes).
- The phase margin is 64.8 deg at ss, 0 C, 1.14 V with the passives low, the least seen.
  The drawn folded nodes carry about 0.55 pF of wiring each, where the schematic had
  15 fF, and the schematic read 70.5 deg there.
- The DC gain is 58.3 dB at ff, 70 C, 1.14 V, below the 60 dB target and above the 55 dB
  row.
- The greatest step is 1.217 mV at ff, 70 C, 1.14 V, just above the 1.2 mV target.
- The DAC error at the first compare is 0.027 step at ss, 0 C, 1.14 V, within the 0.1 step
  budget. It was 0.0028 while each bit had one steering pair. With a pair in every unit the
  schematic read 0.025 at ss_cold (``dac_settle``), so the drawing adds little.
- vdac settles 9.67 us after power-up at ff, 70 C, 1.14 V, within the 10 us that en must
  stay low, with 0.33 us to spare.
- The latch threshold follows the capacitor corner, not the process: negative with the
  capacitors low, positive with them high. The 295 fF MIM on its vref input balances a kick
  that ota_out, which is not a MIM, takes. Divided by the integration gain it is about
  0.04 mV at the input.
- The calibration lands on code 32 at three crossings. At ff, 70 C, 1.32 V with the
  passives high the offset at code 32 is 0.565 mV, at the half step, and the search takes
  code 31. These runs show the sequence and the switch to follower mode more than the
  search itself.

Mismatch on the review decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make review-mismatch``, seeds 1 to 10 at each corner, after the fixes above. Sigma is
the sample sigma.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (least to greatest, sigma)
     - tt
     - ss_cold
     - ff_hot
   * - Latch offset, mV
     - -2.35 to 9.48, 3.78
     - -0.92 to 10.95, 3.73
     - -4.75 to 7.08, 3.92
   * - Step 31 to 32, mV
     - 0.865 to 1.076, 0.061
     - 0.776 to 0.998, 0.064
     - 1.002 to 1.229, 0.064
   * - Step 15 to 16, mV
     - 0.844 to 1.159, 0.085
     - 0.755 to 1.084, 0.089
     - 0.980 to 1.299, 0.093
   * - Step 47 to 48, mV
     - 0.858 to 1.180, 0.087
     - 0.768 to 1.105, 0.091
     - 0.995 to 1.322, 0.095
   * - Greatest step, mV
     - 1.005 to 1.180
     - 0.920 to 1.105
     - 1.135 to 1.333
   * - Worst DNL, mV
     - 0.036 to 0.129
     - 0.037 to 0.132
     - 0.037 to 0.127
   * - Trim range, mV
     - 30.0 to 34.4
     - 27.3 to 32.0
     - 34.3 to 39.96
   * - Half step, mV
     - -0.556 to -0.475
     - -0.518 to -0.432
     - -0.635 to -0.545

- The latch's 3 sigma is 11.2 to 11.8 mV, and its worst mean plus 3 sigma 14.4 mV at
  ss_cold, within the 20 mV budget. Its hysteresis is one bisection step (3 uV) or less.
- The worst DNL always sits on a binary carry (7 to 8, 15 to 16, 47 to 48, 31 to 32, 55 to
  56, 59 to 60). Its mean plus 3 sigma is 0.16 mV, within the 0.3 mV budget. The spread of
  the step at 31 to 32, where 63 units change side, puts the unit's own spread at 0.7 to
  0.9%, within the 1% budget.
- With mismatch the step reaches 1.33 mV at ff_hot against the 1.2 mV target, so the
  quantization term grows to ±0.67 mV against ±0.6 mV. The residual budget then sums to
  about 1.5 mV, within ±2 mV.
- The trim range at ss_cold is 27.3 mV on its worst seed, just above the 27 mV target.

The controller
--------------

sar_ctrl is checked on its RTL by a self-checking bench and a reset test, and on its
routed cells by the stock flow and two transistor-level runs outside CI.

Self-checking bench and reset test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tb/sar_bench.sv runs the RTL in Verilator around a behavioural OTA and latch. The OTA
integrates its error in trim steps, offset + (code - 32) - half/2, onto ota_out while rst
is low, and the latch sets cmp on the rising lclk. The half step enters with the opposite
sign to the code, as the ``trim_step`` deck measures it, so the ideal held code is
floor(32.5 - offset) within 0 to 63. At every falling clock edge the bench checks en_bias,
cal, rst, lclk, half and done against the Sequence table of the DROSA architecture, and
the code against one built from the latch's own decisions. rst stays low until the first
rising edge after en, as it is with en low. The bench also checks that done rises on the
34th rising edge after en and that the held code is the ideal one.

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - Cases
     - Count
     - Check
   * - Offset at the centre of each code 0 to 63
     - 64
     - Held code exact
   * - 0.01 step on each side of the 63 decision boundaries
     - 126
     - Held code exact
   * - Offsets of +32.6, +100, -31.6 and -100 steps
     - 4
     - Code 0 or 63
   * - Comparator noise of 0.2 step sigma, fixed seed, offsets within ±30 steps
     - 16
     - Residual within half a step plus 5 sigma
   * - en falling at clock 3, 12 (lclk high), 21 and 33, then a full search
     - 4
     - Every output back to its reset value within 1 ns, then exact
   * - en rising 1 ps before, at and 1 ps after a clock edge
     - 3
     - Exact, with the edge at en counted or not
   * - trim_en toggled three times after done, and held low through the search
     - 2
     - Code 32 while low and the held code while high, done stays high

``signoff sim signoff/drosa.toml sar_bench --corner tt`` gives 0 failures in 219 cases.
With the planted fault sar_decision_bit applied to a copy and the bench rebuilt, the same
command gives 5030 failed checks, and logic_bench_failures misses.

tb/sar_reset.sv runs in Icarus, which starts every register at X. It fails unless the
outputs are unknown before reset, holds en low for four clocks with trim_en both ways,
then runs a whole calibration. ``sar_reset`` reads 0 unknown outputs. A copy with lclk
left out of the reset read 1.

Stock flow
~~~~~~~~~~

flow/sar_flow.py runs the kit's stock OpenROAD flow on sky130hd (flow/config.mk) and then
times the routed database with its extracted SPEF in OpenSTA, one Liberty view at a time.
The kit ships no Liberty for the 1.14 to 1.32 V rail, so the lowest views stand in: ss at
-40 C and 1.28 V, and ff at -40 C and 1.56 V. The SDC sets the 1 MHz clock, a 5% derate
and 0.27 ns of hold uncertainty from the hold run below. en is not timed, because at its
release every register but the synchroniser and rst loads its reset value.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (``sar_flow``)
     - Slow
     - Fast
     - Without the uncertainty
   * - Setup slack, ns
     - 289.09
     - 298.31
     - same
   * - Hold slack, ns
     - 2.147
     - 0.128
     - 2.417 and 0.398
   * - Routing violations
     - 0
     -
     -

The routed block holds 171 cells, 24 of them registers, in an 80 by 80 um die. The flow
took 1 min 25 s on one core, and 1 min 46 s as a bench under ``signoff sim``.

Hold at the rail
~~~~~~~~~~~~~~~~

The shortest register-to-register path of the routed block runs from en_bias (dfrtp_1)
through one nor2b_1 into state[0] (dfstp_1), both on the same leaf of the clock tree.
flow/hold_path.sp is typed from the flow's path report and net capacitances. It drives
the clock through the SDC's inv_2 and both levels of clkbuf_16, with the wire and the
other pins lumped at each driver, and simulates the kit cells' transistor netlists. The
margin is the time from the capture clock to the data edge at state[0], less the switching
point of a replica dfstp_1 behind its own copy of the tree, found by bisection on its data
edge. The switching point is where the captured value flips, not the Liberty hold time,
and the replica is another mismatch draw of the same cell.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - ``make hold``
     - Path, ns
     - Switching point, ns
     - Margin, ns
   * - ss_cold, nominal
     - 2.898
     - -0.794
     - 3.692
   * - ss_cold, seeds 1 to 10
     - 2.645 to 3.625
     - -0.998 to -0.632
     - 3.432 to 4.622
   * - ff_hot, nominal
     - 0.458
     - -0.063
     - 0.521
   * - ff_hot, seeds 1 to 10
     - 0.428 to 0.482
     - -0.076 to -0.043
     - 0.499 to 0.550

state[0] kept its value on every run. The worst margin, 0.499 ns at ff_hot seed 8, is
above the 0.398 ns that OpenSTA gives on the fast Liberty without uncertainty. The margin
fell up to 0.26 ns below nominal at ss_cold, and that spread is the SDC's hold uncertainty
(0.27 ns). The 20 seeded runs took 14.6 minutes on two cores.

Power of the controller
~~~~~~~~~~~~~~~~~~~~~~~

``make controller-power`` turns the routed block into a subcircuit of kit cells with the
flow's extracted wire capacitance (flow/routed_netlist.py), and simulates it at tt (1.2 V,
27 C) on a supply of its own. The clock runs at 1 MHz through a clkbuf_1, en rises at
2.3 us, cmp follows a pattern that gives both decisions, and every output drives the kit
buffer that it drives in the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - ``controller_power``, tt
     - Window
     - Power, uW
   * - en low, clock running
     - 0.2 to 2.2 us
     - 0.485
   * - Calibration search
     - 14 to 34 us
     - 0.654
   * - Following, after done
     - 38 to 46 us
     - 0.472

done rose 33.2 us after en. The power row of the whole circuit is measured with the
controller in d_cosim, so it does not hold these figures. The run took 13.5 minutes on one
core after the flow.

Review of the drawn core and the yield model
--------------------------------------------

Once the core was drawn, the calibration, model and loop decks were run again from the
sign-off run's folders with more nodes saved, and the model's figures and tests were read
against single changes to its code. The findings below are numbered as in the plan's design
review (Design review of the DROSA plan, sections Review of the drawn core and the
calibration on transistors, and Review of the plan for exact decisions, the drawn blocks
and the fully differential version). Findings 15 to 19 concern the drawing and 27, 30 and
31 the drawn blocks and the fully differential version, and are left for those. Every
figure is from the extracted core with the other blocks on their schematics unless it names
the model, and the sections below give the runs in full.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 24 16 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Run
     - Before and after
   * - 13
     - The latch decided at the ngspice defaults (reltol 1e-3, 20 ns), never shown to be
       converged. The old latch ramp of the model gave non-monotonic decisions and failed
       on 11 of 30 seeds at ss_cold.
     - major
     - benches/tolerances.spice sets reltol 1e-4, vntol 0.1 uV, abstol 1 pA and a 20 ns
       largest step for every deck in which the latch decides, the loosest setting that
       holds the threshold. The calibration deck's windows open after done.
     - ``make threshold-convergence``, ``make residual-records``, the CI seeds before and
       after (Converged decisions)
     - Defaults to chosen: the threshold moved up to 0.32 step (ss_cold seed 4). Chosen to
       ten times tighter: -0.00006 and 0.00000 step (decision_threshold), 0.00000 and
       0.00000 (the model's threshold), at ss_cold and ff_hot. CI seeds: same 33 codes,
       residuals within 0.006 uV. One calibration at ss_cold: 110 s before, 247 s after.
       Records: 93 runs, none failed.
   * - 14
     - The reset shorted ota_out to the vref pin, which dipped tens of mV into the bench's
       1 kohm, and the wells followed.
     - major
     - The reset returns ota_out to vref_reset, behind 63 kohm of res_high_po and 4 pF of
       MIM inside drosa_switches. Project row vref_kick at 5 mV.
     - ``calibration`` (vref_kick_mv), nominal
     - tt: 37.3 mV before, 2.72 mV after. ss_cold 2.57 mV, ff_hot 2.39 mV after. The
       reset fault is now caught by integration_gain (3.79 to 10.2 against 83.5 to
       100.8).
   * - 20
     - Gain and phase margin were shown at 0.6 V out only.
     - minor
     - Recorded at 0.35, 0.6 and 0.85 V out at every corner, and given in the datasheet.
     - ``make loop-swing``
     - Least gain 51.4 dB (0.35 V, ff_hot) and 52.4 dB (0.85 V, ss_cold), least phase
       margin 62.5 deg (0.35 V, tt), least UGF 1.03 MHz (0.85 V, ff_hot).
   * - 21
     - Large offsets were never calibrated on transistors. The CI seeds span -4.5 to
       +2.8 mV before trim.
     - major
     - Seeds beyond 6.5 mV by the model's group sum are calibrated on transistors at
       ss_cold and ff_hot. No source is added to the IP.
     - ``make offset-records``
     - OFFSET_RECORDS_SUMMARY
   * - 22
     - The model's agreement was small by construction: its transfer was fitted to the
       calibration run's own netlist and draw.
     - major
     - Replaced by the fix of 29. The README and the datasheet say what the agreement
       compares, and the code rows hold what the model adds.
     - ``model`` (agreement_lsb, code_miss)
     - Records: agreement 0.00001 to 0.022 step, codes equal on 93 of 93 runs.
   * - 23
     - No test held the model's figures. Five wrong versions passed all 193 tests.
     - major
     - Recorded cases with a miss (tests/cases/model_parameters_ss_cold_4.json) and exact
       expected agreement, code and population figures.
     - ``make test``
     - On scratch copies: the transistors' code copied fails 5 tests, the agreement
       doubled 5, the threshold's sign flipped 7.
   * - 24
     - No planted fault moved a figure of the model. Under the reset fault the bench
       crashed.
     - major
     - ``code_bit_order``: the output bridge lists the code bits in reverse. The model's
       decks drive the analog side by sources and do not see it.
     - CI, fault code_bit_order on model_code_nominal
     - On a patched copy at tt the transistors held 31 and the model 32, with a smallest
       margin of 1.30 steps: code_miss 1. CI_FAULT_SUMMARY
   * - 25
     - model_same_draws compared the sweep deck alone.
     - minor
     - Every run of the sweep and threshold decks dumps delvto and is compared.
     - ``model`` (vth_check_uv)
     - 0 uV on every run of the records.
   * - 26
     - A one-code miss could pass model_agreement, reading 0.99 step.
     - major
     - Project rows model_code (seeds 1 to 5) and model_code_nominal on code_miss.
     - CI, ``make residual-records``
     - code_miss 0 on all 93 runs of the records.
   * - 28
     - CI would not hold 30 minutes once the tolerances were tightened and more
       calibrations were added.
     - major
     - .ci/run prints its wall and CPU time. The two configurations run side by side. The
       reset fault is aimed at a deck of seconds, not at 3 calibrations.
     - CI
     - CI_TIME_SUMMARY
   * - 29
     - A model that must hold the code on every seed fails by chance where the
       transistors' margin is below the model's threshold error.
     - major
     - The prediction is a composition of the static transfer with the code forced and
       the threshold through the real reset, integration and compare, on the calibration
       run's own draw. A miss counts only above 0.01 step, shown by ``make
       threshold-convergence``.
     - ``make residual-records``
     - 1 of 93 runs below 0.01 step (ff_hot seed 19, 0.0089 step at bit 1), with its codes
       equal. No transistor decision went against its own margin.

The yield model
---------------

The model predicts the held code and the residual offset of one part from two measurements
on the calibration run's own netlist and mismatch draw: the static transfer of the OTA and
the DAC with the code forced, and the decision threshold found through the real reset,
integration and compare. It then draws a population of 100,000 parts from the sums over
the OTA's matched groups and the spreads of the blocks. Its bench, ``model`` in
signoff/drosa.toml, runs three decks:

- ``benches/calibration.sp`` as it stands, for the transistors' held code and residual. At
  each of the six compares it also prints ota_out - vref read 5 ns before lclk rises
  (``decision_level_mv``).
- ``benches/model_sweep.sp``, the follower's operating point with the code forced, with the
  half unit out and in, at the codes that the bench lists. Its first run takes codes 0, 1,
  2, 4, 8, 16, 31, 32, 63 and 21, .noise of the follower at code 32 and a dump of every
  device's gm, gmbs and threshold shift (``delvto``). Later runs take the codes that the
  predicted search visits, and the offset at the held code at 0 and 70 C.
- ``benches/model_threshold.sp``, one bit of the search replayed with a series source
  between the switches' inp_int and the core's.

Both model decks hold the controller by sources on the analog side of its output bridge
and keep every other line of drosa and drosa_analog, and the calibration deck's top level
(xclk, xload, xdut), in its order. The kit draws a device's mismatch in the order in which
the instances are expanded, so every device takes the calibration run's draw, and a voltage
source draws nothing. Every run of either deck dumps ``delvto``, and the project row
``model_same_draws`` holds the largest difference from the calibration run over every
device of the four blocks at zero. Both decks include benches/tolerances.spice.

The threshold deck
~~~~~~~~~~~~~~~~~~

The deck replays the decision of the predicted search with the smallest margin, as the
Sequence table of the DROSA architecture gives it. A run starts 20 ns before the clock edge
that ends the previous compare, with the previous trial code on the lines and ota_out held
by ``.ic`` where the previous integration left it. At that edge the previous decision is
applied and rst rises, the trial bit is set 1 us later, rst falls for 1 us of integration,
lclk rises, and cmp_buf is read at the next edge, where the controller samples it. A first
run replays the previous bit from a settled reset with no offset and gives the level of
ota_out to start from. Bit 5 follows the settle phase and starts from the reset.

The deck bisects the series offset over 2 steps on either side of the predicted threshold,
12 runs for 0.001 step, in one ngspice session (``alterparam``, ``reset``, ``tran``), which
keeps the run's mismatch. A straight line through the runs within 0.25 step of the
threshold gives the level of ota_out - vref before lclk there and the integration gain.

The first replay is chosen with a threshold of zero. Where the measured threshold moves
the smallest margin to another decision, that decision is replayed once more, and the
codes are measured again whenever the predicted path changes.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Term
     - Equation (model/equations.py)
     - Source
   * - Decision threshold
     - Offset at the replayed trial code with the half unit in, plus the series offset at
       which cmp flips there
     - both model decks
   * - Decision
     - cmp high, which clears the trial bit, where the offset at the trial code with the
       half unit in exceeds the threshold
     - model_sweep.sp at every trial code that the search visits
   * - Held code and residual
     - ``search`` with those decisions, and the offset at the held code with the half unit
       out
     - model_sweep.sp
   * - Transistors' margins
     - (ota_out - vref before lclk, less its level at the threshold) over the integration
       gain, in steps
     - calibration.sp and model_threshold.sp
   * - Trim step, range, DNL
     - Offset at code 0 plus the weight of each set bit, bent by a quadratic term because
       the pair's gmb follows its well. Step from code 0 to 63 over 63, range the shorter
       span from code 32
     - model_sweep.sp, nine codes fitted, code 21 checks the fit
   * - Offset before trim
     - Sum over the pair, the folding sinks, the cascode mirror and the tail of the group's
       threshold spread times its gm over the pair's gmb
     - model_sweep.sp, dump at code 32
   * - Noise
     - .noise density of the follower at code 32 referred to inp, weighted by the sinc
       squared of the 1 us integration from 1/24 us up, and kT/C of the reset over the
       integration gain
     - model_sweep.sp, model_threshold.sp (gain)
   * - Drift
     - Offset at the held code at 70 C less 0 C, over 70 C. The CI row is the nominal
       part's, and the records give each seed's at its own code (Results of the model)
     - model_sweep.sp

No fitted value enters a decision or the residual. When the model and the transistors hold
the same code, the agreement therefore compares the static residual of the follower at that
code with the transient residual of the calibration run.

The code rows
~~~~~~~~~~~~~

A one-code miss reads about 1 step of agreement and can pass model_agreement, so the bench
also prints code_miss. It reads 1 where the two codes differ and the transistors' smallest
margin exceeds THRESHOLD_ERROR_LSB (0.01 step), else 0. That constant stands for the
threshold error between the tolerances of benches/tolerances.spice and ten times tighter
ones, which ``make threshold-convergence`` is to show. A seed below it is not a miss, and
``make residual-records`` lists it with its margins. The project rows ``model_code`` (seeds 1
to 5 at every corner) and ``model_code_nominal`` (the nominal runs) hold code_miss at 0.

The bench also prints contradicted_margin_lsb, the largest margin among the transistors'
decisions that went against the sign of their own margin. A value above zero shows that the
replayed threshold is off by at least that much at that decision.

What the model estimates rather than simulates:

- The noise is an estimate from .noise of the follower, because ngspice has no periodic
  noise analysis and its devices are silent in transient.
- The latch's own noise is left out. It has no operating point during a decision that .noise
  could use.
- One threshold, replayed at one decision, serves every decision of the part.
- The replay of the previous bit starts from a settled reset, so the bit before it is not
  carried into the level of ota_out.
- The population keeps the run's own DAC transfer (steps, DNL and bend) for every part.
  It draws the offset before trim from the groups' spreads with the kit's mismatch slopes,
  the latch pair's threshold from the kit's slope over the integration gain, and fresh
  noise at each compare. Its decision threshold is the measured one less the seed's own
  latch-pair shift over the gain. Mismatch of the DAC between parts is not in it.

Results of the model
~~~~~~~~~~~~~~~~~~~~

``make residual-records JOBS=5`` ran the model bench on the nominal circuit and seeds 1 to
30 at tt, ss_cold and ff_hot, at the tolerances of benches/tolerances.spice (reltol 1e-4,
vntol 0.1 uV), on the extracted core with the other blocks on their schematics, and
``python3 -m model.records`` wrote build/records from its run folder. Every one of the 93
runs gave its record, so no seed failed. Figures are from the model unless they name the
transistors, and ranges are over the 30 seeds.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Held codes equal, model and transistors, seeds and nominal
     - 31 of 31
     - 31 of 31
     - 31 of 31
   * - code_miss, seeds and nominal
     - 0
     - 0
     - 0
   * - Agreement, steps
     - 0.00006 to 0.0169
     - 0.00004 to 0.0139
     - 0.00001 to 0.0218
   * - Transistors' smallest margin, steps
     - 0.032 to 0.504
     - 0.019 to 0.535
     - 0.0089 to 0.483
   * - Seeds at 0.01 step or less
     - none
     - none
     - seed 19 (0.0089 step at bit 1, codes equal)
   * - Held codes
     - 28 to 38
     - 28 to 39
     - 28 to 38
   * - Decision threshold, mV
     - -0.139 to 0.046
     - -0.103 to 0.061
     - -0.192 to 0.020
   * - Integration gain
     - 80.9 to 99.1
     - 85.1 to 112.8
     - 74.6 to 88.6
   * - Largest delvto difference from the calibration run, uV
     - 0
     - 0
     - 0
   * - Trim step, mV
     - 0.948 to 1.164
     - 0.861 to 1.092
     - 1.084 to 1.295
   * - Trim range, mV
     - 29.6 to 36.4
     - 26.9 to 34.2
     - 33.9 to 40.5
   * - Drift with the code held, uV/C
     - -3.1 to 7.1
     - -4.3 to 9.0
     - -3.5 to 13.3
   * - Offset before trim, sigma from the groups, mV
     - 3.09 to 3.32
     - 2.86 to 3.15
     - 3.40 to 3.58
   * - Decision noise, uV rms
     - 65 to 74
     - 57 to 67
     - 78 to 88
   * - Fit of the transfer at code 21, uV
     - 9 to 17
     - 9 to 18
     - 10 to 17

.. list-table:: Residual spread, make residual-records
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Transistors, 30 seeds, mean and 3 sigma, mV
     - Model population, mean and 3 sigma, mV
     - Worst transistor residual, mV
   * - tt
     - 0.047, 0.865
     - -0.045, 0.910
     - 0.467
   * - ss_cold
     - -0.011, 0.809
     - -0.023, 0.835
     - -0.526
   * - ff_hot
     - -0.079, 0.994
     - -0.079, 1.043
     - -0.590

- The model holds the transistors' code on every run. One run, ff_hot seed 19, has its
  smallest margin below the 0.01 step of the threshold error (0.0089 step at bit 1), so
  the code rows would not have counted a miss there. Its codes agree.
- No transistor decision went against the sign of its own margin (contradicted_margin_lsb
  is 0 on every run), so the replayed threshold was never off by more than a margin.
- The population's 3 sigma lies 3 to 5% above the transistors' 30 seeds at each corner,
  and the means agree within 0.1 mV.
- The trim range falls to 26.9 mV on one seed at ss_cold, just under the plan's 27 mV
  target, which is not a row. The range covers the largest offsets seen there (Large
  offsets on transistors, below).
- The 93 runs took 118.6 minutes at five at a time, 583 core-minutes, about 6.3 minutes a
  run: 3.8 for the calibration deck and the rest for the sweeps and the threshold deck.

Earlier runs of the same bench at the ngspice default tolerances, before the reset's filter
was added, missed the code on ss_cold seed 4 (model 36, transistors 35, agreement 1.005
steps), where the transistors cleared bit 2 at -0.0135 step against the replayed
threshold. The failure notes give the case, and Converged decisions below gives the
threshold's move on that seed at the defaults.

Planted faults
~~~~~~~~~~~~~~

``code_bit_order`` lists the controller's code bits in the output bridge from bit 0 up
while the analog side runs from bit 5 down, so the search drives the DAC's bits in reverse.
The model's decks drive the analog side by sources and do not see it. On a patched copy,
``signoff sim signoff/drosa.toml model --corner tt --samples 0`` read code_miss 1: the
transistors held code 31 where the model holds 32, with a smallest margin of 1.30 steps,
and model_code_nominal fails. The residual of that run was -0.88 mV and the offset before
trim -31.5 mV. On the same copy ``signoff sim signoff/drosa.toml calibration --corner tt
--samples 3`` read residuals from -15.80 to -1.87 mV on seeds 1 to 3, two of them outside
±2 mV, so function_tt misses as well.

``reset_switch_phase`` drives the reset switch's inverter chain from cal in place of rst, so
ota_out is held on the reset's reference through every integration. Since the reset returns
to vref_reset (The reset and the vref pin, below) the residual no longer shows it reliably,
and the fault is aimed at the project row ``integration_gain``, which holds the gain of one
integration at code 32 at 60 or more (benches/blocks/integration_gain.sp, two transients
0.8 mV apart). ``signoff sim signoff/drosa.toml integration_gain --corner
tt,ss_cold,ff_hot --samples 0`` reads 92.5, 100.8 and 83.5 on the circuit and 3.79, 10.2
and 1.96 on a patched copy. The model's threshold deck sees the same switch, and the model
bench has not been run under it.

The reset and the vref pin
--------------------------

The reset switch (MNRS, MPRS) closes on ota_out wherever the last compare left it, up to
0.53 V from vref in the nominal run at tt, and takes up to 0.41 pC. While it returned
ota_out to the vref pin, that charge went into the bench's 1 kohm: the pin dipped 37.3 mV
at the first reset after en and 21.5 mV at the worst reset of the search, and the wells,
which the input short and reference switches tie to the pin during calibration, followed
by up to 18.5 mV.

The reset switch now returns ota_out to vref_reset, a copy of vref of its own inside
drosa_switches, behind RRS (res_high_po_0p35, L 56 um, 63 kohm) and CRS (cap_mim_m3_1,
two squares of 31.5 um, 4.0 pF). The block keeps its ports. The sizes come from four
limits:

- A dump of 0.43 pC moves vref_reset by about 100 mV, which draws at most 1.6 uA back
  through RRS, so the pin moves 1.6 mV against the 5 mV of the project row.
- rst falls 2 us after the dump (clock 4 of one bit and clock 1 of the next in the
  Sequence table of the architecture). That is 8 time constants of 0.25 us, so 0.04 mV of
  the dump is left when the integration starts, 0.5 uV at the input for an integration
  gain of 78.
- The trial bit changes the OTA's output current 1 us before rst falls, by up to 0.5 uA
  at bit 4 (16 steps at a gmb of 30 uS). Through RRS that is 31 mV on vref_reset, of which
  0.6 mV is left after 4 time constants, 8 uV at the input. The part of the reset level
  set by the trial code's own error has the sign of the integration that follows, so it
  moves no decision.
- A larger RRS would lower the pin's share of each dump further, but hold more of the
  trial bit's step, and a larger CRS costs area. CRS takes about 2,000 um2 of MIM.

The calibration deck prints ``vref_kick_mv``, the largest \|v(vref) - v(vref_src)\| from
en rising to done rising, and the project row ``vref_kick`` holds it at 5 mV or less at tt,
ss_cold and ff_hot on the nominal runs. The figures below are nominal, on the extracted
core with the other blocks on their schematics. After the change they come from ``signoff
sim signoff/drosa.toml calibration decision_threshold switch_inject follower loop --corner
tt --samples 0``. Before it, the same five decks ran from a scratch configuration equal to
signoff/drosa.toml but for a copy of the calibration deck with the same measure added. The
figures per reset come from traces written by that copy and by a copy of the new deck.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure at tt
     - Reset to the pin
     - Reset to vref_reset
   * - ``calibration``: largest vref excursion, en to done
     - 37.3 mV (12.51 us, first reset)
     - 2.72 mV (16.58 us, settle clocks)
   * - Largest vref excursion at a reset of the search
     - 21.5 mV (28.505 us, 0.41 pC)
     - 1.40 mV (same reset)
   * - Largest excursion of inp_int at a reset of the search
     - 18.5 mV
     - 1.7 mV
   * - ``calibration``: residual, code, offset before trim
     - 0.135 mV, 32, 0.136 mV
     - 0.135 mV, 32, 0.136 mV
   * - ``calibration``: done after en, power
     - 33.50 us, 51.07 uW
     - 33.50 us, 51.07 uW
   * - ``decision_threshold``: threshold with and without the rst edge, rst_error_uv
     - 0.3241 and 0.3298 mV, -5.7 uV
     - 0.3305 and 0.3297 mV, 0.74 uV
   * - ``switch_inject``: reset step, ota_out capacitance, injection
     - -0.049 mV, 304.1 fF, -0.015 fC
     - -0.070 mV, 304.1 fF, -0.021 fC
   * - ``follower``: THD
     - -60.68 dBc
     - -60.68 dBc
   * - ``loop``: DC gain, UGF, phase margin
     - 61.57 dB, 1.3321 MHz, 67.87 deg
     - 61.57 dB, 1.3321 MHz, 67.87 deg

After the change, ``signoff sim signoff/drosa.toml calibration --corner ss_cold,ff_hot
--samples 0`` gives a vref excursion of 2.57 and 2.39 mV, residuals of -0.036 mV (code 32)
and -0.547 mV (code 31), done 33.50 us after en and 47.0 and 61.1 uW.

- The largest excursion left is not a reset. During the settle clocks after en the OTA
  starts up with rst closed and drives up to 2.7 uA through the reset switch and RRS into
  the pin. With the switch on the pin the same start-up gave 5.5 mV at 16.50 us.
- The rst error of the decision-threshold deck stays at the deck's resolution of a few
  microvolts (see the failure notes on netlist order), and the reset switch's injection is
  still below 0.03 fC. Both decks measure at code 32 alone, so neither sees the trial bit's
  step through RRS, which is the estimate above.
- The switch to follower mode moves the pin 8.6 mV, from 0.5 ns after done crosses half
  the supply at tt. It comes from the mode switches, reads the same with either reset, and
  lies just outside the row's window. A done that rose after the mode switches would bring
  it in.
- drosa_switches is expanded before drosa_latch, and RRS and CRS draw mismatch, so a seed
  now draws other values for the latch than before the change.

The planted fault ``reset_switch_phase`` was moved to the new generator and checked on a
patched copy. ``signoff sim signoff/drosa.toml calibration --corner tt --samples 3`` read
residuals from -1.9993 to 0.285 mV on seeds 1 to 3 and -0.877 mV (code 31) on the nominal
circuit, so function_tt no longer catches it. Held on vref_reset, ota_out moves by the
OTA's current through RRS, a gain of 2 to 3 where the 1 kohm pin gave less than 1, so the
latch's offset reaches the input divided by 2 to 3 and seed 2 lands 0.7 uV inside the
limit. A smaller RRS would put more of the OTA's start-up current on the pin, so the sizes
were kept and the fault is now aimed at the integration gain (Planted faults, above).
``feedback_gate_phase`` is still caught: on its patched copy, ``signoff sim
signoff/drosa.toml follower --corner ss_cold`` read -12.15 dBc against -55 dBc.

Large offsets on transistors
----------------------------

The CI seeds span -4.5 to +2.8 mV before trim (codes 30 to 37), so the upper bits had
never been decided on transistors against a large offset. ``make offset-records`` screens
seeds 1 to 100 at ss_cold and at ff_hot by the model's sum over the OTA's matched groups,
which ``python3 -m model.bench --offset-only`` takes from the sweep deck alone on the
calibration run's netlist and draw. Each seed whose sum lies 6.5 mV (2 sigma) or more from
zero is calibrated in the same run through the calibration deck of the rows, so the screen
and the calibration share the seed's draw (bench offset_records of benches/records.toml,
model/offset_records.py). The largest delvto difference between the two decks was 0 uV on
every calibrated seed. No source is added to the IP. The view is the extracted core with
the other blocks on their schematics, and the table is build/records/offset_records.csv.

.. list-table:: Seeds picked by the group sum (make offset-records)
   :header-rows: 1
   :widths: 16 10 20 22 12 20

   * - Corner
     - Seed
     - Group sum, mV
     - Offset before trim, mV
     - Code
     - Residual, mV
   * - ss_cold
     - 6
     - -6.82
     - -4.53
     - 37
     - -0.014
   * - ss_cold
     - 19
     - 6.52
     - 1.87
     - 30
     - 0.109
   * - ss_cold
     - 21
     - 7.18
     - 3.30
     - 29
     - 0.292
   * - ss_cold
     - 22
     - -8.47
     - -3.29
     - 36
     - 0.416
   * - ss_cold
     - 24
     - 6.62
     - 0.75
     - 31
     - -0.085
   * - ss_cold
     - 25
     - -10.41
     - -6.52
     - 39
     - 0.347
   * - ss_cold
     - 26
     - -7.59
     - -4.99
     - 37
     - -0.255
   * - ss_cold
     - 30
     - -6.81
     - -4.71
     - 37
     - 0.110
   * - ss_cold
     - 31
     - 9.56
     - 6.71
     - 25
     - 0.327
   * - ss_cold
     - 33
     - -8.29
     - -7.47
     - 40
     - -0.306
   * - ss_cold
     - 44
     - 7.58
     - 6.25
     - 25
     - 0.020
   * - ss_cold
     - 47
     - 7.57
     - 4.24
     - 27
     - -0.124
   * - ss_cold
     - 53
     - -8.19
     - -4.60
     - 37
     - 0.375
   * - ss_cold
     - 59
     - 10.72
     - 5.97
     - 26
     - 0.131
   * - ss_cold
     - 60
     - -7.59
     - -4.13
     - 36
     - -0.049
   * - ss_cold
     - 76
     - 13.10
     - 8.84
     - 23
     - 0.070
   * - ss_cold
     - 84
     - 6.78
     - 3.24
     - 28
     - -0.391
   * - ss_cold
     - 86
     - -7.63
     - -4.89
     - 37
     - -0.090
   * - ss_cold
     - 92
     - -9.00
     - -2.35
     - 34
     - -0.471
   * - ff_hot
     - 4
     - -6.62
     - -3.12
     - 35
     - 0.225
   * - ff_hot
     - 33
     - -9.73
     - -8.41
     - 40
     - 0.448
   * - ff_hot
     - 41
     - -8.54
     - -6.60
     - 38
     - 0.362
   * - ff_hot
     - 44
     - 6.69
     - 7.98
     - 25
     - 0.207
   * - ff_hot
     - 63
     - -9.91
     - -5.92
     - 37
     - 0.028
   * - ff_hot
     - 76
     - 7.83
     - 11.02
     - 23
     - 0.281
   * - ff_hot
     - 82
     - 8.80
     - 7.93
     - 25
     - -0.398

- The screen picked 19 of 100 seeds at ss_cold and 7 of 100 at ff_hot, with both signs at
  each corner. Every one calibrated, and every residual lies within ±2 mV, the worst
  -0.471 mV (ss_cold seed 92) and 0.448 mV (ff_hot seed 33). The held codes run from 23
  to 40.
- On the transistors nine of the picked seeds lie 6.5 mV or more from zero before trim,
  four at ss_cold and five at ff_hot, from -8.41 to +11.02 mV.
- The group sum screens poorly at ss_cold. Its sample sigma over the 100 seeds is
  4.54 mV, against 2.99 mV for the transistors' offset at code 32 from the same sweep
  deck (3.52 and 3.50 mV at ff_hot), so it picks four times the seeds that 2 sigma
  should. It still caught every seed of the four whose transistors pass 6.5 mV there,
  and at ff_hot it caught five of eight.
- Most of the difference is the tail term. At ss the delvto that ngspice reports for the
  pfet_01v8_lvt devices carries a shift common to all of them (about -92 mV on seed 24),
  which the matched groups cancel between their sides but the tail term takes whole,
  times the pair's current split. It spans -3.68 to +2.84 mV at ss_cold, where the model gives it a sigma of
  0.017 mV. Without it the group sum follows the transistors with a correlation of 0.97
  at ss_cold and 0.94 at ff_hot, against 0.92 and 0.83 with it.
- A screen took 16.3 s a seed at ss_cold and 13.2 s at ff_hot, and a calibration 2.6 and
  2.2 minutes. The whole target took 57 minutes with two jobs (about 114 core-minutes).

Converged decisions
-------------------

The latch decides on what ota_out holds after 1 us of integration. An error of the simulator
in the latch reaches the OTA's input divided by the integration gain of 78 to 101, and an
error in the integration reaches it whole, so a decision can turn on microvolts at the
input. Every deck in which the latch decides therefore takes its tolerances from one file,
benches/tolerances.spice: calibration.sp, decision_threshold.sp, model_sweep.sp,
model_threshold.sp, integration_gain.sp, latch_offset.sp, latch_speed.sp and latch_kick.sp.
The study below was made while the model still had its decision deck (model_decision.sp),
which the threshold deck has since replaced.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 42

   * - Setting
     - Value
     - ngspice default
     - Read by
   * - reltol
     - 1e-4
     - 1e-3
     - every deck above
   * - vntol
     - 0.1 uV
     - 1 uV
     - every deck above
   * - abstol
     - 1 pA
     - 1 pA
     - every deck above
   * - decide_step (largest time step)
     - 20 ns
     - none
     - calibration.sp, decision_threshold.sp, model_threshold.sp, integration_gain.sp

The latch decks keep their own time steps of 1 ns and 0.1 ns, which are finer than
decide_step. Before this change the calibration deck ran at the defaults with a 20 ns step,
the threshold and model decision decks at the defaults with 5 ns, and the latch decks at
reltol 1e-5 and vntol 10 nV.

Criterion
~~~~~~~~~

A setting is converged when the decision threshold moves by 0.01 trim step or less once
reltol, vntol, abstol and decide_step are all made ten times tighter, at ss_cold and at
ff_hot, and the whole calibration holds the same code at both settings.

- The threshold is that of decision_threshold.sp with the rst edge (``rst_level 1``): code
  32 with the half unit in, rst falling at 2 us, 1 us of integration, lclk, cmp read. It
  is found by 20 bisection steps over ±30 mV at the input, so it is resolved to 0.06 uV,
  below 0.0001 step.
- The step is the mean step of the trim_step deck from code 0 to 63 (``trim_step_ends_mv``)
  at the same corner and seed: 0.938 mV at ss_cold and 1.161 mV at ff_hot on the nominal
  circuit.

``make threshold-convergence`` runs the threshold deck at benches/tolerances.spice and at a
copy ten times tighter, together with trim_step, at ss_cold and ff_hot through
benches/convergence.toml. make writes the tight copy (build/convergence/tolerances_tight.spice)
with benches/threshold_convergence.py, and a copy of the deck that includes it. The target
prints both thresholds and their difference in steps, and fails where any difference exceeds
0.01 step or any figure is missing. ``THRESHOLD_SAMPLES=N`` adds seeds 1 to N. The model's
own threshold deck is held the same way: ``python3 -m model.bench --threshold-only`` runs
the sweep and threshold decks alone and prints the threshold of the decision that it
replays, its own trim step and the replayed trial code, and ``--tolerances`` points the
decks at the tight file. The two runs must replay the same decision.

On the final circuit (the reset's filter in place), ``make threshold-convergence JOBS=3``
read, nominal:

.. list-table:: make threshold-convergence, final circuit
   :header-rows: 1
   :widths: 34 14 16 16 12 12

   * - Threshold
     - Corner
     - Chosen, mV
     - Tight, mV
     - Step, mV
     - Moved, steps
   * - decision_threshold, rst edge, code 32
     - ss_cold
     - 0.479937
     - 0.479879
     - 0.9379
     - -0.00006
   * - decision_threshold, rst edge, code 32
     - ff_hot
     - -0.103140
     - -0.103140
     - 1.1606
     - 0.00000
   * - model_threshold, replayed decision (bit 0 at ss_cold, bit 5 at ff_hot)
     - ss_cold
     - -0.023716
     - -0.023716
     - 0.9365
     - 0.00000
   * - model_threshold, replayed decision
     - ff_hot
     - -0.081003
     - -0.081003
     - 1.1601
     - 0.00000

The model's threshold is resolved to 0.001 step by its bisection, so 0.00000 there means
that every one of its runs decided the same way at both settings. The target took 19.4
minutes with three jobs.

Study
~~~~~

Each candidate was run in a copy of the branch with only benches/tolerances.spice changed.
Every figure is from the extracted core (capacitance only) with the other blocks on their
schematics, nominal unless a seed is named. The calibration was timed alone as
``signoff sim signoff/drosa.toml calibration --corner ss_cold --samples 0``, and its tight
copy as ``signoff sim benches/convergence.toml calibration_tight --corner ss_cold,ff_hot
--samples 0``. Times are the wall time of the ngspice run on a machine with 3 to 6 of its 8
cores busy, so they are good to about 20%.

.. list-table:: Calibration at ss_cold
   :header-rows: 1
   :widths: 34 12 20 14

   * - reltol, vntol, abstol, decide_step
     - Code
     - Residual, mV
     - Time, s
   * - 1e-3, 1 uV, 1 pA, 20 ns (defaults)
     - 32
     - -0.036285
     - 141
   * - 1e-4, 0.1 uV, 1 pA, 20 ns (chosen)
     - 32
     - -0.036285
     - 295
   * - 1e-5, 10 nV, 1 pA, 20 ns
     - 32
     - -0.036285
     - 470
   * - 1e-4, 0.1 uV, 0.1 pA, 2 ns (defaults made tight)
     - 32
     - -0.036285
     - 628
   * - 1e-5, 10 nV, 0.1 pA, 2 ns (chosen made tight)
     - 32
     - -0.036285
     - 756

At ff_hot every setting run there holds code 31: the defaults with -0.546757 mV and the
chosen setting with -0.546758 mV (the before and after runs below), and their tight copies with
-0.546756 and -0.546757 mV. That run took 114 s for the calibration at ss_cold at the defaults, three
runs at a time.

``make threshold-convergence`` at each candidate gave these thresholds (mV):

.. list-table:: Decision threshold, nominal circuit
   :header-rows: 1
   :widths: 34 22 22 22

   * - Setting
     - ss_cold
     - ff_hot
     - Moved when made tight, steps (ss_cold, ff_hot)
   * - Defaults
     - 0.484743
     - -0.105886
     - -0.00574, +0.00064
   * - Defaults made tight
     - 0.479364
     - -0.105143
     -
   * - Chosen
     - 0.479364
     - -0.105143
     - -0.00006, 0.00000
   * - Chosen made tight
     - 0.479307
     - -0.105143
     -
   * - reltol 1e-5, vntol 10 nV
     - 0.479307
     - -0.105143
     -

On the nominal circuit the defaults pass the criterion, and the tight calibration holds
their codes. The seeds do not. ``signoff sim benches/convergence.toml decision_threshold
--corner ss_cold --samples 7``, and the same at ff_hot with ``--samples 5``, gave at three
settings (mV, and the moves in steps of the nominal circuit's 0.938 mV at ss_cold and
1.161 mV at ff_hot):

.. list-table:: Decision threshold on seeds
   :header-rows: 1
   :widths: 16 14 14 14 21 21

   * - Corner, seed
     - Defaults
     - Chosen
     - reltol 1e-5
     - Defaults to chosen, steps
     - Chosen to 1e-5, steps
   * - ss_cold, 1
     - 1.09265
     - 1.09351
     - 1.09334
     - +0.0009
     - -0.0002
   * - ss_cold, 2
     - -3.34153
     - -3.33077
     - -3.33066
     - +0.0115
     - +0.0001
   * - ss_cold, 3
     - -1.06565
     - -0.890722
     - -0.890722
     - +0.1865
     - 0.0000
   * - ss_cold, 4
     - 2.16096
     - 1.86044
     - 1.86038
     - -0.3204
     - -0.0001
   * - ss_cold, 5
     - 0.888319
     - 0.884542
     - 0.884371
     - -0.0040
     - -0.0002
   * - ss_cold, 6
     - -3.40528
     - -3.4106
     - -3.4106
     - -0.0057
     - 0.0000
   * - ss_cold, 7
     - -2.09544
     - -2.09458
     - -2.09464
     - +0.0009
     - -0.0001
   * - ff_hot, 1
     - 0.493898
     - 0.49407
     - 0.49407
     - +0.0001
     - 0.0000
   * - ff_hot, 2
     - -4.66676
     - -4.65755
     - -4.6576
     - +0.0079
     - 0.0000
   * - ff_hot, 3
     - -1.66703
     - -1.69044
     - -1.69049
     - -0.0202
     - 0.0000
   * - ff_hot, 4
     - 1.76259
     - 1.75435
     - 1.75441
     - -0.0071
     - +0.0001
   * - ff_hot, 5
     - 0.323954
     - 0.315199
     - 0.315142
     - -0.0075
     - 0.0000

- At the defaults the threshold sits a third of a step off on seed 4 at ss_cold and a fifth
  on seed 3, and 0.02 step off on seed 3 at ff_hot, so the defaults are not converged,
  although they pass on the nominal circuit.
- At reltol 1e-4 and vntol 0.1 uV every seed lies within 0.0002 step of reltol 1e-5. On the
  nominal circuit, reltol 1e-5 gave exactly the thresholds of the chosen setting made tight,
  so it stands in for the tight setting on the seeds, where that was not run.
- abstol and the step do not bear on the threshold here: the defaults made tight give the
  chosen setting's thresholds to the last digit.
- The rst edge's share of the threshold (``rst_error_uv``) reads 2.3 uV at ss_cold and
  1.0 uV at ff_hot at the chosen setting, against 9.7 and 7.4 uV at the defaults, so part of
  what the review's case 5 put down to the deck's resolution came from the tolerances.
- The latch decks (latch_offset, latch_speed, latch_kick) print the same figures at the
  defaults, at the chosen setting and at reltol 1e-5, nominal at ss_cold and ff_hot
  (``signoff sim signoff/drosa.toml latch_offset latch_speed latch_kick --corner
  ss_cold,ff_hot --samples 0``).

We take reltol 1e-4, vntol 0.1 uV, abstol 1 pA and a 20 ns step, the loosest setting that
meets the criterion on the nominal circuit and on these seeds.

On this branch ``make threshold-convergence JOBS=2`` passes and prints the following, in
16 minutes on two cores, most of it in the two tight runs:

.. code-block:: text

   figure                               run                   chosen mV     tight mV   step mV     steps
   decision_threshold.threshold_rst_mv  ss_cold                0.479364     0.479307    0.9379  -0.00006
   decision_threshold.threshold_rst_mv  ff_hot                -0.105143    -0.105143    1.1606  +0.00000

Windows after done
~~~~~~~~~~~~~~~~~~

calibration.sp averages out - inp over four windows, each ending before the next edge of
the bench sources: the offset before trim before trim_en rises at 50 us, the residual and
the power before inp steps at 55 us, and the two follower errors before 59 and 63 us. Each
window opens at its own start (48, 53, 57.5 and 61.5 us) or 2 us after done rises,
whichever is later, so none reaches back into calibration, where out is held at vref and the
offset reads zero. A window that a late done leaves empty is not measured, and the lines
that use its figure then fail, which fails the run. done rises 45.5 us after the start in
every run so far, so every window opens where it did before, and the calibration at tt and
ss_cold printed the baseline's figures to the last digit at the defaults. The untrimmed
window is the first to close, so a done after 48 us fails the run, although the
calibration_time row allows done up to 52 us. The bench then has no span left with trim_en
low in which to read the offset before trim. tests/test_calibration_windows.py runs the deck's
control section on stand-ins for the circuit with done at 45.5, 47 and 48.2 us.

Before and after
~~~~~~~~~~~~~~~~

``signoff sim signoff/drosa.toml calibration --corner tt,ss_cold,ff_hot --samples 10 -j 3``,
the nominal circuit and seeds 1 to 10 at each corner, extracted core with the other blocks on
their schematics. Before is main at 15b046e with the defaults, after is this branch at
e5f837b with the chosen setting and the windows after done. Every run holds the same code,
and no residual moves by more than 0.01 uV. The offset before trim and the follower errors
do not move either, and the power moves by 1 nW at most.

.. list-table:: Residual of every CI seed
   :header-rows: 1
   :widths: 28 12 18 12 18

   * - Run
     - Code before
     - Residual before, mV
     - Code after
     - Residual after, mV
   * - tt, nominal
     - 32
     - 0.1353
     - 32
     - 0.1353
   * - tt, seed 1
     - 33
     - 0.2847
     - 33
     - 0.2847
   * - tt, seed 2
     - 33
     - 0.1377
     - 33
     - 0.1377
   * - tt, seed 3
     - 30
     - -0.0149
     - 30
     - -0.0149
   * - tt, seed 4
     - 35
     - -0.4067
     - 35
     - -0.4067
   * - tt, seed 5
     - 31
     - 0.1459
     - 31
     - 0.1459
   * - tt, seed 6
     - 37
     - 0.4118
     - 37
     - 0.4118
   * - tt, seed 7
     - 33
     - -0.0375
     - 33
     - -0.0375
   * - tt, seed 8
     - 32
     - -0.3912
     - 32
     - -0.3912
   * - tt, seed 9
     - 33
     - 0.3570
     - 33
     - 0.3570
   * - tt, seed 10
     - 32
     - 0.3994
     - 32
     - 0.3994
   * - ss_cold, nominal
     - 32
     - -0.0363
     - 32
     - -0.0363
   * - ss_cold, seed 1
     - 33
     - 0.0049
     - 33
     - 0.0049
   * - ss_cold, seed 2
     - 33
     - -0.2094
     - 33
     - -0.2094
   * - ss_cold, seed 3
     - 30
     - -0.1855
     - 30
     - -0.1855
   * - ss_cold, seed 4
     - 35
     - -0.3085
     - 35
     - -0.3085
   * - ss_cold, seed 5
     - 31
     - -0.0431
     - 31
     - -0.0431
   * - ss_cold, seed 6
     - 37
     - -0.0140
     - 37
     - -0.0140
   * - ss_cold, seed 7
     - 34
     - 0.4646
     - 34
     - 0.4646
   * - ss_cold, seed 8
     - 32
     - -0.4818
     - 32
     - -0.4818
   * - ss_cold, seed 9
     - 33
     - 0.3229
     - 33
     - 0.3229
   * - ss_cold, seed 10
     - 32
     - 0.2322
     - 32
     - 0.2322
   * - ff_hot, nominal
     - 31
     - -0.5468
     - 31
     - -0.5468
   * - ff_hot, seed 1
     - 32
     - -0.4213
     - 32
     - -0.4213
   * - ff_hot, seed 2
     - 33
     - 0.6048
     - 33
     - 0.6048
   * - ff_hot, seed 3
     - 30
     - 0.4207
     - 30
     - 0.4207
   * - ff_hot, seed 4
     - 35
     - 0.2251
     - 35
     - 0.2251
   * - ff_hot, seed 5
     - 30
     - -0.5795
     - 30
     - -0.5795
   * - ff_hot, seed 6
     - 36
     - -0.0497
     - 36
     - -0.0497
   * - ff_hot, seed 7
     - 33
     - 0.2942
     - 33
     - 0.2942
   * - ff_hot, seed 8
     - 32
     - 0.1508
     - 32
     - 0.1508
   * - ff_hot, seed 9
     - 32
     - -0.2248
     - 32
     - -0.2248
   * - ff_hot, seed 10
     - 31
     - -0.3371
     - 31
     - -0.3371

The CI seeds decide with margin, so the defaults' threshold error of up to a third of a step
moved none of their codes. It would move the code of a seed that decides some bit within
that error of its threshold, as one of the 30 seeds of the records may.

Run time
~~~~~~~~

.. list-table:: Wall time of one run, three at a time, mean of 11 runs
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - calibration, defaults (before), s
     - 98
     - 110
     - 123
   * - calibration, chosen (after), s
     - 238
     - 247
     - 260

The whole command took 21.0 minutes before and 45.8 minutes after. One run of the model
bench at ss_cold (``signoff sim signoff/drosa.toml model --corner ss_cold --samples 0``)
took 5.3 minutes at the chosen setting: 4.0 for its calibration, 1.0 for the decision deck
and 0.2 for the sweep deck. It held code 32 on the model and on the transistors, with an
agreement of 0.0008 step.

A CI run holds 33 calibrations in drosa.toml's rows, 3 more under the reset_switch_phase
fault and 18 runs of the model bench. At the times above that is about 244 core-minutes,
against about 147 at the defaults (with 4.5 minutes a model run, as in the yield model's
results). Spread over 8 cores the difference adds about 12 minutes to the 24 minutes
53 seconds that CI last took, so we expect about 37 minutes, within the 45 allowed.
``make residual-records`` (93 runs of the model bench) should take about 8 core-hours.
