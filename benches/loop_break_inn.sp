* DROSA follower loop gain, broken at the inn input of the core by double injection

.include $ROOT/build/xschem/drosa_bias.spice
.include $ROOT/build/xschem/drosa_switches.spice
.include $ROOT/build/xschem/drosa_latch.spice

.param inject_v=1 inject_i=0
.param inp_dc=0.6 inp_ac=0 inp_amplitude=0 inp_frequency=0

vdd vdd 0 {vdd}

.include $ROOT/benches/bench_sources.spice
.include $ROOT/benches/follower_lines.spice

* BLOCKS WITH THE BREAK
* The second placement of the break: between the feedback switch and the inn wells, which
* sit on the load side. Double injection should read the same loop as the break at ota_out.
xbias vdd 0 ibias en_bias vg vbp vbpc vbn vbnc vdac drosa_bias
xcore vdd 0 inp_int inn_core ota_out vg vbp vbpc vbn vbnc vdac
+ code0 code1 code2 code3 code4 code5 half drosa_core
vinject inn_core inn_int dc 0 ac {inject_v}
iinject 0 inn_int dc 0 ac {inject_i}
xswitches vdd 0 cal rst inp vref inp_int inn_int ota_out out drosa_switches
xlatch vdd 0 ota_out vref lclk cmp drosa_latch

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
