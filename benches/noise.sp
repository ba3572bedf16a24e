* DROSA input-referred noise of the follower, 100 Hz to 100 kHz

.param inp_dc=0.6 inp_ac=1 inp_amplitude=0 inp_frequency=0

vdd vdd 0 {vdd}

.include $ROOT/benches/bench_sources.spice
.include $ROOT/benches/follower_lines.spice
.include $ROOT/benches/follower_blocks.spice

.control
set num_threads=1
noise v(out) vinp dec 40 100 100k
setplot noise2
let noise = inoise_total * 1e6
echo "noise_uvrms = $&noise"
.endc
.end
