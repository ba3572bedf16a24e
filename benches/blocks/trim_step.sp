drosa_core trim transfer in unity gain, every code from 0 to 63 and the half step

.csparam vdd_level={vdd}

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
ibench vdd ibias 5u
rbench ibias 0 10Meg
cbench ibias 0 0.5p

* CODE FROM ONE SWEPT LEVEL
* vcode is stepped through 0 to 63 and each bit source takes one bit of that level.
* The 0.25 offset keeps floor() clear of rounding on the sweep points.
vhigh high 0 {vdd}
ren high en_bias 1k
vcode code 0 0
bbit0 bit0 0 v = {vdd}*(floor(v(code) + 0.25) - 2*floor((v(code) + 0.25)/2))
bbit1 bit1 0 v = {vdd}*(floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
bbit2 bit2 0 v = {vdd}*(floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
bbit3 bit3 0 v = {vdd}*(floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))
bbit4 bit4 0 v = {vdd}*(floor((v(code) + 0.25)/16) - 2*floor((v(code) + 0.25)/32))
bbit5 bit5 0 v = {vdd}*(floor((v(code) + 0.25)/32) - 2*floor((v(code) + 0.25)/64))
vhalfstep halfstep 0 0
rcode0 bit0 code0 1k
rcode1 bit1 code1 1k
rcode2 bit2 code2 1k
rcode3 bit3 code3 1k
rcode4 bit4 code4 1k
rcode5 bit5 code5 1k
rhalf halfstep half 1k

* BLOCKS
xbias vdd 0 ibias en_bias vg vbp vbpc vbn vbnc vdac drosa_bias
xcore vdd 0 inp_int inn_int ota_out vg vbp vbpc vbn vbnc vdac code0 code1 code2 code3 code4 code5 half drosa_core

* UNITY GAIN: INPUT AND FEEDBACK SWITCHES, LOAD
vref refsource 0 0.6
rref refsource ref 1k
xrin ref inp_int 0 sky130_fd_pr__res_high_po W=1 L=14.6 mult=1 m=1
xrfb ota_out inn_int 0 sky130_fd_pr__res_high_po W=1 L=14.6 mult=1 m=1
xcout ota_out 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
xrload ota_out out 0 sky130_fd_pr__res_high_po W=1 L=5.1 mult=1 m=1
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

.control
set num_threads=1
save v(ota_out) v(inp_int)

* TRANSFER OVER ALL CODES
dc vcode 0 63 1
set transfer = $curplot
let offset = (v(ota_out) - v(inp_int))*1e3
let steps = offset[1,63] - offset[0,62]
let code0 = offset[0]
let code31 = offset[31]
let code32 = offset[32]
let code63 = offset[63]
let step = code32 - code31
let step_ends = (code63 - code0)/63
let range_up = code63 - code32
let range_down = code32 - code0
let range = range_up
if range_down < range_up
  let range = range_down
end
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let dnl_max = vecmax(abs(steps - step_ends))
let dnl_max_steps = dnl_max/step_ends

echo "offset_code0_mv = $&code0"
echo "offset_code31_mv = $&code31"
echo "offset_code32_mv = $&code32"
echo "offset_code63_mv = $&code63"
echo "trim_step_mv = $&step"
echo "trim_step_ends_mv = $&step_ends"
echo "trim_range_mv = $&range"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "dnl_max_mv = $&dnl_max"
echo "dnl_max_steps = $&dnl_max_steps"

* STEP AT EVERY TRANSITION
let low = 0
let high = 1
let value = 0
while low < 63
  let value = steps[low]
  echo "step_{$&low}_{$&high}_mv = $&value"
  let low = low + 1
  let high = high + 1
end

* HALF STEP AT CODE 32
alter vcode dc = 32
alter vhalfstep dc = $&vdd_level
op
let half_step = (v(ota_out) - v(inp_int))*1e3 - {$transfer}.code32
echo "half_step_mv = $&half_step"
.endc
.end
