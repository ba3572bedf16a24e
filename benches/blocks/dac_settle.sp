drosa trim DAC full-scale current after en_bias rises, and vdac after power-up

.param code_high=1

* SUPPLY AND BENCH CURRENT RISE TOGETHER FROM 1 TO 2 US
vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
ibench vdd ibias pwl(0 0 1u 0 2u 5u)
rbench ibias 0 10Meg
cbench ibias 0 0.5p

* EN_BIAS RISES AT 40 US, CODE 63 OR 0 FROM POWER-UP
venable enable 0 pwl(0 0 40u 0 40.001u {vdd})
ren enable en_bias 1k
vcode codelevel 0 pwl(0 0 1u 0 2u {vdd*code_high})
rcode0 codelevel code0 1k
rcode1 codelevel code1 1k
rcode2 codelevel code2 1k
rcode3 codelevel code3 1k
rcode4 codelevel code4 1k
rcode5 codelevel code5 1k
rhalf half 0 1k

* BLOCKS: DROSA_CORE OPENED AT THE FOLDED NODES FOR AMMETERS, WITH ITS WIRE LOADS
.include $ROOT/build/xschem/drosa_core.spice
xbias vdd 0 ibias en_bias vg vbp vbpc vbn vbnc vdac drosa_bias
xota vdd 0 inp_int inn_int ota_out vg vbp vbpc vbn vbnc fold_p fold_n drosa_ota
xdac vdd 0 vdac code0 code1 code2 code3 code4 code5 half dac_p dac_n drosa_trim_dac
vmeter_p dac_p fold_p 0
vmeter_n dac_n fold_n 0
cwire_p fold_p 0 15f
cwire_n fold_n 0 15f
cwire_out ota_out 0 10f
cwire_dac vdac 0 20f
cwell_p inp_int 0 100f
cwell_n inn_int 0 100f

* CALIBRATION STATE: INPUTS AT THE REFERENCE, OUTPUT HELD BY THE RESET SWITCH
vref refsource 0 pwl(0 0 1u 0 2u 0.6)
rref refsource ref 1k
xrinp ref inp_int 0 sky130_fd_pr__res_high_po W=1 L=14.6 mult=1 m=1
xrinn ref inn_int 0 sky130_fd_pr__res_high_po W=1 L=14.6 mult=1 m=1
xrreset ref ota_out 0 sky130_fd_pr__res_high_po W=1 L=5.1 mult=1 m=1
xcout ota_out 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1

.control
set num_threads=1
option method=gear
save v(vdac) i(vmeter_p) i(vmeter_n) i(vdd)

* CODE 63
tran 20n 100u
let dac = i(vmeter_n) - i(vmeter_p)
meas tran final_63 avg dac from=95u to=100u
meas tran idle_63 avg dac from=38u to=39u
meas tran compare_63 find dac at=52u
meas tran idd_idle avg i(vdd) from=38u to=39u
let idd_off_ua = -idd_idle*1e6
echo "idd_off_ua = $&idd_off_ua"
let idle_63_v = idle_63
let final_63_v = final_63
let compare_63_v = compare_63
set run_63 = $curplot

* CODE 0
alterparam code_high=0
reset
tran 20n 100u
let dac = i(vmeter_n) - i(vmeter_p)
meas tran final_0 avg dac from=95u to=100u
meas tran compare_0 find dac at=52u
set run_0 = $curplot

* ERRORS IN STEPS OF THE FINAL SCALE
let step = ({$run_63}.final_63_v - final_0)/63
let error_63 = ({$run_63}.compare_63_v - {$run_63}.final_63_v)/step
let error_0 = (compare_0 - final_0)/step
let step_na = step*1e9
echo "dac_step_na = $&step_na"
echo "dac_error_63_steps = $&error_63"
echo "dac_error_0_steps = $&error_0"

* VDAC AFTER POWER-UP, AGAINST THE IDLE CURRENT AT CODE 63
setplot $run_63
let idle_error = abs(dac - idle_63_v)/{$run_0}.step
meas tran settled when idle_error=0.1 fall=last from=2u to=39u
let powerup_us = (settled - 2e-6)*1e6
echo "vdac_powerup_us = $&powerup_us"
.endc
.end
