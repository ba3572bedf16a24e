* DROSA input wells against the pair source, follower swept from 0.35 to 0.85 V

.include $ROOT/spice/drosa_analog.spice

vdd vdd 0 {vdd}

* BENCH CURRENT, 10 MOHM AND 0.5 PF
ibias vdd ibias 5u
rbias_src ibias vdd 10meg
cbias_src ibias vdd 0.5p

* REFERENCE AND SIGNAL THROUGH 1 KOHM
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

xdut vdd 0 inp out vref ibias en_bias cal rst lclk half
+ code0 code1 code2 code3 code4 code5 cmp drosa_analog
xcmp_load cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_1
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

.control
set num_threads=1
save v(inp) v(xdut.xcore.x1.src) v(xdut.inp_int) v(xdut.inn_int)
dc vinp 0.35 0.85 0.005
set wr_singlescale
wrdata wells_sweep.txt v(xdut.xcore.x1.src) v(xdut.inp_int) v(xdut.inn_int)
.endc
.end
