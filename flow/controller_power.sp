Supply power of the routed sar_ctrl, kit cells, in the search and after done

.include $ROOT/build/flow/sar_ctrl_routed.spice

* SUPPLIES
* The controller has a supply of its own, so the bench drivers and loads stay out of its current.
vdd vdd 0 {vdd}
vctrl vdd_ctrl 0 {vdd}
vss vss 0 0

* BENCH INPUTS
* clk through a kit buffer with real edges, en 2.3 us after the start, and cmp from a
* pattern that gives the search both decisions.
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
xclk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_1
ven en_src 0 pwl(0 0 2.3u 0 2.302u {vdd})
xen en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_1
vtrim trim_src 0 {vdd}
xtrim trim_src vss vss vdd vdd trim_en sky130_fd_sc_hd__buf_1
vcmp cmp_src 0 pulse(0 {vdd} 3u 2n 2n 7.996u 16u)
xcmp cmp_src vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1

* CONTROLLER
xctrl clk en trim_en cmp en_bias cal rst lclk half done code5 code4 code3 code2 code1 code0
+ vdd_ctrl vss sar_ctrl_routed

* LOADS
* The kit buffers that drive the analog control lines in the whole circuit.
xl_en_bias en_bias vss vss vdd vdd l_en_bias sky130_fd_sc_hd__buf_1
xl_cal cal vss vss vdd vdd l_cal sky130_fd_sc_hd__buf_1
xl_rst rst vss vss vdd vdd l_rst sky130_fd_sc_hd__buf_1
xl_lclk lclk vss vss vdd vdd l_lclk sky130_fd_sc_hd__buf_1
xl_half half vss vss vdd vdd l_half sky130_fd_sc_hd__buf_1
xl_done done vss vss vdd vdd l_done sky130_fd_sc_hd__buf_2
xl_code0 code0 vss vss vdd vdd l_code0 sky130_fd_sc_hd__buf_1
xl_code1 code1 vss vss vdd vdd l_code1 sky130_fd_sc_hd__buf_1
xl_code2 code2 vss vss vdd vdd l_code2 sky130_fd_sc_hd__buf_1
xl_code3 code3 vss vss vdd vdd l_code3 sky130_fd_sc_hd__buf_1
xl_code4 code4 vss vss vdd vdd l_code4 sky130_fd_sc_hd__buf_1
xl_code5 code5 vss vss vdd vdd l_code5 sky130_fd_sc_hd__buf_1

.control
save i(vctrl) v(done)
let vhalf = @vctrl[dc]/2
tran 2n 46u

* The search runs from clock 10 to 34 after en, 12.5 to 35.5 us here, and done rises at
* 35.5 us. The clock runs on while en is low and after done.
meas tran done_at when v(done)=vhalf rise=1
meas tran current_search avg i(vctrl) from=14u to=34u
meas tran current_follow avg i(vctrl) from=38u to=46u
meas tran current_reset avg i(vctrl) from=0.2u to=2.2u
let search_uw = -current_search*@vctrl[dc]*1e6
let follow_uw = -current_follow*@vctrl[dc]*1e6
let reset_uw = -current_reset*@vctrl[dc]*1e6
let done_us = done_at*1e6
echo "done_us = $&done_us"
echo "search_uw = $&search_uw"
echo "follow_uw = $&follow_uw"
echo "reset_uw = $&reset_uw"
.endc
.end
