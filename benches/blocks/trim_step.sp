drosa_core trim step and range in unity gain, codes 32, 31, 0, 63 and the half step

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
ibench vdd ibias 5u
rbench ibias 0 10Meg
cbench ibias 0 0.5p

* CODE SEQUENCE, 15 US A STEP: 32, 31, 0, 63, 32 WITH HALF HIGH
vhigh high 0 {vdd}
ren high en_bias 1k
vlow low 0 pwl(0 0 15u 0 15.001u {vdd} 30u {vdd} 30.001u 0 45u 0 45.001u {vdd} 60u {vdd} 60.001u 0)
vtop top 0 pwl(0 {vdd} 15u {vdd} 15.001u 0 45u 0 45.001u {vdd})
vhalfstep halfstep 0 pwl(0 0 60u 0 60.001u {vdd})
rcode0 low code0 1k
rcode1 low code1 1k
rcode2 low code2 1k
rcode3 low code3 1k
rcode4 low code4 1k
rcode5 top code5 1k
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
option method=gear
save v(ota_out) v(inp_int)
tran 20n 75u
let offset = (v(ota_out) - v(inp_int))*1e3
meas tran code32 avg offset from=13u to=15u
meas tran code31 avg offset from=28u to=30u
meas tran code0 avg offset from=43u to=45u
meas tran code63 avg offset from=58u to=60u
meas tran code32_half avg offset from=73u to=75u
let step = code32 - code31
let step_ends = (code63 - code0)/63
let half_step = code32_half - code32
let range_up = code63 - code32
let range_down = code32 - code0
let range = range_up
if range_down < range_up
  let range = range_down
end
echo "offset_code0_mv = $&code0"
echo "offset_code31_mv = $&code31"
echo "offset_code32_mv = $&code32"
echo "offset_code63_mv = $&code63"
echo "trim_step_mv = $&step"
echo "trim_step_ends_mv = $&step_ends"
echo "trim_range_mv = $&range"
echo "half_step_mv = $&half_step"
.endc
.end
