comparator offset through the hold capacitors at a 1.4 V rail

* RAIL
* The rail steps by d only while B tracks, and d grows by 0.5 mV a decision from -15 mV.
* After decision 61 the rail is lifted by 30 mV for the droop check on A.
vwindow window 0 pulse(0 1 250n 5n 5n 400n 1u)
vlift lift 0 pwl(0 0 62.3u 0 62.31u 1)
brail rail_source 0 v = 1.4 + v(window)*(-15m + 0.5m*floor(time/1u)) + 30m*v(lift)
vsense rail_source vrail 0

* LOGIC PHASES
* bridge levels are fixed at the nominal rail
vtrack_a track_a_source 0 pulse(0 1.4 20n 1n 1n 200n 1u 62)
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

.control
save out hold_a hold_b vsense#branch
tran 1n 73u 0 5n

* DECISIONS
let decisions = 61
let k = 0
let first_high = -1
while k < decisions
  let sample_time = k*1u + 850n
  meas tran level find v(out) at=$&sample_time
  if first_high < 0
    if level > 0.7
      let first_high = k
    end
  end
  let k = k + 1
end

if first_high > 0
  let offset_mv = -15 + 0.5*(first_high - 1) + 0.25
  echo "offset_mv = $&offset_mv"
else
  echo "error: out did not flip inside the ramp (first high decision $&first_high)"
end

* CURRENT AND DROOP
meas tran rail_current avg vsense#branch from=10u to=20u
let iq_ua = rail_current*1e6
echo "iq_ua = $&iq_ua"
meas tran hold_start find v(hold_a) at=62.7u
meas tran hold_end find v(hold_a) at=72.7u
let droop_mv = (hold_end - hold_start)*1e3
echo "droop_mv = $&droop_mv"
.endc
.end
