* DROSA decision threshold at code 32, with and without the rst edge

.include $ROOT/build/xschem/drosa_bias.spice
.include $ROOT/build/xschem/drosa_switches.spice
.include $ROOT/build/xschem/drosa_latch.spice
.include $ROOT/benches/tolerances.spice

.param offset=0
.param rst_level=1
.param t_lclk=3u
.param inp_dc=0.6 inp_ac=0 inp_amplitude=0 inp_frequency=0

vdd vdd 0 {vdd}

.include $ROOT/benches/bench_sources.spice

* CALIBRATION STATE, CODE 32, HALF UNIT IN
ven_bias en_bias 0 {vdd}
vcal cal 0 {vdd}
vhalf half 0 {vdd}
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* ONE BIT: RST FALLS AT 2 US, 1 US OF INTEGRATION, THEN LCLK
* Without the rst edge (rst_level 0) ota_out starts at vref from the initial condition, the
* reset switch never moves and lclk comes 1 us after the start, so the difference of the
* two thresholds is the reset switch's injection.
vrst_src rst_src 0 pwl(0 {rst_level * vdd} 2u {rst_level * vdd} 2.001u 0)
xrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
vlclk_src lclk_src 0 pwl(0 0 {t_lclk} 0 {t_lclk + 1n} {vdd} {t_lclk + 1u} {vdd} {t_lclk + 1.001u} 0)
xlclk lclk_src 0 0 vdd vdd lclk sky130_fd_sc_hd__buf_1

* BLOCKS WITH A TEST OFFSET AT THE INP WELLS
xbias vdd 0 ibias en_bias vg vbp vbpc vbn vbnc vdac drosa_bias
xcore vdd 0 inp_core inn_int ota_out vg vbp vbpc vbn vbnc vdac
+ code0 code1 code2 code3 code4 code5 half drosa_core
voffset inp_core inp_int {offset}
xswitches vdd 0 cal rst inp vref inp_int inn_int ota_out out drosa_switches
xlatch vdd 0 ota_out vref lclk cmp drosa_latch

.ic v(ota_out)=0.6
.csparam vdd_level={vdd}

.control
set num_threads=1
let half_vdd = vdd_level / 2
let results = vector(2)
let run = 0
while run < 2
  let rst_on = 1 - run
  let lclk_time = 1e-6 + 2e-6 * rst_on
  let read_time = lclk_time + 0.9e-6
  let stop_time = lclk_time + 0.95e-6
  alterparam rst_level = $&rst_on
  alterparam t_lclk = $&lclk_time
  echo "run $&run: rst_level $&rst_on, lclk at $&lclk_time s"
  let low = -0.03
  let high = 0.03
  let step = 0
  while step < 20
    let middle = (low + high) / 2
    alterparam offset = $&middle
    reset
    tran 5n $&stop_time 0 $&decide_step
    meas tran decision find v(cmp) at=$&read_time
    if decision > half_vdd
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let results[run] = (low + high) / 2 * 1e3
  let run = run + 1
end
let threshold_rst = results[0]
let threshold_quiet = results[1]
let rst_error = (threshold_rst - threshold_quiet) * 1e3
echo "threshold_rst_mv = $&threshold_rst"
echo "threshold_quiet_mv = $&threshold_quiet"
echo "rst_error_uv = $&rst_error"
.endc
.end
