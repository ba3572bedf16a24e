* DROSA whole circuit with the controller held: offset against code, half step, noise, threshold shifts

.include $ROOT/spice/drosa_analog.spice
.include drosa_held.spice
.include $ROOT/benches/tolerances.spice

* The model bench writes sweep_codes.spice, a control block that lists the codes to force
* (sweep_codes) and the code at which the drift is taken (drift_code, -1 for none).
.include sweep_codes.spice

* The top level repeats the calibration deck's instances in its order (xclk, xload, xdut),
* so that every kit device takes the same mismatch draw as in the calibration run.

* SUPPLIES
vdd vdd_src 0 {vdd}
vmeas_vdd vdd_src vdd 0
vbench bench 0 {vdd}

* BENCH CURRENT
ibias bench ibias_src 5u
vmeas_ibias ibias_src ibias 0
rbias_src ibias bench 10meg
cbias_src ibias bench 0.5p

* REFERENCE AND INPUT THROUGH 1 KOHM
vref vref_src 0 0.6
rref vref_src vref 1k
vinp inp_src 0 dc 0.6 ac 1
rinp inp_src inp 1k

* CLOCK, ENABLE AND TRIM ENABLE, HELD HIGH
vclk clk_src 0 0
xclk clk_src 0 0 bench bench clk sky130_fd_sc_hd__inv_1
ven en_src 0 {vdd}
ren en_src en 1k
vtrim trim_src 0 {vdd}
rtrim trim_src trim_en 1k

* CONTROL LINES IN FOLLOWER MODE, CODE 32
ven_bias l_en_bias 0 {vdd}
vcal l_cal 0 0
vrst l_rst 0 0
vlclk l_lclk 0 0
vhalf l_half 0 0
vdone l_done 0 {vdd}
vcode5 l_code5 0 {vdd}
vcode4 l_code4 0 0
vcode3 l_code3 0 0
vcode2 l_code2 0 0
vcode1 l_code1 0 0
vcode0 l_code0 0 0

* LOAD AND CIRCUIT
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xdut vdd 0 inp out vref ibias clk en trim_en done
+ l_en_bias l_cal l_rst l_lclk l_half l_done l_code5 l_code4 l_code3 l_code2 l_code1 l_code0
+ ota_out drosa_held

.csparam vdd_level={vdd}

* Every operating point of this circuit ends in gmin stepping, even a small step from the
* last solution, so the first Newton attempt is skipped to save about 40% of the time.
.options noopiter

.control
set altshow
* Every vector that lives across analyses is made before the first one.
let offset_out = 0
let offset_in = 0
let level = 0

* INPUT-REFERRED NOISE AT CODE 32
* The spectrum's plot is named noise1 only while no other analysis has run.
noise v(out) vinp dec 20 1k 10meg
setplot noise1
wrdata noise_input.txt inoise_spectrum

* THRESHOLD SHIFTS AT CODE 32
op
show m : delvto gm gmbs w l m > devices_model.txt
listing logical > netlist_model.txt

* OFFSET AT EACH CODE, HALF UNIT OUT AND IN
* The model fits the DAC's transfer to the codes of its first run, and takes each decision
* of its predicted search from the codes that it lists later. Each point costs about 1 s on
* the extracted core, where a dc sweep over all 64 codes took 110 s.
foreach code $sweep_codes
  foreach k 0 1 2 3 4 5
    let level = vdd_level * (floor($code / 2^$k) - 2 * floor($code / 2^($k + 1)))
    alter vcode$k dc = $&level
  end
  op
  let offset_out = (v(out) - v(inp)) * 1e3
  alter vhalf dc = $&vdd_level
  op
  let offset_in = (v(out) - v(inp)) * 1e3
  alter vhalf dc = 0
  echo "offset_mv $code $&offset_out $&offset_in"
end

* DRIFT AT THE HELD CODE, 0 AND 70 C
if drift_code ge 0
  foreach k 0 1 2 3 4 5
    let level = vdd_level * (floor(drift_code / 2^$k) - 2 * floor(drift_code / 2^($k + 1)))
    alter vcode$k dc = $&level
  end
  foreach temperature 0 70
    option temp=$temperature
    op
    let offset_out = (v(out) - v(inp)) * 1e3
    echo "drift_offset_mv $temperature $&offset_out"
  end
end
.endc
.end
