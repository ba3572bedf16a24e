* DROSA follower THD: 0.5 Vpp at 10 kHz around 0.6 V into 2 pF

.param inp_dc=0.6 inp_ac=0 inp_amplitude=0.25 inp_frequency=10k

vdd vdd 0 {vdd}

.include $ROOT/benches/bench_sources.spice
.include $ROOT/benches/follower_lines.spice
.include $ROOT/benches/follower_blocks.spice

.control
set num_threads=1
save v(out)
tran 50n 300u 0 50n
linearize v(out)
wrdata follower_out.txt v(out)
.endc
.end
