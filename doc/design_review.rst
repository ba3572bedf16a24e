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
Figures at ss_cold and ff_hot were taken once while the blocks were designed, and the decks
are run at those corners again with the corners.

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
     - tt: 128 mV, source 478, 531 and 579 mV. ss: 201 mV. ff: 51 mV.
   * - 2
     - gmb at 4 uA a side is short of 30 uS at 70 C, so the step grows to 1.4 to 2.2 mV and
       the UGF into 2.5 pF falls to 1.4 to 1.9 MHz.
     - blocker
     - Tail 18 uA, pair W/L 400 a side (L 1 um), DAC unit near 22 nA set from the hot-corner
       gmb.
     - ``trim_step`` at codes 0, 31, 32 and 63; ``loop`` (row unity_gain_frequency)
     - tt: step 1.018 mV, range 31.9 mV, UGF 1.51 MHz. ss_cold: step 0.938 mV, range
       29.4 mV. ff_hot: step 1.157 mV, range 36.2 mV, UGF 1.28 MHz.
   * - 3
     - The binary search leaves a one-sided residual of up to a full step, past 2 mV at
       ff_hot once comparator, DNL and noise are added.
     - major
     - One half-step unit enters a folded node only while cal is high.
     - ``trim_step`` (half_step_mv); ``calibration`` (rows residual_offset and function,
       10 and 3 seeds)
     - tt: half step -0.509 mV, residual within ±0.55 mV on seeds 1 to 10.
   * - 4
     - The DAC bias line cannot settle in four clocks when released from a rail, so a wrong
       early bit leaves 12 to 45 mV.
     - blocker
     - The DAC bias line is never clamped and keeps running while en is low. en must stay
       low 10 us after the supply and bench current are valid.
     - ``dac_settle`` (full scale at the first trim-dependent compare, and vdac after
       power-up); ``calibration`` raises en exactly 10 us after the supply
     - tt: error below 0.0001 step at codes 0 and 63, vdac settled 8.9 us after power-up.
       ss_cold: 0.0013 step, 8.4 us. ff_hot: 0.0003 step, 9.6 us.
   * - 5
     - Mode switches double ota_out, and a wide reset switch injects about 0.7 mV of input
       error when it opens. The open load switch leaks into ota_out with out near 0 V.
     - major
     - Reset switch 1 um with half-size dummies. Mode switches sized at ss_cold from a sweep.
       out held at vref by a small switch during calibration.
     - ``decision_threshold`` at code 32 with and without the rst edge; ``switch_inject``
     - tt: threshold 0.483 mV both ways, rst edge moves it by 0.3 uV. Injection 0.015 fC at
       tt, 0.040 fC at ff_hot.
   * - 6
     - The offset spread of an lvt pair fills the 4 mV sigma budget, so the range must
       cover 6 sigma.
     - major
     - Sinks and mirror at L of 4 um or more. Range from the step deck at ss_cold.
     - ``calibration`` (row offset_before_trim, 3 sigma of 10 seeds); ``trim_step``
     - tt: 3 sigma of 10 seeds 5.5 mV (``signoff run``). Range 29.4 mV at ss_cold,
       nominal.
   * - 7
     - A loop break at inn_int with an L-C pair hides the inn wells and reads the UGF about
       24% high.
     - minor
     - The loop is broken at the core output by double injection, so the wells stay on the
       load side.
     - ``loop`` and ``loop_break_inn`` (the second placement, between the feedback switch
       and the wells)
     - tt: 1.5052 MHz from both placements.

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
     - Not built yet. The flow will take a hold margin from a transistor-level run of the
       flop, its clock buffers and the shortest routed path at 1.14 V, ss, 0 C with
       mismatch, and apply it as clock uncertainty.
     - Listed in signoff/pending (sar_hold_at_supply).
   * - 10
     - Nothing says how long en must stay low after power-up. With en tied high the
       registers wake in any state, and with en raised just after the supply the DAC bias
       line is still charging.
     - major
     - The port table of the README requires en low for 10 us after vdd and ibias are
       valid, from vdac_powerup_us of ``dac_settle`` (9.6 us at ff_hot).
     - ``calibration`` raises en exactly 10 us after the supply at every corner.
