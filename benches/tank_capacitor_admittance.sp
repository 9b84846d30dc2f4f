fixed tank differential admittance at 900 MHz, 1.7 V peak

.include $ROOT/benches/coil.inc
.csparam carrier = {carrier}

* REFERENCE AND CARRIER
vref_source vref_in 0 0.6
rref vref_in vref 10k
vp rf_p 0 sin(0 0.85 {carrier})
vn rf_n 0 sin(0 -0.85 {carrier})

xdut rf_p rf_n vref 0 tank_capacitor

* Gear integration, because under trapezoidal integration the gate nodes of the extracted
* cell rang by milliamperes (first drawn cell, ss_cold, 7.49 against 9.4 fF). At 200 points a
* period Gear's own damping adds about 0.0003 uS and takes 0.1% off the capacitance.
.option method=gear

.control
let omega = 2 * pi * carrier

* 200 points a carrier period, 20 periods taken after 4000
* The clamp lifts the gate node a little more every cycle, and its lowest point still rises by
* 20 to 30 mV each time the run is doubled. The conductance after 4000 periods is within 1% of
* its value after 18000, the capacitance within 0.15%.
tran 5.5555556p 4466.666667n 4444.444444n 5.5555556p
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
let cap_ff = 1e15 * imag_y / omega
let g_us = 1e6 * real_y
echo "cap_ff = $&cap_ff"
echo "g_us = $&g_us"
.endc
.end
