* DROSA folded branches, saturation margin of every device at 0.35, 0.6 and 0.85 V in

.param inp_dc=0.6 inp_ac=0 inp_amplitude=0 inp_frequency=0

vdd vdd 0 {vdd}

* BENCH SOURCES AND BLOCKS IN FOLLOWER MODE, CODE 32
.include $ROOT/benches/bench_sources.spice
.include $ROOT/benches/follower_lines.spice
.include $ROOT/benches/follower_blocks.spice

.control
set num_threads=1

* DEVICE VOLTAGES AND OUTPUT AT EACH INPUT
* Magic numbers the extracted devices afresh with every layout edit, so the deck names
* none of them. It dumps vds and vdsat of every MOSFET and the netlist, and measure.op_audit
* finds the devices of the folded branches and the pair by their nets. altshow prints
* whole device names, which plain show cuts to 20 characters.
set altshow
dc vinp 0.35 0.35 0.1
show m : vds vdsat > op_audit_035.txt
let out = v(ota_out)
echo "ota_out_035_v = $&out"
dc vinp 0.6 0.6 0.1
show m : vds vdsat > op_audit_060.txt
let out = v(ota_out)
echo "ota_out_060_v = $&out"
dc vinp 0.85 0.85 0.1
show m : vds vdsat > op_audit_085.txt
let out = v(ota_out)
echo "ota_out_085_v = $&out"

* NETLIST AS SIMULATED
* ngspice cuts parameter and model lines longer than its buffer, with a warning in the
* log. Device lines are far shorter.
listing logical > op_audit_netlist.txt
.endc
.end
