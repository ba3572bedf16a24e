* DROSA input-referred noise of the follower, 100 Hz to 100 kHz

.include $ROOT/spice/drosa_analog.spice

vdd vdd 0 {vdd}

* BENCH CURRENT, 10 MOHM AND 0.5 PF
ibias vdd ibias 5u
rbias_src ibias vdd 10meg
cbias_src ibias vdd 0.5p

* REFERENCE AND SIGNAL THROUGH 1 KOHM
vref vref_src 0 0.6
rref vref_src vref 1k
vinp inp_src 0 dc 0.6 ac 1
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
noise v(out) vinp dec 40 100 100k
setplot noise2
let noise = inoise_total * 1e6
echo "noise_uvrms = $&noise"
.endc
.end
