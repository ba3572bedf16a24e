switch_cap: capacitance of drosa_switches on ota_out, inp_int and inn_int, and leakage into ota_out

vdd vdd 0 {vdd}

* MODE LINES
vcal cal_in 0 {vdd}
vrst rst_in 0 0
xcal cal_in vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xrst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_1
vss vss 0 0

* CAPACITANCE: EVERY NODE HELD BY ITS OWN SOURCE
vinp inp_src 0 0.6
rinp inp_src inp 1k
vvref vref_src 0 0.6
rvref vref_src vref 1k
vinpint inp_int 0 dc 0.6 ac 0
vinnint inn_int 0 dc 0.6 ac 0
vota ota_out 0 dc 0.6 ac 0
vout out 0 0.6
x1 vdd vss cal rst inp vref inp_int inn_int ota_out out drosa_switches

* LEAKAGE: CALIBRATION STATE, OUT HELD ONLY BY THE HOLD SWITCH
* i(vleak) is positive for current into ota_out. x2 has its own supply for the idle current.
vdd2 vdd2 0 {vdd}
vinp2 inp2_src 0 0.6
rinp2 inp2_src inp2 1k
vvref2 vref2_src 0 0.6
rvref2 vref2_src vref2 1k
vcal2 cal2 0 {vdd}
vrst2 rst2 0 0
vleak ota2 0 0.6
xload out2 vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
x2 vdd2 vss cal2 rst2 inp2 vref2 inp_int2 inn_int2 ota2 out2 drosa_switches

* OUT LEFT NEAR 0 V, AS WITHOUT THE HOLD SWITCH
vinp3 inp3_src 0 0.6
rinp3 inp3_src inp3 1k
vvref3 vref3_src 0 0.6
rvref3 vref3_src vref3 1k
vcal3 cal3 0 {vdd}
vrst3 rst3 0 0
vleak3 ota3 0 0.6
vout3 out3 0 0
x3 vdd vss cal3 rst3 inp3 vref3 inp_int3 inn_int3 ota3 out3 drosa_switches

.control
set num_threads=1
let f = 1e6
let w = 2*pi*f

* calibration, integrating: cal high, rst low
alter vota acmag = 1
ac lin 1 1meg 1meg
let c = -imag(i(vota))/w*1e15
echo "cap_ota_cal_ff = $&c"
alter vota acmag = 0
alter vinpint acmag = 1
ac lin 1 1meg 1meg
let c = -imag(i(vinpint))/w*1e15
echo "cap_inp_cal_ff = $&c"
alter vinpint acmag = 0
alter vinnint acmag = 1
ac lin 1 1meg 1meg
let c = -imag(i(vinnint))/w*1e15
echo "cap_inn_cal_ff = $&c"
alter vinnint acmag = 0

* follower: cal low, rst low
alter vcal dc = 0
alter vota acmag = 1
ac lin 1 1meg 1meg
let c = -imag(i(vota))/w*1e15
echo "cap_ota_follow_ff = $&c"
alter vota acmag = 0
alter vinpint acmag = 1
ac lin 1 1meg 1meg
let c = -imag(i(vinpint))/w*1e15
echo "cap_inp_follow_ff = $&c"
alter vinpint acmag = 0
alter vinnint acmag = 1
ac lin 1 1meg 1meg
let c = -imag(i(vinnint))/w*1e15
echo "cap_inn_follow_ff = $&c"

tran 10n 20u
let last = length(time) - 1
let leak = i(vleak)[last]*1e9
let leak_low = i(vleak3)[last]*1e9
let idd = -i(vdd2)[last]*1e9
let out_mv = v(out2)[last]*1e3
echo "leak_na = $&leak"
echo "leak_out_low_na = $&leak_low"
echo "out_held_mv = $&out_mv"
echo "idd_cal_na = $&idd"
.endc
.end
