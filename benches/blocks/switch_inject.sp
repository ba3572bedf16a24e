switch_inject: charge that the reset switch of drosa_switches leaves on ota_out when rst falls

vdd vdd 0 {vdd}
vss vss 0 0

* CONTROL THROUGH KIT BUFFERS
vcal cal_in 0 {vdd}
vrst rst_in 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
xcal cal_in vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xrst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_1

* BENCH SOURCES
vinp inp_src 0 0.6
rinp inp_src inp 1k
vvref vref_src 0 0.6
rvref vref_src vref 1k

* LOADS
* ota_out gets the rest of its 300 fF budget for the OTA and latch, and floats apart from the switch.
xcota ota_out vss sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
xcinp inp_int vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
xcinn inn_int vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
xcout out vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* TEST CHARGE FOR THE NODE CAPACITANCE
* 30 nA for 301 ns stands for the OTA output current and gives 9.03 fC.
itest 0 ota_out pwl(0 0 3u 0 3.001u 30n 3.301u 30n 3.302u 0)

x1 vdd vss cal rst inp vref inp_int inn_int ota_out out drosa_switches

.control
set num_threads=1
save v(ota_out) v(rst)
tran 1n 4u
meas tran v_before find v(ota_out) at=1.95u
meas tran v_after find v(ota_out) at=2.5u
meas tran v_test0 find v(ota_out) at=2.95u
meas tran v_test1 find v(ota_out) at=3.6u

* step, node capacitance, charge and its input error at gmb 30 uS over 1 us
let step = (v_after - v_before)*1e3
let cap = 9.03e-15/(v_test1 - v_test0)*1e15
let charge = step*1e-3*cap
let error = charge*1e-15/(30e-6*1e-6)*1e6
echo "reset_step_mv = $&step"
echo "ota_cap_ff = $&cap"
echo "injection_fc = $&charge"
echo "reset_error_uv = $&error"
.endc
.end
