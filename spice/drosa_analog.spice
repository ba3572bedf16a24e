.subckt drosa_analog vdd vss inp out vref ibias en_bias cal rst lclk half
+ code0 code1 code2 code3 code4 code5 cmp

xbias vdd vss ibias en_bias vg vbp vbpc vbn vbnc vdac drosa_bias

xcore vdd vss inp_int inn_int ota_out vg vbp vbpc vbn vbnc vdac
+ code0 code1 code2 code3 code4 code5 half drosa_core

xswitches vdd vss cal rst inp vref inp_int inn_int ota_out out drosa_switches

xlatch vdd vss ota_out vref lclk cmp drosa_latch

.ends drosa_analog
