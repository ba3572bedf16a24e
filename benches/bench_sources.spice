* BENCH CURRENT, 10 MOHM AND 0.5 PF
ibias vdd ibias 5u
rbias_src ibias vdd 10meg
cbias_src ibias vdd 0.5p

* REFERENCE AND INPUT THROUGH 1 KOHM
* The deck sets inp_dc, inp_ac, inp_amplitude and inp_frequency.
vref vref_src 0 0.6
rref vref_src vref 1k
vinp inp_src 0 dc {inp_dc} ac {inp_ac} sin({inp_dc} {inp_amplitude} {inp_frequency})
rinp inp_src inp 1k

* LOADS
xcmp_load cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_1
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
