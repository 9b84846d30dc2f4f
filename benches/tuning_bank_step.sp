tuning bank differential capacitance and Q at 900 MHz, 1.7 V peak, codes 0 15 16 17 31

.param code = 16
.param rail = 1.35
.include $ROOT/benches/coil.inc
.csparam carrier = {carrier}
.csparam coil = {coil_nominal}

* SUPPLIES AND CODE
* The rail is held at its value for -12 dBm, so no supply follows the corner.
vrail vrail 0 {rail}
vref_source vref_in 0 0.6
rref vref_in vref 10k
vrst rst_n 0 {rail}
vb4 b4 0 {rail * (floor(code / 16) - 2 * floor(code / 32))}
vb3 b3 0 {rail * (floor(code / 8) - 2 * floor(code / 16))}
vb2 b2 0 {rail * (floor(code / 4) - 2 * floor(code / 8))}
vb1 b1 0 {rail * (floor(code / 2) - 2 * floor(code / 4))}
vb0 b0 0 {rail * (code - 2 * floor(code / 2))}

* CARRIER
vp rf_p 0 sin(0 0.85 {carrier})
vn rf_n 0 sin(0 -0.85 {carrier})

xdut rf_p rf_n vrail 0 vref rst_n b4 b3 b2 b1 b0 tuning_bank

.option klu
.control
let omega = 2 * pi * carrier
* the tank that resonates with the nominal coil at the carrier
let tank_ff = 1e15 / (omega * omega * coil)
let caps = vector(5)
let qs = vector(5)
let index = 0

* 50 points a carrier period, 20 periods taken after 1 us
* The open plates pump up over the first microsecond, and the capacitance with them.
foreach value 0 15 16 17 31
  alterparam code = $value
  reset
  tran 22.2222222p 1022.222222n 1000n 22.2222222p
  linearize
  let last = length(time) - 2
  let phase = omega * time[0,last]
  let vd = v(rf_p)[0,last] - v(rf_n)[0,last]
  let id = (i(vn)[0,last] - i(vp)[0,last]) / 2
  let vs = mean(vd * sin(phase))
  let vc = mean(vd * cos(phase))
  let is = mean(id * sin(phase))
  let ic = mean(id * cos(phase))
  let real_y = (is * vs + ic * vc) / (vs * vs + vc * vc)
  let imag_y = (ic * vs - is * vc) / (vs * vs + vc * vc)
  let cap = 1e15 * imag_y / omega
  let q = imag_y / real_y
  let caps[$&index] = cap
  let qs[$&index] = q
  echo "code $value: cap $&cap fF, q $&q"
  let index = index + 1
end

let step_down = caps[2] - caps[1]
let step_up = caps[3] - caps[2]
let step_min = step_down
if step_up < step_down
  let step_min = step_up
end
let cap0 = caps[0]
let cap16 = caps[2]
let cap31 = caps[4]
let q0 = qs[0]
let q16 = qs[2]
let q31 = qs[4]
echo "cap0_ff = $&cap0"
echo "cap16_ff = $&cap16"
echo "cap31_ff = $&cap31"
echo "step_down_ff = $&step_down"
echo "step_up_ff = $&step_up"
echo "q0 = $&q0"
echo "q16 = $&q16"
echo "q31 = $&q31"
echo "tank_ff = $&tank_ff"
let step_pct = 100 * step_min / tank_ff
echo "step_pct = $&step_pct"
.endc
.end
