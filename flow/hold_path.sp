Shortest register-to-register path of the routed sar_ctrl, kit cells at the rail

* The path and its loads are typed from the routed controller of `make sar-flow`
* (report_checks -path_delay min and report_net on 6_final.odb with 6_final.spef, ff corner).
* Launch en_bias (dfrtp_1), through _118_ (nor2b_1, B_N on the capture Q), into state[0]
* (dfstp_1), both on the leaf clknet_1_0. Wire capacitance and the pins of the cells off
* the path are lumped at their drivers.

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND EN
* en releases both registers 3 ns ahead of the clock edge, as it does at power-up.
vclk clk_in 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
xclk_drive clk_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
ven en 0 pwl(0 0 1.5n 0 2n {vdd})

* CLOCK TREE
cclk clk 0 7.30f
xroot clk vss vss vdd vdd clknet_0 sky130_fd_sc_hd__clkbuf_16
cnet_0 clknet_0 0 4.21f
xleaf_0 clknet_0 vss vss vdd vdd leaf_0 sky130_fd_sc_hd__clkbuf_16
xleaf_1 clknet_0 vss vss vdd vdd leaf_1 sky130_fd_sc_hd__clkbuf_16
* leaf_0: 17.53 fF of wire and 11 more register clocks at 1.7 fF
cleaf_0 leaf_0 0 36.2f
* leaf_1: 12 clock pins and 15.58 fF of wire
cleaf_1 leaf_1 0 36.1f

* PATH
xlaunch leaf_0 vdd en vss vss vdd vdd en_bias sky130_fd_sc_hd__dfrtp_1
* en_bias: 2.32 fF of wire and the a22oi_1 and clkdlybuf4s50_1 inputs
cen_bias en_bias 0 6.5f
xgate en_bias state_0 vss vss vdd vdd next_0 sky130_fd_sc_hd__nor2b_1
cnext_0 next_0 0 0.92f
xcapture leaf_0 next_0 en vss vss vdd vdd state_0 sky130_fd_sc_hd__dfstp_1

* REPLICA FOR THE HOLD TIME
* A second dfstp_1 behind the same clock tree and gate, with its data edge moved by the
* bisection. Its hold time is that of another mismatch draw of the same cell.
xr_clk_drive clk_in vss vss vdd vdd r_clk sky130_fd_sc_hd__inv_2
cr_clk r_clk 0 7.30f
xr_root r_clk vss vss vdd vdd r_clknet_0 sky130_fd_sc_hd__clkbuf_16
cr_net_0 r_clknet_0 0 4.21f
xr_leaf_0 r_clknet_0 vss vss vdd vdd r_leaf_0 sky130_fd_sc_hd__clkbuf_16
xr_leaf_1 r_clknet_0 vss vss vdd vdd r_leaf_1 sky130_fd_sc_hd__clkbuf_16
cr_leaf_0 r_leaf_0 0 36.2f
cr_leaf_1 r_leaf_1 0 36.1f
vdata data_in 0 pwl(0 0 6n 0 6.1n {vdd})
xr_data data_in vss vss vdd vdd r_en_bias sky130_fd_sc_hd__buf_1
cr_en_bias r_en_bias 0 6.5f
xr_gate r_en_bias r_state_0 vss vss vdd vdd r_next_0 sky130_fd_sc_hd__nor2b_1
cr_next_0 r_next_0 0 0.92f
xr_capture r_leaf_0 r_next_0 en vss vss vdd vdd r_state_0 sky130_fd_sc_hd__dfstp_1

.control
option reltol=1e-4
save v(leaf_0) v(next_0) v(state_0) v(r_leaf_0) v(r_next_0) v(r_state_0)

* Vectors made before the first analysis live in the constant plot and outlast each run.
let supply = @vdd[dc]
let vhalf = supply/2
let path_ns = 0
let path_holds = 0
let hold_ns = 0
let early = 3.5n
let late = 8.5n
let mid = 0
let mid_end = 0
let step = 0

* SHORTEST PATH
tran 5p 12n
meas tran clock_at when v(leaf_0)=vhalf rise=1
meas tran data_at when v(next_0)=vhalf fall=1
meas tran path_end find v(state_0) at=11n
let path_ns = (data_at - clock_at)*1e9
let path_holds = path_end gt vhalf

* HOLD TIME OF THE REPLICA
* The data edge starts 1.5 ns before and 3.5 ns after the clock source, and the bisection
* keeps the earliest edge that the register still ignores.
while step < 14
  let mid = (early + late)/2
  let mid_end = mid + 0.1n
  alter @vdata[pwl] = [ 0 0 $&mid 0 $&mid_end $&supply ]
  tran 5p 12n
  meas tran kept find v(r_state_0) at=11n
  if kept gt vhalf
    let late = mid
  else
    let early = mid
  end
  let step = step + 1
end
let mid_end = late + 0.1n
alter @vdata[pwl] = [ 0 0 $&late 0 $&mid_end $&supply ]
tran 5p 12n
meas tran r_clock_at when v(r_leaf_0)=vhalf rise=1
meas tran r_data_at when v(r_next_0)=vhalf fall=1
let hold_ns = (r_data_at - r_clock_at)*1e9
let margin_ns = path_ns - hold_ns

* A bisection that ended at either side of its window found no hold time.
echo "path_ns = $&path_ns"
echo "path_holds = $&path_holds"
if early gt 3.6n and late lt 8.4n
  echo "hold_ns = $&hold_ns"
  echo "margin_ns = $&margin_ns"
end
.endc
.end
