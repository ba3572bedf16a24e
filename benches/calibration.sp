* DROSA calibration: power-up, enable, trim search, then follower at 0.6, 0.5 and 0.7 V

.include $ROOT/spice/drosa_analog.spice
.include $ROOT/spice/drosa.spice
.include $ROOT/benches/tolerances.spice

* TIMELINE
* The supply, the bench current and vref rise over 2 us, and en rises exactly 10 us later,
* the least time that en must stay low. done then rises near 45.5 us. trim_en stays low until
* 50 us, inp stays at 0.6 V until 55 us, at 0.5 V until 59 us and at 0.7 V to the end, and
* each measure averages the last part of one of these spans.
.param t_supply=2u
.param t_en_low=10u
.param t_en={t_supply + t_en_low}
.param t_trim=50u
.param t_low_step=55u
.param t_high_step=59u
.csparam vdd_level={vdd}

* SUPPLIES
vdd vdd_src 0 pwl(0 0 {t_supply} {vdd})
vmeas_vdd vdd_src vdd 0
vbench bench 0 pwl(0 0 {t_supply} {vdd})

* BENCH CURRENT
* 5 uA from a source of 10 Mohm and 0.5 pF, rising with the supply.
ibias bench ibias_src pwl(0 0 {t_supply} 5u)
vmeas_ibias ibias_src ibias 0
rbias_src ibias bench 10meg
cbias_src ibias bench 0.5p

* REFERENCE AND INPUT THROUGH 1 KOHM
vref vref_src 0 pwl(0 0 {t_supply} 0.6)
rref vref_src vref 1k
vinp inp_src 0 pwl(0 0 {t_supply} 0.6 {t_low_step} 0.6 {t_low_step + 0.1u} 0.5
+ {t_high_step} 0.5 {t_high_step + 0.1u} 0.7)
rinp inp_src inp 1k

* CLOCK, ENABLE AND TRIM ENABLE
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 0.5u 1u)
xclk clk_src 0 0 bench bench clk sky130_fd_sc_hd__inv_1
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 5n} {vdd})
ren en_src en 1k
vtrim trim_src 0 pwl(0 0 {t_trim} 0 {t_trim + 5n} {vdd})
rtrim trim_src trim_en 1k

* LOAD
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

xdut vdd 0 inp out vref ibias clk en trim_en done drosa

.control
set num_threads=1
save v(out) v(inp) v(en) v(done) i(vmeas_vdd) i(vmeas_ibias) v(xdut.code0) v(xdut.code1)
+ v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(vref) v(vref_src) v(xdut.lclk)
+ v(xdut.xanalog.ota_out)
tran 10n 63u 0 $&decide_step

let half = vdd_level / 2
meas tran t_en_rise when v(en)=half rise=1
meas tran t_done_rise when v(done)=half rise=1
let cal_time = (t_done_rise - t_en_rise) * 1e6
echo "cal_time_us = $&cal_time"

* WINDOWS AFTER DONE
* Each window opens at its start or 2 us after done, whichever is later, so it never reaches
* back into calibration, where out is held at vref. ngspice averages an empty window to zero,
* so a window that a late done leaves empty is not measured, and the lines that use it fail.
let error = v(out) - v(inp)
let opens = t_done_rise + 2e-6
let untrimmed_from = max(48e-6, opens)
let residual_from = max(53e-6, opens)
let low_from = max(57.5e-6, opens)
let high_from = max(61.5e-6, opens)
if untrimmed_from < 50e-6
  meas tran untrimmed avg error from=$&untrimmed_from to=50u
end
if residual_from < 55e-6
  meas tran residual avg error from=$&residual_from to=55u
end
if low_from < 59e-6
  meas tran low_step avg error from=$&low_from to=59u
end
if high_from < 63e-6
  meas tran high_step avg error from=$&high_from to=63u
end
let offset_untrimmed = untrimmed * 1e3
let residual_offset = residual * 1e3
let follow_low = low_step * 1e3
let follow_high = high_step * 1e3
echo "offset_untrimmed_mv = $&offset_untrimmed"
echo "residual_offset_mv = $&residual_offset"
echo "follow_low_mv = $&follow_low"
echo "follow_high_mv = $&follow_high"

let last = length(v(out)) - 1
let code = (v(xdut.code0)[last] gt half) + 2 * (v(xdut.code1)[last] gt half)
+ + 4 * (v(xdut.code2)[last] gt half) + 8 * (v(xdut.code3)[last] gt half)
+ + 16 * (v(xdut.code4)[last] gt half) + 32 * (v(xdut.code5)[last] gt half)
echo "trim_code = $&code"

let supply_current = i(vmeas_vdd) + i(vmeas_ibias)
if residual_from < 55e-6
  meas tran idd avg supply_current from=$&residual_from to=55u
end
let power = idd * vdd_level * 1e6
echo "power_uw = $&power"

* VREF PIN EXCURSION DURING CALIBRATION
let vref_excursion = abs(v(vref) - v(vref_src))
meas tran vref_kick max vref_excursion from=$&t_en_rise to=$&t_done_rise
let vref_kick_mv = vref_kick * 1e3
echo "vref_kick_mv = $&vref_kick_mv"

* DECISION LEVELS
* ota_out - vref 5 ns before lclk rises at each of the six compares, for the model's margins.
* These are data lines, not figures.
let decision = 1
while decision le 6
  meas tran lclk_edge when v(xdut.lclk)=half rise=$&decision from=$&t_en_rise
  let level_time = lclk_edge - 5e-9
  meas tran level_out find v(xdut.xanalog.ota_out) at=$&level_time
  meas tran level_ref find v(vref) at=$&level_time
  let level = (level_out - level_ref) * 1e3
  echo "decision_level_mv $&decision $&level"
  let decision = decision + 1
end
.endc
.end
