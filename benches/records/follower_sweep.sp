* DROSA follower THD against amplitude and frequency, around 0.6 V into 2 pF

.param inp_dc=0.6 inp_ac=0 inp_amplitude=0.25 inp_frequency=10k

* The run settles for 100 us and then holds two whole periods, as the follower deck does at
* 10 kHz. The time step is a fixed share of the period, so every frequency gets the same
* number of points a period.
.csparam stop_time={100u + 2/inp_frequency}
.csparam time_step={1/(2000*inp_frequency)}
.csparam amplitude={inp_amplitude}
.csparam frequency={inp_frequency}

vdd vdd 0 {vdd}

.include $ROOT/benches/bench_sources.spice
.include $ROOT/benches/follower_lines.spice
.include $ROOT/benches/follower_blocks.spice

.control
set num_threads=1
save v(out)
tran $&time_step $&stop_time 0 $&time_step
linearize v(out)
wrdata follower_out.txt v(out)
echo "$&amplitude $&frequency" > sweep_point.txt
.endc
.end
