* DROSA whole circuit with the controller held: integration gain, reset error, latch threshold, drift

.include $ROOT/spice/drosa_analog.spice
.include drosa_held.spice
.include $ROOT/benches/tolerances.spice

* The model bench sets trial_code, the code that it predicts the search will hold, and
* next_code, one code away. The top level repeats the calibration deck's instances in its
* order (xclk, xload, xdut), so every kit device takes the same mismatch draw.

* TIMELINE
* Two integrations of 1 us from a reset, at trial_code and then next_code, give the gain
* from input offset to ota_out - vref and what is left at zero offset. From t_force the code
* is trial_code again and ota_out is driven through 300 kohm in steps of 2 mV from
* vref - 24 mV, and lclk fires once a step from t_ramp. The OTA stays on, as in a real
* compare, and shifts every step alike by its own current, so each level is read from the
* node. 300 kohm on about 300 fF leaves ota_out free during the latch's kick and settles
* each step in the 0.3 us between decisions.
.param t_settle=0.5u
.param t_integrate=1u
.param t_force={2*(t_settle + t_integrate) + 0.1u}
.param t_ramp={t_force + 1u}
.param t_period=0.4u
.param t_decide=0.1u
.param ramp_start=-0.024
.param ramp_step=0.002
.param ramp_steps=25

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
vrst l_rst 0 pwl(0 {vdd} {t_settle} {vdd} {t_settle + 1n} 0
+ {t_settle + t_integrate} 0 {t_settle + t_integrate + 1n} {vdd}
+ {2*t_settle + t_integrate} {vdd} {2*t_settle + t_integrate + 1n} 0)
vlclk l_lclk 0 pulse(0 {vdd} {t_ramp} 1n 1n {t_decide} {t_period})

* CODE LINES, TRIAL CODE, NEXT CODE, TRIAL CODE
.param t_next={t_settle + t_integrate + 0.1u}
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}
vcode0 l_code0 0 pwl(0 {vdd*bit(trial_code, 0)} {t_next} {vdd*bit(trial_code, 0)}
+ {t_next + 1n} {vdd*bit(next_code, 0)} {t_force} {vdd*bit(next_code, 0)} {t_force + 1n} {vdd*bit(trial_code, 0)})
vcode1 l_code1 0 pwl(0 {vdd*bit(trial_code, 1)} {t_next} {vdd*bit(trial_code, 1)}
+ {t_next + 1n} {vdd*bit(next_code, 1)} {t_force} {vdd*bit(next_code, 1)} {t_force + 1n} {vdd*bit(trial_code, 1)})
vcode2 l_code2 0 pwl(0 {vdd*bit(trial_code, 2)} {t_next} {vdd*bit(trial_code, 2)}
+ {t_next + 1n} {vdd*bit(next_code, 2)} {t_force} {vdd*bit(next_code, 2)} {t_force + 1n} {vdd*bit(trial_code, 2)})
vcode3 l_code3 0 pwl(0 {vdd*bit(trial_code, 3)} {t_next} {vdd*bit(trial_code, 3)}
+ {t_next + 1n} {vdd*bit(next_code, 3)} {t_force} {vdd*bit(next_code, 3)} {t_force + 1n} {vdd*bit(trial_code, 3)})
vcode4 l_code4 0 pwl(0 {vdd*bit(trial_code, 4)} {t_next} {vdd*bit(trial_code, 4)}
+ {t_next + 1n} {vdd*bit(next_code, 4)} {t_force} {vdd*bit(next_code, 4)} {t_force + 1n} {vdd*bit(trial_code, 4)})
vcode5 l_code5 0 pwl(0 {vdd*bit(trial_code, 5)} {t_next} {vdd*bit(trial_code, 5)}
+ {t_next + 1n} {vdd*bit(next_code, 5)} {t_force} {vdd*bit(next_code, 5)} {t_force + 1n} {vdd*bit(trial_code, 5)})

* FORCE ON OTA_OUT FOR THE LATCH
* Each step starts as lclk falls, 0.3 us ahead of the next decision.
bforce ota_out 0 i = (time > t_force ? 1/300k : 0) *
+ (v(ota_out) - v(vref) - ramp_start - ramp_step*floor(max(time - t_ramp + t_period - t_decide, 0)/t_period))

* LOAD AND CIRCUIT
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xdut vdd 0 inp out vref ibias clk en trim_en done
+ l_en_bias l_cal l_rst l_lclk l_half l_done l_code5 l_code4 l_code3 l_code2 l_code1 l_code0
+ ota_out drosa_held

.options noopiter
.csparam vdd_level={vdd}
.csparam t_settle={t_settle}
.csparam t_integrate={t_integrate}
.csparam t_ramp={t_ramp}
.csparam t_decide={t_decide}
.csparam t_period={t_period}
.csparam ramp_start={ramp_start}
.csparam ramp_step={ramp_step}
.csparam ramp_steps={ramp_steps}

.control
save v(ota_out) v(vref) v(xdut.cmp) v(out) v(inp)
let stop = t_ramp + ramp_steps * t_period
tran 5n $&stop 0 $&decide_step

* INTEGRATIONS
let end_trial = t_settle + t_integrate
let end_next = 2*(t_settle + t_integrate)
meas tran trial_out find v(ota_out) at=$&end_trial
meas tran trial_ref find v(vref) at=$&end_trial
meas tran next_out find v(ota_out) at=$&end_next
meas tran next_ref find v(vref) at=$&end_next
let trial_end = (trial_out - trial_ref) * 1e3
let next_end = (next_out - next_ref) * 1e3
echo "trial_end_mv = $&trial_end"
echo "next_end_mv = $&next_end"

* DECISIONS ALONG THE RAMP
let half_vdd = vdd_level / 2
let k = 0
while k < ramp_steps
  let level_time = t_ramp + k * t_period - 5n
  let read_time = t_ramp + k * t_period + t_decide - 10n
  meas tran decision find v(xdut.cmp) at=$&read_time
  meas tran forced find v(ota_out) at=$&level_time
  meas tran reference find v(vref) at=$&level_time
  let level = (forced - reference) * 1e3
  let high = decision gt half_vdd
  echo "ramp_decision $&k $&level $&high"
  let k = k + 1
end

* OFFSET AT TRIAL_CODE, 0 AND 70 C
* Follower mode with the half unit out, as in model_sweep.sp. The code lines and lclk take
* their levels at time zero, and the force is off there.
alter vcal dc = 0
alter vhalf dc = 0
alter @vrst[pwl] = [ 0 0 1 0 ]
foreach temperature 0 70
  option temp=$temperature
  op
  let offset = (v(out) - v(inp)) * 1e3
  echo "drift_offset_mv $temperature $&offset"
end
.endc
.end
