* DROSA integration gain of one bit at code 32: ota_out - vref after 1 us against input offset

.include $ROOT/build/xschem/drosa_bias.spice
.include $ROOT/build/xschem/drosa_switches.spice
.include $ROOT/build/xschem/drosa_latch.spice
.include $ROOT/benches/tolerances.spice

.param offset=0
.param inp_dc=0.6 inp_ac=0 inp_amplitude=0 inp_frequency=0

vdd vdd 0 {vdd}

.include $ROOT/benches/bench_sources.spice

* CALIBRATION STATE, CODE 32, HALF UNIT IN, LATCH IDLE
ven_bias en_bias 0 {vdd}
vcal cal 0 {vdd}
vhalf half 0 {vdd}
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vlclk lclk 0 0

* RST FALLS AT 2 US, THE LEVEL IS READ 1 US LATER
vrst_src rst_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1

* BLOCKS WITH A TEST OFFSET AT THE INP WELLS
xbias vdd 0 ibias en_bias vg vbp vbpc vbn vbnc vdac drosa_bias
xcore vdd 0 inp_core inn_int ota_out vg vbp vbpc vbn vbnc vdac
+ code0 code1 code2 code3 code4 code5 half drosa_core
voffset inp_core inp_int {offset}
xswitches vdd 0 cal rst inp vref inp_int inn_int ota_out out drosa_switches
xlatch vdd 0 ota_out vref lclk cmp drosa_latch

.csparam vdd_level={vdd}

* The two offsets sit near the one that the half unit cancels at code 32 on the nominal
* circuit, so ota_out ends within about 80 mV of vref. A level beyond 0.2 V would take the OTA
* out of its linear range, and then no gain is printed and the row fails.
.control
set num_threads=1
save v(ota_out) v(vref)
let offsets = vector(2)
let levels = vector(2)
let offsets[0] = 0.1e-3
let offsets[1] = 0.9e-3
let run = 0
while run < 2
  let middle = offsets[run]
  alterparam offset = $&middle
  reset
  tran 5n 3.05u 0 $&decide_step
  meas tran level_out find v(ota_out) at=3u
  meas tran level_ref find v(vref) at=3u
  let levels[run] = level_out - level_ref
  let level_mv = levels[run] * 1e3
  let offset_mv = middle * 1e3
  echo "integration $&offset_mv $&level_mv"
  let run = run + 1
end
let gain = (levels[1] - levels[0]) / (offsets[1] - offsets[0])
if abs(levels[0]) < 0.2 & abs(levels[1]) < 0.2
  echo "integration_gain = $&gain"
else
  echo "integration: ota_out left the linear range, no gain"
end
.endc
.end
