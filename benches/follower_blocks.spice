* FOUR BLOCKS IN FOLLOWER MODE
* The blocks sit at the top level, not inside drosa_analog, so that probes such as
* v(xcore.x1.src) keep their names once drosa_core is extracted.
.include $ROOT/build/xschem/drosa_bias.spice
.include $ROOT/build/xschem/drosa_switches.spice
.include $ROOT/build/xschem/drosa_latch.spice

xbias vdd 0 ibias en_bias vg vbp vbpc vbn vbnc vdac drosa_bias
xcore vdd 0 inp_int inn_int ota_out vg vbp vbpc vbn vbnc vdac
+ code0 code1 code2 code3 code4 code5 half drosa_core
xswitches vdd 0 cal rst inp vref inp_int inn_int ota_out out drosa_switches
xlatch vdd 0 ota_out vref lclk cmp drosa_latch
