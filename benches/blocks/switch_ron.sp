switch_ron: on-resistance of every switch of drosa_switches over 0.35 to 0.85 V

vdd vdd 0 {vdd}
vss vss 0 0
vsweep sweep 0 0.6
vfix fix 0 0.6

* FOLLOWER: INPUT, FEEDBACK AND LOAD
vcal1 cal1_in 0 0
vrst1 rst1_in 0 0
xcal1 cal1_in vss vss vdd vdd cal1 sky130_fd_sc_hd__buf_1
xrst1 rst1_in vss vss vdd vdd rst1 sky130_fd_sc_hd__buf_1
rinp1 sweep inp1 1k
rvref1 fix vref1 1k
vota1 ota1 sweep 0
iinp1 inp_int1 0 1u
iinn1 inn_int1 0 1u
iout1 out1 0 1u
x1 vdd vss cal1 rst1 inp1 vref1 inp_int1 inn_int1 ota1 out1 drosa_switches

* CALIBRATION WITH RESET: INPUT SHORT, REFERENCE, HOLD AND RESET
vcal2 cal2_in 0 {vdd}
vrst2 rst2_in 0 {vdd}
xcal2 cal2_in vss vss vdd vdd cal2 sky130_fd_sc_hd__buf_1
xrst2 rst2_in vss vss vdd vdd rst2 sky130_fd_sc_hd__buf_1
rinp2 fix inp2 1k
rvref2 sweep vref2 1k
iinp2 inp_int2 0 1u
iinn2 inn_int2 0 1u
iout2 out2 0 10n
iota2 ota2 0 10n
x2 vdd vss cal2 rst2 inp2 vref2 inp_int2 inn_int2 ota2 out2 drosa_switches

.control
set num_threads=1
dc vsweep 0.35 0.85 0.005
let input = vecmax((v(inp1) - v(inp_int1))/1u)/1k
let feedback = vecmax((v(ota1) - v(inn_int1))/1u)/1k
let load = vecmax((v(ota1) - v(out1))/1u)/1k
let short_in = vecmax((v(vref2) - v(inp_int2))/1u)/1k
let short_inn = vecmax((v(vref2) - v(inn_int2))/1u)/1k
let hold = vecmax((v(vref2) - v(out2))/10n)/1k
let reset = vecmax((v(vref2) - v(ota2))/10n)/1k
echo "ron_input_kohm = $&input"
echo "ron_feedback_kohm = $&feedback"
echo "ron_load_kohm = $&load"
echo "ron_short_inp_kohm = $&short_in"
echo "ron_reference_kohm = $&short_inn"
echo "ron_hold_kohm = $&hold"
echo "ron_reset_kohm = $&reset"
.endc
.end
