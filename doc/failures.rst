Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix.

Controller model
----------------

``ngspice vlnggen`` wrote a library called ``.so``
   Symptom: the d_cosim model file was missing after a clean build. Cause: vlnggen names
   the library after the first ``.v`` file on its command line, and the sources are
   ``.sv``. Fix: the Makefile renames the bare ``.so`` to ``build/cosim/sar_ctrl.so``.

Outputs of the controller came out in the wrong order
   Symptom: at en low the code read 18 and cal read 0. Cause: d_cosim gives the first node
   of an instance's list the most significant bit of the Verilog vector. Fix: the wrapper
   packs its vectors as ``{clk, en, trim_en, cmp}`` and ``{en_bias, ..., code[5:0]}``, in
   the order of the node lists in ``spice/drosa.spice``.

Controller on transistors
-------------------------

The hold deck's replica never saw its data edge
   Symptom: in ``hold_path`` the measure of the replica's data edge found nothing, and its
   data input stayed at 0 V. Cause: the vectors of the bisection were made after the first
   ``tran``, as in the latch entry below, so the ``alter`` of the data PWL had no edge time
   to write. Fix: every vector is made before the first ``tran``, and the supply level
   enters the PWL as ``$&supply``.

The hold deck wrote a file named vhalf
   Symptom: path_holds read 1.14 in place of 1. Cause: ``>`` in a ``let`` is a redirect, as
   in the calibration deck. Fix: ``gt``.

The hold deck stopped at ff_hot
   Symptom: ``Timestep too small`` on the data source at the last time point of one
   bisection step. Cause: not found. It came with a 1 ps step on a 12 ns run. Fix: a 5 ps
   step, with which every nominal and seeded run at ss_cold and ff_hot completes, and the
   bisection still resolves 0.3 ps.

Benches
-------

The calibration deck stopped after the residual
   Symptom: ``Error: ambiguous output redirect`` and no trim code or power. Cause: ``>``
   in a ``let`` expression of the control section is read as a redirect. Fix: ``gt``.

A supply parameter was not a vector
   Symptom: ``no assignment found`` from ``$&vdd`` in a control section. Cause: ``vdd``
   is a ``.param``, which the control language cannot read. Fix: ``.csparam``, or a
   source level set from ``{vdd}`` and changed with ``alterparam``.

Scratch runs read 3% more switch resistance than the sign-off runs
   Symptom: the same deck gave different on-resistance in a plain ngspice run. Cause: the
   sign-off runs use ngspice's HSPICE compatibility (``ngbehavior=hsa``) and a plain run
   without ``.spiceinit`` does not. Fix: scratch folders carry a ``.spiceinit`` with
   ``set ngbehavior=hsa``.

The rst error of the decision-threshold deck moved with the netlist order
   Symptom: the shift of the threshold by the rst edge read 0.3 uV, and 5.1 uV once the
   bench sources were included after the blocks, on the same circuit at tt. Cause: the
   threshold turns on microvolts at 0.6 V nodes, at the solver's resolution. Fix: none. The
   figure is read as a few microvolts, far below the 0.3 mV allowed for the comparator.

The decision threshold moved by a third of a step with the tolerances
   Symptom: on seed 4 at ss_cold the threshold of decision_threshold.sp read 2.161 mV at
   the ngspice defaults and 1.860 mV at reltol 1e-4, while on the nominal circuit the two
   differed by 0.006 step. Cause: reltol 1e-3 lets a 0.6 V node err by about 0.6 mV, and
   the decision turns on microvolts at the OTA's input. Fix: every deciding deck takes
   reltol 1e-4 and vntol 0.1 uV from benches/tolerances.spice, and convergence is checked on
   seeds as well as on the nominal circuit.

An empty measure window read zero
   Symptom: a window of ``meas avg`` whose start lay at or after its end printed 0 and no
   error. Cause: ngspice clamps the window and averages nothing. Fix: the calibration deck
   measures a window only when it opens before it closes, so a late done fails the run.

Switch network
--------------

The worst on-resistance was not where the plan put it
   Symptom: transmission gates sized at 0.68 V read 10 to 20% above target in a sweep.
   Cause: at ss_cold both devices are weakest near 0.55 V, not 0.65 to 0.68 V. Fix: the
   input, feedback and load switches are sized from the maximum of a sweep over 0.35 to
   0.85 V.

The reset switch injected up to 0.5 fC
   Symptom: a plain 1/1 um reset gate injected 0.10 to 0.24 fC, a 2/2 um one up to
   0.5 fC. Cause: channel charge of the opening switch. Fix: half-size dummies on
   ota_out, driven on the opposite phase, bring it to 0.04 fC or less.

The reset kicked the vref pin
   Symptom: in the calibration deck at tt the vref pin dipped 37.3 mV at the first reset
   after en and up to 21.5 mV at the resets of the search, and the wells followed by up to
   18.5 mV. Cause: the reset switch returned ota_out to the pin, so the charge of each
   reset (up to 0.41 pC, with ota_out up to 0.53 V from vref) went through the bench's
   1 kohm. Fix: the reset switch returns ota_out to vref_reset, a copy of vref behind
   63 kohm and 4 pF inside drosa_switches. The pin now moves 1.4 mV at a reset and 2.7 mV
   at most (the OTA's start-up current during the settle clocks).

The reset switch phase fault slipped past function_tt
   Symptom: with the reset switch driven from cal, ``calibration`` at tt read residuals
   of -1.9993 to 0.285 mV on seeds 1 to 3, so function_tt was met under the planted fault.
   Cause: held on vref_reset, ota_out moves by the OTA's current through the 63 kohm of
   the filter, a gain of 2 to 3 where the pin's 1 kohm gave less than 1, so the latch's
   offset reaches the input divided by 2 to 3 and seeds 1 to 3 stay just inside ±2 mV.
   Fix: the project row integration_gain holds the gain of one integration at code 32 at
   60 or more (benches/blocks/integration_gain.sp), and the fault is aimed at it. Under
   the fault the deck reads 1.96 to 10.2 against 83.5 to 100.8 on the circuit.

The switches put more on ota_out and the load than budgeted (open)
   Symptom: switch_cap reads 213 to 241 fF on ota_out in calibration, and 0.5 to 0.8 pF
   more on the follower load. Cause: the 2 kohm load switch at ss_cold is 160/260 um wide.
   Not fixed: the loop still meets its rows, but the unity-gain frequency is below the
   plan's 1.6 MHz target at ff_hot (``loop``, 1.20 MHz after the output branch was
   re-biased) and at three of the four crossings (1.11 to 1.34 MHz). A smaller load switch
   is the first thing to try.

Bias and core
-------------

A mirror copied 1.3 uA where 2 uA was meant
   Symptom: a four-finger copy of a mirror device gave the wrong ratio. Cause: devices of
   different total width fall in different model bins. Fix: every ratio is built from one
   unit device.

DC gain of 41 dB
   Symptom: the open-loop gain was near 41 dB. Cause: the drain conductance of the L 0.5 um
   pair and sinks at the edge of saturation. Fix: pair at L 1 um, folded nodes at 0.18 V,
   larger sinks and standard-Vt NMOS cascodes.

The loop-gain formula read about 100 degrees of margin
   Symptom: an impossible phase margin from a hand-written double-injection formula. Cause:
   the wrong sign on the current-injection ratio. Fix: one measurement, model/loopgain.py,
   with known-answer tests, serves every loop deck.

The DAC read 30 steps low while disabled at ss_cold
   Symptom: most of the DAC current was missing with the folded nodes near 0.5 V. Cause:
   NMOS-only steering switches starve there. Fix: transmission gates.

vdac jumped 56 mV when en rose
   Symptom: a kick on the DAC bias at enable. Cause: switching vbn onto the ibias node
   pulled down the reference that also feeds the vdac replica. Fix: vbn has its own diode,
   and nothing switches on ibias.

The folded nodes rose to 1.1 V after en
   Symptom: DAC units out of saturation after enable. Cause: the tail came up before the
   sinks. Fix: the tail bias is taken from vbn, so it tracks the sinks.

A 0.07 step error at code 0 at ss_cold
   Symptom: the full-scale check missed at the first compare. Cause: a PMOS clamp gated by
   vbn let the folded nodes follow vbn up during turn-on. Fix: NMOS clamps driven by an
   inverter on vbn.

Ringing of 0.17 step on the DAC ammeters
   Symptom: the DAC current rang in the settling deck. Cause: trapezoidal integration.
   Fix: ``method=gear`` in that deck.

vdac took 15 us to settle after power-up
   Symptom: the unit gates rose with vdd and the replica slewed them back slowly. Cause:
   a 1.5 uA replica against the gates of 66 units. Fix: replica at 3 uA, for 8.4 to 9.6 us.

The sinks and the tail were thought to take one mismatch draw each
   Symptom: an earlier note read the folding sinks (mult=25) and the tail (mult=9) as
   single kit devices whose seeded runs give the spread of one unit, and the offset before
   trim as pessimistic. Cause: a misreading of the kit. xschem writes both ``mult=N`` and
   ``m=N``, and the kit's model cards divide the threshold draw by sqrt(l*w*mult), so such a
   device takes the spread of N averaged units. ``mult_spread`` (``make review-mismatch``,
   tt, seeds 1 to 60, nfet_01v8 W 4.8 L 8 at 0.5 uA) gave sigma/mean of 0.216% for
   mult=25 m=25, 0.184% for 25 separate instances and 0.934% for one unit. Fix: none
   needed, and the offset before trim is not read pessimistically.

The output cascode went into triode at the follower's peak
   Symptom: ``op_audit`` read -31 mV of saturation margin on XM13 at ff, 70 C, 1.14 V with
   0.85 V in, and 18 to 45 mV on XM13 and XM9 at other corners. Cause: the mirror (W/L 10,
   vdsat 131 mV) and its cascode (80 mV) needed more than the 0.29 V left above 0.85 V out
   at 1.14 V, and vbpc held the mirror drains 0.22 to 0.25 V below vdd. Fix: mirror at W/L
   40 and cascodes at W/L 80, vbpc raised, vbnc lowered a little. Every device keeps 66 mV
   or more at every corner over both supply and temperature ends.

vg followed the input steps
   Symptom: a 0.1 V step at the input moved vg by 56 mV, and 0.2 V by 115 mV, at tt.
   Cause: the pair's wells couple about 1 pF into vg, which was fed through about
   180 kohm. Fix: a 20 pF MIM on vg and 2 uA into 100 kohm, for 6 and 11 mV.

Mismatch runs changed sample when a capacitor was added
   Symptom: after the bypass on vg, the offset before trim at tt read -12.9 to 13.1 mV on
   seeds 1 to 10 against -5.5 to 7.6 mV before. Cause: the kit's MIM draws a mismatch value
   too, and drosa_bias is expanded before drosa_core, so every later device took another
   draw. With the capacitor left out of the netlist, the same seeds on the new sizes read -5.8
   to 8.3 mV.
   Fix: none needed. Seeded figures are compared only within one netlist.

``could not find a valid modelname`` for nfet_01v8
   Symptom: the netlist failed to load. Cause: no model bin below W 0.42 um. Fix: W of
   0.42 um or more.

Latch
-----

Systematic offset of 12 mV with 2.7 mV of hysteresis
   Symptom: 1 mV and 0.1 mV inputs resolved the wrong way. Cause: when lclk rises the pair
   pulls channel charge from both gates, and vref gets it back through 1 kohm at once while
   the high-impedance ota_out keeps it. The SR latch also loaded the two outputs
   differently. Fix: vref reaches its input device through 100 kohm and 295 fF, so both
   gates take the same kick, and two small inverters buffer each output. Offset is now
   within 2.4 mV and hysteresis 3 uV or less.

16.7 nA after the decision
   Symptom: idle current at tt. Cause: pfet_01v8_lvt at L 0.35 um leaks about 2.4 nA per
   um at zero VSG. Fix: L 0.5 um for every low-Vt PMOS of the latch, for 2.0 nA.

The latch threshold moved 1.3 mV between decks at ff_hot
   Symptom: two versions of one deck disagreed. Cause: the default reltol allows about
   0.6 mV on 0.6 V nodes, while the decision turns on microvolts. Fix: ``reltol=1e-5``
   and ``vntol=1e-8`` in the latch decks.

Vectors were empty after a second transient
   Symptom: results of a control loop came out zero. Cause: vectors made after a ``tran``
   belong to its plot and are gone after the next one. Fix: every vector that lives across
   runs is made before the first ``tran``. The threshold deck of the yield model met it
   again, with its bisection's bounds made after the run that replays the previous bit.

Layout
------

Two generator devices placed edge to edge collided
   Symptom: Magic reported that subcells can't abut or partially overlap, and met1.2
   errors along the seam. Cause: each pfet from the kit's generator has its own tap ring
   at the edge of its FIXED_BBOX, so abutted devices overlap their rings. Fix: the pair
   and tail devices sit 0.5 um apart with n-well painted across the gap. A 0.6 um gap
   with no bridge failed nwell.2a.

Tap-ring vias on four sides gave errors at the ring corners
   Symptom: met1.1, mcon.1 and mcon.2 errors at the corners of a single generated pfet.
   Cause: with ``viagl``, ``viagr``, ``viagt`` and ``viagb`` all at 100 the generator
   draws overlapping contact rows at each corner. Fix: ``viagt`` and ``viagb`` only.

make passed on a layout script that had stopped
   Symptom: a Tcl error ended the core's script and make still reported success. Cause:
   Magic exits 0 after an error in a batch script. Fix: the Makefile fails when
   magic.log holds a line starting with ``Error`` or the core's .mag is missing.

The headroom audit found no devices on the extracted core
   Symptom: the output_headroom row could not be measured once drosa_core was extracted,
   and the wells deck lost the pair source. Cause: Magic names extracted devices X0,
   X1 and so on, so probes of XM1 to XM13 found nothing, and the flat netlist spells
   the source net ``x1_src``. Fix: the audit deck dumps vds and vdsat of every MOSFET and
   model/op_audit.py matches each to its schematic device by type and nets, and the wells
   deck probes ``xcore.x1_src``.

Device names in the audit dumps were cut short
   Symptom: names in ngspice's ``show`` table ended after 20 characters. Cause: the
   table format. Fix: ``set altshow``, which prints one full name and value a line.

Yield model
-----------

The model bench failed on 11 of 30 seeds at ss_cold
   Symptom: in ``make residual-records`` the bench stopped with "cmp fell again higher up
   the ramp" on 10 seeds and failed on one more, and on 2 of the 19 seeds that ran the
   model held a code one away from the transistors' (1.087 LSB). Cause: the latch ramp of
   the decision deck decided at the default tolerances, where the latch's threshold is not
   converged. Fix: the ramp and the two integrations are gone. The threshold deck bisects a
   series offset through the real reset, integration and compare, and ss_cold seed 7 now
   runs (code 34 on both sides). The 30-seed records have not been made again.

A sweep of the trim code took 110 s on the extracted core
   Symptom: ``dc`` over the 64 codes in follower mode took 1.7 s a point at tt, and a step
   of 5 mV on inp cost as much. Cause: every operating point of the whole circuit ends in
   dynamic gmin stepping, even from the last solution, at about 220 iterations. Fix: the
   model takes code 0, each bit alone and codes 31 and 63 as seven plus two operating points,
   with ``noopiter``, which skips the Newton attempt that always fails (133 iterations a
   point).

The bits did not add up to 0.66 mV
   Symptom: with weights taken from code 0 and each bit alone, code 63 read 31.10 mV against
   31.76 mV simulated, and code 31 was 0.11 mV off, at tt on seed 1. Cause: the pair's bulk
   transconductance follows its well, so the offset that a DAC current gives bends over the
   64 mV of the range. Fix: the model fits a quadratic bend to the nine codes, and code 21,
   left out of the fit, lands within 12 uV.

The command's decks could not load the controller
   Symptom: ``d_cosim failed to load simulation binary $ROOT/build/cosim/sar_ctrl.so`` in
   the calibration run of the model bench. Cause: signoff spells out $ROOT in the files that a
   deck includes, and ngspice does not. Fix: the model bench writes each file included from
   $ROOT into its deck, with $ROOT spelled out.

The noise spectrum was missing from the sweep deck
   Symptom: ``no data saved for Noise analysis`` and then ``no such plot named noise1``.
   Cause: a ``save`` of two nodes left nothing for the noise analysis, and after two
   operating points the spectrum's plot is named noise2. Fix: no ``save`` in that deck, and
   the noise analysis runs first.

The model held code 32 at ff_hot where the transistors held 31
   Symptom: on the nominal circuit at ff_hot the offset at code 32 (0.602 mV) sits at the
   half step (-0.580 mV), and the model decided the first bit the other way, for an
   agreement of 0.99 step. Cause: the decision deck took the rise of ota_out over each
   integration and left out where the reset had left ota_out against vref, which read as a
   reset step of -24 mV. Fix: the deck reads ota_out - vref at the end of each integration.
   The model then holds 31, as the transistors do, and the step left at zero offset reads
   -9.1 mV at ff_hot and 0.0 mV at tt.

The latch threshold read 10 mV low
   Symptom: with the decision deck's ramp, the model held one code below the transistors on
   seeds 2 and 3 at ff_hot (agreement 0.99 and 1.003 steps), and the threshold read -11 mV
   at tt on the nominal circuit. Cause: each level of the ramp was read 90 ns after lclk
   rose, once the latch's kick had moved ota_out by about 10 mV. Fix: each level is read
   5 ns before lclk rises. Seed 2 at ff_hot then reads +4.5 mV in place of -6.2 mV and holds
   the transistors' code.

The model missed the code on ss_cold seed 4
   Symptom: the model held 36 where the transistors held 35, for an agreement of 1.005
   steps. The transistors cleared bit 2 with ota_out 1.26 mV below the level at which the
   replayed decision flips, a margin of -0.0135 step. Cause: the latch's threshold is not
   converged at the ngspice defaults of benches/tolerances.spice. With reltol 1e-5 and
   vntol 1e-8 in the threshold deck and the calibration deck, the level at the threshold
   moved from 15.03 to -1.64 mV, and both sides held 35 with a margin of 0.165 step. Fix:
   benches/tolerances.spice now sets reltol 1e-4 and vntol 0.1 uV for both decks, the
   loosest setting that holds the decision threshold within 0.01 step (design review,
   Converged decisions).

The group sum followed the transistors loosely at the slow corner
   Symptom: in ``make offset-records`` the model's sum over the matched groups spread with a
   sigma of 4.54 mV at ss_cold over seeds 1 to 100, where the transistors' offset at code 32
   spread with 2.99 mV, and its tail term alone spanned -3.68 to +2.84 mV, against the
   0.017 mV sigma that the model gives it. Cause: the kit's delvto of a device carries the
   corner's own threshold shift as well as the mismatch draw (about -92 mV for
   pfet_01v8_lvt at ss). The matched groups cancel it between their sides, but the tail
   term took the lone tail's delvto whole, times the pair's current split. Fix: the tail
   keeps its sigma in the population and adds nothing to the sum. Without the tail term the
   sum correlated with the transistors at 0.97 at ss_cold and 0.94 at ff_hot, against 0.92
   and 0.83 with it.

A scratch run of the model bench stopped on "Pclm = -0.142818 is not positive"
   Symptom: the sweep deck failed at once when the bench ran outside signoff with the
   header and cells of a sign-off run. Cause: ngspice read no .spiceinit, so it ran without
   the HSPICE compatibility that the kit needs. Fix: SPICE_USERINIT_DIR points at the run's
   spice folder, where signoff writes its .spiceinit.

The second sweep run overwrote the first run's device dump
   Symptom: the comparison of threshold shifts found no devices_model.txt once the codes of
   the predicted search had been measured. Cause: every run of the sweep deck writes the same
   file. Fix: the bench renames each run's dump after the run, and compares every one of
   them with the calibration run.


The large-offset records failed on every picked seed
   Symptom: ``make offset-records`` calibrated all 19 picked seeds and then named each of
   them as failed, with "No such file or directory: devices_model.txt". Cause: the check
   that the screen and the calibration share the seed's draw read the sweep deck's dump
   under its old name, and the model bench now renames each sweep run's dump
   (devices_model_sweep.txt). Fix: the records read the renamed dump, and a test reads one.
