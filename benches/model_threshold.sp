* DROSA whole circuit with the controller held: decision threshold of one bit through reset, integration and compare

.include $ROOT/spice/drosa_analog.spice
.include drosa_held_offset.spice
.include $ROOT/benches/tolerances.spice

* The model bench writes threshold_codes.spice: the bit that it replays (replay_bit), the
* code before the previous trial bit was set (earlier_code), the previous trial code and
* the code that its decision left (previous_trial_code, previous_code), the trial code, and
* the centre, half span, run count and fit span of the bisection (offsets in volts).
.include threshold_codes.spice

* The top level repeats the calibration deck's instances in its order (xclk, xload, xdut),
* so that every kit device takes the same mismatch draw. The offset source inside the held
* drosa_analog is a voltage source, which draws nothing.

* TIMELINE
* Each run starts t_lead before the clock edge that ends the previous compare. At that edge
* the previous bit's decision is applied and rst rises; 1 us later the trial bit is set; rst
* falls 1 us after that for 1 us of integration; lclk rises for the compare, and cmp_buf is
* read at the next edge, where the controller samples it. The control lines switch in
* 100 ps, as the output bridge drives them.
.param t_lead=20n
.param t_edge=100p
.param t_apply={t_lead}
.param t_trial={t_lead + 1u}
.param t_integrate={t_lead + 2u}
.param t_compare={t_lead + 3u}
.param t_read={t_lead + 4u}

* The first run replays the previous bit from a settled reset, with no offset, and gives the
* level of ota_out that its integration left at t_read. Every later run starts from there.
.param offset=0
.param ota_start=0.6
.param rst_before=1
.param code_before={earlier_code}
.param code_applied={earlier_code}
.param code_trial={previous_trial_code}

* SUPPLIES
vdd vdd_src 0 {vdd}
vmeas_vdd vdd_src vdd 0
vbench bench 0 {vdd}

* BENCH CURRENT
ibias bench ibias_src 5u
vmeas_ibias ibias_src ibias 0
rbias_src ibias bench 10meg
cbias_src ibias bench 0.5p

* REFERENCE AND INPUT THROUGH 1 KOHM
vref vref_src 0 0.6
rref vref_src vref 1k
vinp inp_src 0 0.6
rinp inp_src inp 1k

* CLOCK, ENABLE AND TRIM ENABLE, HELD HIGH
vclk clk_src 0 0
xclk clk_src 0 0 bench bench clk sky130_fd_sc_hd__inv_1
ven en_src 0 {vdd}
ren en_src en 1k
vtrim trim_src 0 {vdd}
rtrim trim_src trim_en 1k

* CONTROL LINES IN CALIBRATION, HALF UNIT IN
ven_bias l_en_bias 0 {vdd}
vcal l_cal 0 {vdd}
vhalf l_half 0 {vdd}
vdone l_done 0 0
vrst l_rst 0 pwl(0 {vdd*rst_before} {t_apply} {vdd*rst_before} {t_apply + t_edge} {vdd}
+ {t_integrate} {vdd} {t_integrate + t_edge} 0)
vlclk l_lclk 0 pwl(0 0 {t_compare} 0 {t_compare + t_edge} {vdd} {t_read} {vdd} {t_read + t_edge} 0)

* CODE LINES
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}
vcode0 l_code0 0 pwl(0 {vdd*bit(code_before, 0)} {t_apply} {vdd*bit(code_before, 0)}
+ {t_apply + t_edge} {vdd*bit(code_applied, 0)} {t_trial} {vdd*bit(code_applied, 0)}
+ {t_trial + t_edge} {vdd*bit(code_trial, 0)})
vcode1 l_code1 0 pwl(0 {vdd*bit(code_before, 1)} {t_apply} {vdd*bit(code_before, 1)}
+ {t_apply + t_edge} {vdd*bit(code_applied, 1)} {t_trial} {vdd*bit(code_applied, 1)}
+ {t_trial + t_edge} {vdd*bit(code_trial, 1)})
vcode2 l_code2 0 pwl(0 {vdd*bit(code_before, 2)} {t_apply} {vdd*bit(code_before, 2)}
+ {t_apply + t_edge} {vdd*bit(code_applied, 2)} {t_trial} {vdd*bit(code_applied, 2)}
+ {t_trial + t_edge} {vdd*bit(code_trial, 2)})
vcode3 l_code3 0 pwl(0 {vdd*bit(code_before, 3)} {t_apply} {vdd*bit(code_before, 3)}
+ {t_apply + t_edge} {vdd*bit(code_applied, 3)} {t_trial} {vdd*bit(code_applied, 3)}
+ {t_trial + t_edge} {vdd*bit(code_trial, 3)})
vcode4 l_code4 0 pwl(0 {vdd*bit(code_before, 4)} {t_apply} {vdd*bit(code_before, 4)}
+ {t_apply + t_edge} {vdd*bit(code_applied, 4)} {t_trial} {vdd*bit(code_applied, 4)}
+ {t_trial + t_edge} {vdd*bit(code_trial, 4)})
vcode5 l_code5 0 pwl(0 {vdd*bit(code_before, 5)} {t_apply} {vdd*bit(code_before, 5)}
+ {t_apply + t_edge} {vdd*bit(code_applied, 5)} {t_trial} {vdd*bit(code_applied, 5)}
+ {t_trial + t_edge} {vdd*bit(code_trial, 5)})

* LOAD AND CIRCUIT
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xdut vdd 0 inp out vref ibias clk en trim_en done
+ l_en_bias l_cal l_rst l_lclk l_half l_done l_code5 l_code4 l_code3 l_code2 l_code1 l_code0
+ ota_out drosa_held

.ic v(ota_out)={ota_start}

.options noopiter
.csparam vdd_level={vdd}
.csparam t_compare={t_compare}
.csparam t_read={t_read}
.csparam replay_bit={replay_bit}
.csparam previous_code={previous_code}
.csparam previous_trial_code={previous_trial_code}
.csparam trial_code={trial_code}
.csparam offset_centre={offset_centre}
.csparam offset_span={offset_span}
.csparam bisection_steps={bisection_steps}
.csparam fit_span={fit_span}

.control
save v(ota_out) v(vref) v(xdut.lclk) v(xdut.cmp_buf)
let half_vdd = vdd_level / 2
* Every vector that lives across runs is made before the first one.
let offsets = vector(bisection_steps)
let levels = vector(bisection_steps)
let decisions = vector(bisection_steps)
let stop = t_read + 1n
let lclk_from = t_compare - 10n
let low = offset_centre - offset_span
let high = offset_centre + offset_span
let middle = offset_centre
let step = 0
let high_cmp = 0
let offset_mv = 0
let level_mv = 0
let threshold = 0

* PREVIOUS BIT
* Every run takes the time steps of the calibration deck. Bit 5 follows the settle phase,
* whose reset holds ota_out at vref, so it needs no previous bit.
if replay_bit < 5
  tran 10n $&stop 0 $&decide_step
  meas tran start_level find v(ota_out) at=$&t_read
  meas tran previous_cmp find v(xdut.cmp_buf) at=$&t_read
  let previous_decision = previous_cmp gt half_vdd
  echo "previous_decision $&previous_decision"
  alterparam ota_start = $&start_level
end
alterparam rst_before = 0
alterparam code_before = $&previous_trial_code
alterparam code_applied = $&previous_code
alterparam code_trial = $&trial_code
if replay_bit = 5
  alterparam rst_before = 1
end

* BISECTION OF THE SERIES OFFSET
* cmp high clears the trial bit, so a run that sets it puts the threshold below its offset.
while step < bisection_steps
  let middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran 10n $&stop 0 $&decide_step
  meas tran lclk_edge when v(xdut.lclk)=half_vdd rise=1 from=$&lclk_from
  let level_time = lclk_edge - 5e-9
  meas tran level_out find v(ota_out) at=$&level_time
  meas tran level_ref find v(vref) at=$&level_time
  meas tran decision find v(xdut.cmp_buf) at=$&t_read
  let offsets[step] = middle
  let levels[step] = level_out - level_ref
  let decisions[step] = decision gt half_vdd
  let offset_mv = middle * 1e3
  let level_mv = levels[step] * 1e3
  let high_cmp = decisions[step]
  echo "bisection $&step $&offset_mv $&level_mv $&high_cmp"
  if high_cmp > 0.5
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let threshold = (low + high) / 2

* LEVEL AND GAIN AT THE THRESHOLD
* A straight line through the runs within fit_span of the threshold.
let near = abs(offsets - threshold) le fit_span
let count = mean(near) * bisection_steps
let sum_x = mean(near * (offsets - threshold)) * bisection_steps
let sum_y = mean(near * levels) * bisection_steps
let sum_xx = mean(near * (offsets - threshold) * (offsets - threshold)) * bisection_steps
let sum_xy = mean(near * (offsets - threshold) * levels) * bisection_steps
let gain = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x)
let level_at_threshold = (sum_y - gain * sum_x) / count
let threshold_offset = threshold * 1e3
let threshold_level = level_at_threshold * 1e3
echo "threshold_offset_mv = $&threshold_offset"
echo "threshold_level_mv = $&threshold_level"
echo "integration_gain = $&gain"
echo "fit_points = $&count"

* THRESHOLD SHIFTS
set altshow
show m : delvto > devices_threshold.txt
.endc
.end
