comparator offset through the hold capacitors at a 1.4 V rail

* RAIL
* The rail steps by d only while B tracks, and d grows by 1 mV a decision from -24 mV.
* After decision 48 the rail is lifted by 30 mV for the droop check on A.
vwindow window 0 pulse(0 1 250n 5n 5n 400n 1u)
vlift lift 0 pwl(0 0 50.3u 0 50.31u 1)
brail vrail 0 v = 1.4 + v(window)*(-24m + 1m*floor(time/1u)) + 30m*v(lift)

* LOGIC PHASES
* bridge levels are fixed at the nominal rail
vtrack_a track_a_source 0 pulse(0 1.4 20n 1n 1n 200n 1u 50)
vtrack_b track_b_source 0 pulse(0 1.4 300n 1n 1n 250n 1u)
vstrobe strobe_source 0 pulse(0 1.4 750n 1n 1n 200n 1u)
rtrack_a track_a_source track_a 1k
rtrack_b track_b_source track_b 1k
rstrobe strobe_source strobe 1k

* BLOCKS
xhold vrail 0 track_a track_b hold_a hold_b sample_hold
xcompare vrail 0 hold_b hold_a strobe out comparator
* bridge input and wire
cout out 0 5f

* The strobe kicks both hold nodes down by about 0.3 V while the decision turns on a fraction
* of a millivolt. At the default reltol (1 mV at this rail) the decisions near the threshold
* scattered by several millivolts.
.options reltol=1e-4

.control
save out hold_a
tran 1n 61u 0 5n

* DECISIONS
let decisions = 49
let k = 0
let first_high = -1
let changes = 0
let last = 0
while k < decisions
  let sample_time = k*1u + 850n
  meas tran level find v(out) at=$&sample_time
  let now = level gt 0.7
  if k gt 0
    if now ne last
      let changes = changes + 1
    end
  end
  if first_high < 0
    if now
      let first_high = k
    end
  end
  let last = now
  let k = k + 1
end

if first_high gt 0 and changes eq 1
  let offset_mv = -24 + first_high - 0.5
  echo "offset_mv = $&offset_mv"
else
  echo "error: no single flip inside the ramp (first high decision $&first_high, $&changes changes)"
end

* DROOP
meas tran hold_start find v(hold_a) at=50.7u
meas tran hold_end find v(hold_a) at=60.7u
let droop_mv = (hold_end - hold_start)*1e3
echo "droop_mv = $&droop_mv"
.endc
.end
