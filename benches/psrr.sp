* DROSA follower PSRR at 1 kHz

.param inp_dc=0.6 inp_ac=0 inp_amplitude=0 inp_frequency=0

vdd vdd 0 dc {vdd} ac 1

.include $ROOT/benches/bench_sources.spice
.include $ROOT/benches/follower_lines.spice
.include $ROOT/benches/follower_blocks.spice

.control
set num_threads=1
ac dec 20 100 100k
meas ac supply_gain find vdb(out) at=1k
let psrr = -supply_gain
echo "psrr_db = $&psrr"
.endc
.end
