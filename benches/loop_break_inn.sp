* DROSA follower loop gain, broken at the inn input of the core by double injection

.include $ROOT/spice/drosa_analog.spice

.param inject_v=1 inject_i=0

vdd vdd 0 {vdd}

* BENCH CURRENT, 10 MOHM AND 0.5 PF
ibias vdd ibias 5u
rbias_src ibias vdd 10meg
cbias_src ibias vdd 0.5p

* REFERENCE AND INPUT THROUGH 1 KOHM
vref vref_src 0 0.6
rref vref_src vref 1k
vinp inp_src 0 0.6
rinp inp_src inp 1k

* FOLLOWER MODE, CODE 32
ven_bias en_bias 0 {vdd}
vcal cal 0 0
vrst rst 0 0
vlclk lclk 0 0
vhalf half 0 0
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* DROSA_ANALOG WITH THE BREAK
* The second placement of the break: between the feedback switch and the inn wells, which
* sit on the load side. Double injection should read the same loop as the break at ota_out.
xbias vdd 0 ibias en_bias vg vbp vbpc vbn vbnc vdac drosa_bias
xcore vdd 0 inp_int inn_core ota_out vg vbp vbpc vbn vbnc vdac
+ code0 code1 code2 code3 code4 code5 half drosa_core
vinject inn_core inn_int dc 0 ac {inject_v}
iinject 0 inn_int dc 0 ac {inject_i}
xswitches vdd 0 cal rst inp vref inp_int inn_int ota_out out drosa_switches
xlatch vdd 0 ota_out vref lclk cmp drosa_latch
xcmp_load cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_1
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

.control
set num_threads=1
op
echo "ota_out_v = $&v(ota_out)"
ac dec 40 1 1g
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 40 1 1g
set wr_singlescale
wrdata loop_injection.txt ac1.v(inn_int) ac1.v(inn_core) ac2.i(vinject)
.endc
.end
