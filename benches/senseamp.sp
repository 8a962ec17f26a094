lovage sense amplifier: decision, delay, energy, offset and trim step
.include spice/gates.spice
.include spice/senseamp.spice

* vin is dl - dlb for the first sense pulse, vin2 and vin3 for the second and third
.param vin=0.08 vin2=0.08 vin3=-0.08 code=7 calon=0 tend=2.5n
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}

vdd vdd 0 {vdd}
vsa vsa 0 {vdd}

* data lines: the pulled side drops while sae is low, both return to vdd after each pulse
vpdl pdl 0 pwl(0 {vdd} 0.3n {vdd} 0.38n {vdd-max(0,-vin)} {tend+0.1n} {vdd-max(0,-vin)} {tend+0.18n} {vdd}
+ 3.3n {vdd} 3.38n {vdd-max(0,-vin2)} 5.6n {vdd-max(0,-vin2)} 5.68n {vdd}
+ 6.3n {vdd} 6.38n {vdd-max(0,-vin3)} 8.6n {vdd-max(0,-vin3)} 8.68n {vdd})
vpdlb pdlb 0 pwl(0 {vdd} 0.3n {vdd} 0.38n {vdd-max(0,vin)} {tend+0.1n} {vdd-max(0,vin)} {tend+0.18n} {vdd}
+ 3.3n {vdd} 3.38n {vdd-max(0,vin2)} 5.6n {vdd-max(0,vin2)} 5.68n {vdd}
+ 6.3n {vdd} 6.38n {vdd-max(0,vin3)} 8.6n {vdd-max(0,vin3)} 8.68n {vdd})
rdl pdl dl 1k
rdlb pdlb dlb 1k
cdl dl 0 40f
cdlb dlb 0 40f

* sense enable, held 1.5 ns as the control holds it past the output latch's set
vsaeb saeb 0 pwl(0 {vdd} 1.0n {vdd} 1.08n 0 {tend} 0 {tend+0.08n} {vdd}
+ 4.0n {vdd} 4.08n 0 5.5n 0 5.58n {vdd} 7.0n {vdd} 7.08n 0 8.5n 0 8.58n {vdd})
xsaedrv saeb sae vdd 0 lovage_inv_2

* static trim and cal levels through 2x inverters
vt0 trimb0 0 {vdd*(1-b0)}
vt1 trimb1 0 {vdd*(1-b1)}
vt2 trimb2 0 {vdd*(1-b2)}
vt3 trimb3 0 {vdd*(1-b3)}
vcal calb 0 {vdd*(1-calon)}
xt0 trimb0 trim0 vdd 0 lovage_inv_2
xt1 trimb1 trim1 vdd 0 lovage_inv_2
xt2 trimb2 trim2 vdd 0 lovage_inv_2
xt3 trimb3 trim3 vdd 0 lovage_inv_2
xcal calb cal vdd 0 lovage_inv_2

xsa dl dlb sae cal trim0 trim1 trim2 trim3 dout vsa 0 lovage_senseamp

* next stage
xload dout load vdd 0 lovage_inv_4
cdout dout 0 15f

.ic v(xsa.q)=0 v(xsa.qb)={vdd}

.control
save v(dout) v(sae) v(vdd) i(vsa) v(xsa.q)
let failures = 0

* three reads at mid-code: 1 from 0, 1 again, then 0
alterparam code = 7
alterparam vin = 0.08
alterparam tend = 2.5n
reset
tran 5p 9.5n
let half = v(vdd)[0] / 2
set half = "$&half"
let rise_s = -1
let fall_s = -1
let charge_c = 1
let dout_first_v = -1
let dout_last_v = -1
meas tran rise_s trig v(sae) val=$half rise=1 targ v(dout) val=$half rise=1
meas tran fall_s trig v(sae) val=$half rise=3 targ v(dout) val=$half fall=1
meas tran charge_c integ i(vsa) from=3.9n to=6.9n
let q_up = -1
let q_down = -1
let sae_down_first = -1
let sae_down_last = -1
meas tran q_up when v(xsa.q)=$half rise=1
meas tran q_down when v(xsa.q)=$half fall=1
meas tran sae_down_first when v(sae)=$half fall=1
meas tran sae_down_last when v(sae)=$half fall=3
meas tran dout_first_v find v(dout) at=3.5n
meas tran dout_last_v find v(dout) at=8.9n
let bad = (rise_s lt 0) + (fall_s lt 0) + (charge_c gt 0) + (dout_first_v lt -0.5) + (dout_last_v lt -0.5)
let bad = bad + (q_up lt 0) + (q_down lt 0) + (sae_down_first lt 0) + (sae_down_last lt 0)
let margin_up = sae_down_first - q_up
let margin_down = sae_down_last - q_down
let margin = 1e9 * ((margin_up + margin_down) / 2 - abs(margin_up - margin_down) / 2)
set margin = "$&margin"
let energy = -charge_c * v(vdd)[0] * 1e12
let plus = dout_first_v gt half
let minus = dout_last_v gt half
set bad = "$&bad"
set trise = "$&rise_s"
set tfall = "$&fall_s"
set energy = "$&energy"
set plus = "$&plus"
set minus = "$&minus"
setplot const
destroy all
let failures = failures + $bad
if $bad = 0
  let tdout = 1e9 * (($trise + $tfall) / 2 + abs($trise - $tfall) / 2)
  let trise = 1e9 * $trise
  let tfall = 1e9 * $tfall
  echo "decision_plus = $plus"
  echo "decision_minus = $minus"
  echo "t_dout_ns = $&tdout"
  echo "t_rise_ns = $&trise"
  echo "t_fall_ns = $&tfall"
  echo "energy_pj = $energy"
  echo "q_set_to_sae_fall_ns = $margin"
end

* offset by bisection on dl - dlb; the first pulse stays on 2 ns so that
* small inputs resolve before the reset
alterparam tend = 3.0n
compose codes values 7 8 0 0 15 15
compose cals values 0 0 0 1 0 1
let offsets = vector(6)
let bracket = 0.08
let index = 0
while index < 6
  let low = -bracket
  let high = bracket
  let step = 0
  while step < 11
    let middle = (low + high) / 2
    let code = codes[index]
    let calon = cals[index]
    alterparam vin = $&middle
    alterparam code = $&code
    alterparam calon = $&calon
    reset
    tran 5p 3.3n
    let decision = v(dout)[length(v(dout)) - 1] - v(vdd)[0] / 2
    set decision = "$&decision"
    setplot const
    destroy all
    if $decision gt 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  * a search that never moved one end did not bracket the offset
  if (low eq -bracket) | (high eq bracket)
    let failures = failures + 1
  end
  let offsets[index] = 500 * (low + high)
  let index = index + 1
end

let mid = (offsets[0] + offsets[1]) / 2
let trimstep = (offsets[4] - offsets[2]) / 15
let above = offsets[4] - mid
let below = mid - offsets[2]
let trimrange = (above + below) / 2 - abs(above - below) / 2
let rangesteps = trimrange / trimstep
let calshift = (offsets[3] - offsets[2] + offsets[5] - offsets[4]) / 2
let code7 = offsets[0]
let code8 = offsets[1]
let code0 = offsets[2]
let code0cal = offsets[3]
let code15 = offsets[4]
let code15cal = offsets[5]
echo "offset_mv = $&mid"
echo "offset_code7_mv = $&code7"
echo "offset_code8_mv = $&code8"
echo "offset_code0_mv = $&code0"
echo "offset_code0_cal_mv = $&code0cal"
echo "offset_code15_mv = $&code15"
echo "offset_code15_cal_mv = $&code15cal"
echo "step_mv = $&trimstep"
echo "range_mv = $&trimrange"
echo "range_steps = $&rangesteps"
echo "cal_shift_mv = $&calshift"

* calibration cycles with dl = dlb at both ends of the code
alterparam vin = 0
alterparam calon = 1
foreach end 0 15
  alterparam code = $end
  reset
  tran 5p 3.3n
  let decision = v(dout)[length(v(dout)) - 1] gt v(vdd)[0] / 2
  set decision = "$&decision"
  setplot const
  destroy all
  echo "cal_dout_code$end = $decision"
end

* resolution time 1 mV above the code-8 offset
let vslow = code8 / 1000 + 0.001
alterparam vin = $&vslow
alterparam code = 8
alterparam calon = 0
reset
tran 5p 3.3n
let slow_s = -1
meas tran slow_s trig v(sae) val=$half rise=1 targ v(dout) val=$half rise=1
let slowbad = slow_s lt 0
let tslow = 1e9 * slow_s
set slowbad = "$&slowbad"
set tslow = "$&tslow"
setplot const
destroy all
let failures = failures + $slowbad
if $slowbad = 0
  echo "t_dout_1mv_ns = $tslow"
end
echo "failures = $&failures"
.endc
.end
