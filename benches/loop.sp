loop: limiter loop gain broken between the divider tap and the OTA input

* RAIL
* The feed stands for the rectifier, 10 kOhm Thevenin. Its open-circuit voltage is set for the wanted shunt current.
.param ishunt=5u
.param rfeed=10k
vfeed feed 0 {1.825 + rfeed*(ishunt + 9.5u)}
rsource feed vrail {rfeed}
rload vrail 0 200k
xres vrail 0 reservoir
.nodeset v(vrail)={vdd}

* BIAS AND REFERENCE
ib vrail ibias 100n
rb vrail ibias 100meg
xbias vrail 0 ibias nbias bias
vref vref_source 0 0.6
rref vref_source vref 10k

* LIMITER, LOOP BROKEN
* The core is no listed cell, so signoff does not bring its file in by name.
* The inductor closes the loop at DC only, and the injection drives the OTA input above a few hertz.
* The RF shunt's ports sit on vss, so only its gate load is in this loop.
.include circuit/limiter.spice
xlim vrail 0 vref nbias tap fb 0 0 limiter_core
lbreak tap fb 1e9
cinject fb inject 1
vinject inject 0 dc 0 ac 1

.control
foreach current 5u 50u 150u
  alterparam ishunt = $current
  reset
  op
  let rail = v(vrail)
  let shunt = ((v(feed) - v(vrail))/10e3 - v(vrail)/200e3 - 0.35e-6)*1e6
  set rail_value = "$&rail"
  echo "rail_op_v = $rail_value"
  echo "shunt_ua = $&shunt"
  ac dec 20 10 1g
  let gain = -v(tap)/v(fb)
  let gain_db = db(gain)
  let phase_deg = cph(gain)*180/pi
  meas ac unity when gain_db=0 fall=1
  meas ac phase_unity find phase_deg at=unity
  let pm = 180 + phase_unity
  echo "ugf_hz = $&unity"
  if $rail_value > 1.7 and $rail_value < 1.95
    echo "pm_deg = $&pm"
  else
    echo "operating point off regulation, no phase margin taken"
  end
end
.endc
.end
