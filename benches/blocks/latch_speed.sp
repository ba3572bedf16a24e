drosa_latch resolution time and hold

.include $ROOT/benches/tolerances.spice

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 1u 1n 1n 1u 4u)
xck ck vss vss vdd vdd lclk sky130_fd_sc_hd__buf_2

* INPUTS
* ota_out stands for the OTA output node: 1 Mohm and 300 fF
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
save v(lclk) v(cmp)

* Vectors made after a tran belong to its plot and are gone after the next one,
* so everything that lives across runs is made here.
let vhalf = @vdd[dc]/2
let threshold = vector(2)
let side = 0
let lo = 0
let hi = 0
let mid = 0
let step = 0
let presets = vector(6)
let sides = vector(6)
let overdrives = vector(6)
let presets[0] = -0.02
let sides[0] = 0
let overdrives[0] = 1e-3
let presets[1] = 0.02
let sides[1] = 1
let overdrives[1] = -1e-3
let presets[2] = -0.02
let sides[2] = 0
let overdrives[2] = 1e-4
let presets[3] = 0.02
let sides[3] = 1
let overdrives[3] = -1e-4
let presets[4] = 0.02
let sides[4] = 1
let overdrives[4] = 0.1 - 0.6
let presets[5] = -0.02
let sides[5] = 0
let overdrives[5] = 2*vhalf - 0.1 - 0.6
let delays = vector(6)
let errors = 0
let case = 0
let pre = 0
let level = 0
let want = 0

* THRESHOLD FROM EACH PRIOR DECISION
* The evaluation at 1 us sets cmp with a 20 mV input of one sign, and the one at 5 us,
* 2.8 us after the input steps to the trial level, is read.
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
  let threshold[side] = (lo + hi)/2
  let side = side + 1
end
let threshold_mv = 1000*(threshold[0] + threshold[1])/2
echo "threshold_mv = $&threshold_mv"

* STEPS FROM THE THRESHOLD
* Each case sets cmp the other way at 1 us and steps 1 mV or 0.1 mV past the threshold
* for the evaluation at 5 us, then holds through lclk falling at 6 us and up to 8.9 us.
* The last two cases put ota_out at 0.1 V and at vdd - 0.1 V.
* A wrong decision leaves the delay measure empty, which voids the run.
while case < 6
  let pre = presets[$&case]
  let level = threshold[sides[$&case]] + overdrives[$&case]
  let want = vhalf + vhalf*overdrives[$&case]/abs(overdrives[$&case])
  alter @vstep[pwl] = [ 0 $&pre 2.1u $&pre 2.2u $&level ]
  tran 1n 8.95u
  meas tran delay trig v(lclk) val=$&vhalf rise=1 td=4.5u targ v(cmp) val=$&vhalf cross=1 td=4.5u
  let delays[$&case] = delay
  foreach tsample 5.9e-6 6.1e-6 8.9e-6
    meas tran held find v(cmp) at=$tsample
    if abs(held - want) > vhalf
      let errors = errors + 1
    end
  end
  let case = case + 1
end

let delay_1mv_rise = 1e9*delays[0]
let delay_1mv_fall = 1e9*delays[1]
let delay_0p1mv_rise = 1e9*delays[2]
let delay_0p1mv_fall = 1e9*delays[3]
echo "delay_1mv_rise_ns = $&delay_1mv_rise"
echo "delay_1mv_fall_ns = $&delay_1mv_fall"
echo "delay_0p1mv_rise_ns = $&delay_0p1mv_rise"
echo "delay_0p1mv_fall_ns = $&delay_0p1mv_fall"
echo "hold_errors = $&errors"
.endc
.end
