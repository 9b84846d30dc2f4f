clamp: limiter regulation at 5 and 150 uA of shunt current

* RAIL
* The feed adds about 0.4 uA for the limiter's own divider, OTA and bias draw, so the shunt takes 5 and 150 uA.
ifeed 0 vrail pwl(0 5.4u 40u 5.4u 41u 150.4u)
xres vrail 0 reservoir
.ic v(vrail)={vdd}

* BIAS AND REFERENCE
ib vrail ibias 100n
rb vrail ibias 100meg
xbias vrail 0 ibias nbias bias
vref vref_source 0 0.6
rref vref_source vref 10k

* LIMITER
* no carrier here, so the RF shunt's ports sit on vss
xlim vrail 0 vref nbias 0 0 limiter

.save v(vrail) v(xlim.tap)
.tran 20n 80u
.control
run
meas tran rail_low avg v(vrail) from=36u to=40u
meas tran rail_high avg v(vrail) from=76u to=80u
meas tran tap_low avg v(xlim.tap) from=36u to=40u
meas tran tap_high avg v(xlim.tap) from=76u to=80u

* A false operating point of the poly divider leaves the tap far from the reference, so no figure is printed then.
if abs(tap_low - 0.6) < 0.05 and abs(tap_high - 0.6) < 0.05
  echo "rail_v = $&rail_low"
  echo "rail_v = $&rail_high"
else
  echo "divider tap off the reference, no figure taken"
end
.endc
.end
