drosa_latch kickback, input capacitance and idle current

.include $ROOT/benches/tolerances.spice

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vidd vdd vdd_latch 0
vck ck 0 pulse(0 {vdd} 1u 1n 1n 1u 4u)
xck ck vss vss vdd vdd lclk sky130_fd_sc_hd__buf_2

* INPUTS
* ota_out stands for the OTA output node: 1 Mohm and 300 fF. Its time constant of 300 ns
* is long against the kick, so the kick reads as a step.
vrefsrc vref_src 0 0.6
rref vref_src vref 1k
vota ota_src 0 0.6
vstep ota_step ota_src pwl(0 5m 2.5u 5m 2.6u -5m)
rout ota_step ota_out 1meg
cout ota_out vss 300f
vpin ota_out ota_pin 0

* LATCH AND LOAD
x1 vdd_latch vss ota_pin vref lclk cmp drosa_latch
xload cmp vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(ota_out) v(vref) v(cmp) i(vidd) i(vpin)

* KICK AT LCLK EDGES
* Cycle at 1 us decides high (+5 mV), cycle at 5 us low (-5 mV).
tran 0.1n 7u
let kick_out = 0
let kick_ref = 0
foreach edge 1e-6 2e-6 5e-6 6e-6
  let tbefore = $edge - 10e-9
  let tafter = $edge + 30e-9
  meas tran out_before find v(ota_out) at=$&tbefore
  meas tran out_max max v(ota_out) from=$edge to=$&tafter
  meas tran out_min min v(ota_out) from=$edge to=$&tafter
  meas tran ref_before find v(vref) at=$&tbefore
  meas tran ref_max max v(vref) from=$edge to=$&tafter
  meas tran ref_min min v(vref) from=$edge to=$&tafter
  let kick_out = max(kick_out, max(out_max - out_before, out_before - out_min))
  let kick_ref = max(kick_ref, max(ref_max - ref_before, ref_before - ref_min))
end
let kick_out_mv = 1000*kick_out
let kick_vref_mv = 1000*kick_ref
echo "kick_out_mv = $&kick_out_mv"
echo "kick_vref_mv = $&kick_vref_mv"

* IDLE CURRENT
* After the decision at 1 us, and late in the precharge that follows.
meas tran idd_eval avg i(vidd) from=1.5u to=1.9u
meas tran idd_pre avg i(vidd) from=3.5u to=4.9u
let idd_eval_na = 1e9*idd_eval
let idd_precharge_na = 1e9*idd_pre
echo "idd_eval_na = $&idd_eval_na"
echo "idd_precharge_na = $&idd_precharge_na"

* INPUT CAPACITANCE
* ota_out is driven stiffly with a 20 mV ramp over 100 ns, once after the decision
* and once in precharge, and the charge into the pin is integrated.
alter rout = 1
alter @vstep[pwl] = [ 0 5m 1.5u 5m 1.6u 25m 2.5u 25m 2.6u 5m 3.5u 5m 3.6u 25m ]
tran 0.1n 4u
meas tran q_eval integ i(vpin) from=1.49u to=1.8u
meas tran q_pre integ i(vpin) from=3.49u to=3.8u
let cin_eval_ff = 1e15*q_eval/0.02
let cin_precharge_ff = 1e15*q_pre/0.02
let cin_ff = max(cin_eval_ff, cin_precharge_ff)
echo "cin_eval_ff = $&cin_eval_ff"
echo "cin_precharge_ff = $&cin_precharge_ff"
echo "cin_ff = $&cin_ff"
.endc
.end
