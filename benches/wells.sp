* DROSA input wells against the pair source, follower swept from 0.35 to 0.85 V

.param inp_dc=0.6 inp_ac=0 inp_amplitude=0 inp_frequency=0

vdd vdd 0 {vdd}

.include $ROOT/benches/bench_sources.spice
.include $ROOT/benches/follower_lines.spice
.include $ROOT/benches/follower_blocks.spice

.control
set num_threads=1
save v(inp) v(xcore.x1_src) v(inp_int) v(inn_int)
dc vinp 0.35 0.85 0.005
set wr_singlescale
wrdata wells_sweep.txt v(xcore.x1_src) v(inp_int) v(inn_int)
.endc
.end
