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
