idle current of reset, comparator, hold, limiter and bias with the search clocking

* RAIL
* ramped from 0 V so that every latch and the reset hysteresis start from a real power-up
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply rail_sense 100
vsense rail_sense vrail 0

* BIAS AND REFERENCE
ib vrail ibias 100n
rb vrail ibias 100meg
xbias vrail 0 ibias nbias bias
vreference refsource 0 0.6
rreference refsource vref 10k

* LOGIC PHASES
* One search step every 5 us, as tune_search runs it on a 1 MHz clock: the sample is tracked
* in the last settle cycle and the comparator strobed in the next. A and B alternate, as on a
* run of gains, which is the busiest pattern the search makes.
vtrack_a track_a_source 0 pulse(0 {vdd} 13.005u 1n 1n 1u 10u)
vtrack_b track_b_source 0 pulse(0 {vdd} 18.005u 1n 1n 1u 10u)
vstrobe strobe_source 0 pulse(0 {vdd} 14.005u 1n 1n 1u 5u)
rtrack_a track_a_source track_a 1k
rtrack_b track_b_source track_b 1k
rstrobe strobe_source strobe 1k

* BLOCKS
xpor vrail 0 vref nbias rst_n por
xlim vrail 0 vref nbias 0 0 limiter
xhold vrail 0 track_a track_b hold_a hold_b sample_hold
xcompare vrail 0 hold_b hold_a strobe out comparator

* LOADS
* rst_n drives the bank drivers and a logic bridge, out drives a bridge
xrst_load rst_n 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cout out 0 5f

.tran 5n 30u

.control
save i(vsense) v(rst_n) v(vrail)
run

* one whole 10 us pattern after the rail and the bias filter have settled
meas tran rail_current avg i(vsense) from=20u to=30u
meas tran reset_end find v(rst_n) at=30u
meas tran rail_end find v(vrail) at=30u
let iq_ua = rail_current*1e6
if reset_end gt 0.75*rail_end
  echo "iq_ua = $&iq_ua"
else
  echo "error: rst_n still low at the end of the run"
end
.endc
.end
