* DROSA folded branches, saturation margin of every device at 0.35, 0.6 and 0.85 V in

.param inp_dc=0.6 inp_ac=0 inp_amplitude=0 inp_frequency=0

vdd vdd 0 {vdd}

* BENCH SOURCES AND BLOCKS IN FOLLOWER MODE, CODE 32
* The blocks sit at the top level, so the device paths below name the schematic's devices.
.include $ROOT/benches/bench_sources.spice
.include $ROOT/benches/follower_lines.spice
.include $ROOT/benches/follower_blocks.spice

.control
set num_threads=1

* DEVICE VOLTAGES FROM THE MODEL
* The model reports vds and vdsat of a pfet from source to drain, positive like those of an
* nfet, so the margin is taken without abs and a device with source and drain swapped reads
* negative.
save v(inp_src) v(ota_out)
save @m.xcore.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.x1.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.x1.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.x1.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xcore.x1.xm6.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.x1.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xcore.x1.xm7.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.x1.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xcore.x1.xm8.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.x1.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xcore.x1.xm9.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.x1.xm10.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.x1.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.x1.xm11.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.x1.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.x1.xm12.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.x1.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.x1.xm13.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.x1.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* ONE OPERATING POINT AN INPUT
dc vinp 0.35 0.85 0.25

* MARGIN OF EACH DEVICE, ONE VALUE AN INPUT
let xm1 = @m.xcore.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xm2 = @m.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xm3 = @m.xcore.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xm4 = @m.xcore.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xm5 = @m.xcore.x1.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.x1.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xm6 = @m.xcore.x1.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.x1.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let xm7 = @m.xcore.x1.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.x1.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let xm8 = @m.xcore.x1.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.x1.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let xm9 = @m.xcore.x1.xm9.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.x1.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let xm10 = @m.xcore.x1.xm10.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.x1.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xm11 = @m.xcore.x1.xm11.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.x1.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xm12 = @m.xcore.x1.xm12.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.x1.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xm13 = @m.xcore.x1.xm13.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.x1.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* WORST OVER THE INPUTS, EACH DEVICE
let margin_xm1 = vecmin(xm1) * 1e3
let margin_xm2 = vecmin(xm2) * 1e3
let margin_xm3 = vecmin(xm3) * 1e3
let margin_xm4 = vecmin(xm4) * 1e3
let margin_xm5 = vecmin(xm5) * 1e3
let margin_xm6 = vecmin(xm6) * 1e3
let margin_xm7 = vecmin(xm7) * 1e3
let margin_xm8 = vecmin(xm8) * 1e3
let margin_xm9 = vecmin(xm9) * 1e3
let margin_xm10 = vecmin(xm10) * 1e3
let margin_xm11 = vecmin(xm11) * 1e3
let margin_xm12 = vecmin(xm12) * 1e3
let margin_xm13 = vecmin(xm13) * 1e3
echo "margin_xm1_mv = $&margin_xm1"
echo "margin_xm2_mv = $&margin_xm2"
echo "margin_xm3_mv = $&margin_xm3"
echo "margin_xm4_mv = $&margin_xm4"
echo "margin_xm5_mv = $&margin_xm5"
echo "margin_xm6_mv = $&margin_xm6"
echo "margin_xm7_mv = $&margin_xm7"
echo "margin_xm8_mv = $&margin_xm8"
echo "margin_xm9_mv = $&margin_xm9"
echo "margin_xm10_mv = $&margin_xm10"
echo "margin_xm11_mv = $&margin_xm11"
echo "margin_xm12_mv = $&margin_xm12"
echo "margin_xm13_mv = $&margin_xm13"

* WORST DEVICE AT EACH INPUT, THEN OVERALL
let lowest = xm1
let lowest = lowest + (xm2 - lowest) * (xm2 lt lowest)
let lowest = lowest + (xm3 - lowest) * (xm3 lt lowest)
let lowest = lowest + (xm4 - lowest) * (xm4 lt lowest)
let lowest = lowest + (xm5 - lowest) * (xm5 lt lowest)
let lowest = lowest + (xm6 - lowest) * (xm6 lt lowest)
let lowest = lowest + (xm7 - lowest) * (xm7 lt lowest)
let lowest = lowest + (xm8 - lowest) * (xm8 lt lowest)
let lowest = lowest + (xm9 - lowest) * (xm9 lt lowest)
let lowest = lowest + (xm10 - lowest) * (xm10 lt lowest)
let lowest = lowest + (xm11 - lowest) * (xm11 lt lowest)
let lowest = lowest + (xm12 - lowest) * (xm12 lt lowest)
let lowest = lowest + (xm13 - lowest) * (xm13 lt lowest)
let margin = vecmin(lowest)
let worst_input = vecmax(v(inp_src) * (lowest eq margin))
let margin_mv = margin * 1e3
echo "margin_mv = $&margin_mv"
echo "margin_input_v = $&worst_input"

* OUTPUT AT THE THREE INPUTS, FOR THE RECORD
let out_low = v(ota_out)[0]
let out_mid = v(ota_out)[1]
let out_high = v(ota_out)[2]
echo "ota_out_035_v = $&out_low"
echo "ota_out_060_v = $&out_mid"
echo "ota_out_085_v = $&out_high"
.endc
.end
