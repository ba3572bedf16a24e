* DROSA whole circuit with the controller held: offset against code, half step, noise, threshold shifts

.include $ROOT/spice/drosa_analog.spice
.include drosa_held.spice
.include $ROOT/benches/tolerances.spice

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

* INPUT-REFERRED NOISE AT CODE 32
* The spectrum's plot is named noise1 only while no other analysis has run.
noise v(out) vinp dec 20 1k 10meg
setplot noise1
wrdata noise_input.txt inoise_spectrum

* THRESHOLD SHIFTS AND OPERATING POINT AT CODE 32
op
show m : delvto gm gmbs w l m > devices_model.txt
listing logical > netlist_model.txt
let offset = (v(out) - v(inp)) * 1e3
echo "offset_mv code32 $&offset"

* HALF STEP AT CODE 32
alter vhalf dc = $&vdd_level
op
let offset = (v(out) - v(inp)) * 1e3
echo "offset_mv half $&offset"
alter vhalf dc = 0

* OFFSET AT CODE 0, AT EACH BIT ALONE AND AT CODES 31, 63 AND 21
* The bits add as currents in the folded nodes, which the cascodes hold still. The offset
* that a current gives bends by a few percent over the 64 mV range, because the pair's
* bulk transconductance follows its well, so codes 31 and 63 are taken too and code 21
* checks the fit. Each point costs about 1 s on the extracted core, where a sweep over all
* 64 codes took 110 s.
alter vcode5 dc = 0
op
let offset = (v(out) - v(inp)) * 1e3
echo "offset_mv code0 $&offset"
foreach line vcode0 vcode1 vcode2 vcode3 vcode4 vcode5
  alter $line dc = $&vdd_level
  op
  let offset = (v(out) - v(inp)) * 1e3
  echo "offset_mv $line $&offset"
  alter $line dc = 0
end
foreach line vcode0 vcode1 vcode2 vcode3 vcode4
  alter $line dc = $&vdd_level
end
op
let offset = (v(out) - v(inp)) * 1e3
echo "offset_mv code31 $&offset"
alter vcode5 dc = $&vdd_level
op
let offset = (v(out) - v(inp)) * 1e3
echo "offset_mv code63 $&offset"
alter vcode5 dc = 0
alter vcode3 dc = 0
alter vcode1 dc = 0
op
let offset = (v(out) - v(inp)) * 1e3
echo "offset_mv code21 $&offset"
.endc
.end
