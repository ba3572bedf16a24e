drosa_latch input offset by bisection

.include $ROOT/benches/tolerances.spice

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 1u 1n 1n 1u 4u)
xck ck vss vss vdd vdd lclk sky130_fd_sc_hd__buf_2

* INPUTS
* ota_out stands for the OTA output node: 1 Mohm and 300 fF, so the kick holds through the decision
vrefsrc vref_src 0 0.6
rref vref_src vref 1k
vota ota_src 0 0.6
vstep ota_step ota_src pwl(0 0 1 0)
rout ota_step ota_out 1meg
cout ota_out vss 300f

* LATCH AND LOAD
x1 vdd vss ota_out vref lclk cmp drosa_latch
xload cmp vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(cmp)
let vhalf = @vdd[dc]/2

* BISECTION FROM EACH PRIOR DECISION
* The evaluation at 1 us sets cmp with a 20 mV input of one sign, and the one at 5 us,
* 2.8 us after the input steps to the trial level, is read.
let threshold = vector(2)
let side = 0
foreach preset -0.02 0.02
  let lo = -0.05
  let hi = 0.05
  let step = 0
  while step < 15
    let mid = (lo + hi)/2
    alter @vstep[pwl] = [ 0 $preset 2.1u $preset 2.2u $&mid ]
    tran 1n 5.95u
    meas tran decision find v(cmp) at=5.9u
    if decision > vhalf
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let threshold[side] = 1000*(lo + hi)/2
  let side = side + 1
end

let offset = (threshold[0] + threshold[1])/2
let hysteresis = threshold[0] - threshold[1]
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
