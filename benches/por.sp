power-on reset: release on 10 us and 100 us ramps, rst_n at a low rail, falling threshold, current

* RAIL
* 10 us ramp, settle, 1.5 V plateau, slow fall, discharge, 100 us ramp
vsupply supply 0 pwl(0 0 10u {vdd} 20u {vdd} 25u 1.5 40u 1.5 120u 0.7 121u 0 140u 0 240u {vdd} 250u {vdd})
rsupply supply vrail 100

* BIAS AND REFERENCE
ib vrail ibias 100n
rb vrail ibias 100meg
xbias vrail 0 ibias nbias bias
vreference refsource 0 0.6
rreference refsource vref 10k

* DEVICE UNDER TEST
* zero-volt source carries the reset block's own current
vsense vrail vrail_por 0
xpor vrail_por 0 vref nbias rst_n por

* RST_N LOAD
* the bank's driver inputs, one logic input and the wire
xdrivers rst_n vrail 0 driver_inputs
xlogic_n 0 rst_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlogic_p vrail rst_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire rst_n 0 {4e-15*sw_fox_cap}

* The gates of the five NAND inputs that rst_n drives in the bank. With rst_n low each PMOS
* is on and its channel sits at the rail, and each NMOS is off.
.subckt driver_inputs rst_n supply vss
xp0 supply rst_n supply supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 supply rst_n supply supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 supply rst_n supply supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 supply rst_n supply supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 supply rst_n supply supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0 vss rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 vss rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 vss rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 vss rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 vss rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.tran 10n 250u 0 20n
.options method=gear

.control
save v(vrail) v(rst_n) i(vsense)
run

* RELEASE
* Both ramps start where the rail passes 0.5 V, because the kick of the driver gates can lift rst_n
* above half of a rail that is still near zero.
meas tran start_fast when v(vrail)=0.5 rise=1 from=0 to=20u
meas tran start_slow when v(vrail)=0.5 rise=1 from=140u to=250u
meas tran release_fast when v(rst_n)=v(vrail)/2 rise=1 from=$&start_fast to=20u
meas tran release_slow when v(rst_n)=v(vrail)/2 rise=1 from=$&start_slow to=250u
meas tran release_v_fast find v(vrail) at=release_fast
meas tran release_v_slow find v(vrail) at=release_slow
echo "release_v = $&release_v_fast"
echo "release_v = $&release_v_slow"

* RST_N AT A LOW RAIL
* The window runs from a 0.5 V rail to 10 mV below the release point. The release edge spans
* under 5 mV of rail, and at release the ratio is one half by definition.
let fast_window = (time ge start_fast) and (time le release_fast) and (v(vrail) le release_v_fast - 0.01)
let slow_window = (time ge start_slow) and (time le release_slow) and (v(vrail) le release_v_slow - 0.01)
let low_ratio_fast = vecmax(fast_window*v(rst_n)/(v(vrail) + 1 - fast_window))
let low_ratio_slow = vecmax(slow_window*v(rst_n)/(v(vrail) + 1 - slow_window))
echo "low_ratio = $&low_ratio_fast"
echo "low_ratio = $&low_ratio_slow"

* FALL
meas tran fall_time when v(rst_n)=v(vrail)/2 fall=1 from=40u to=121u
meas tran fall_v find v(vrail) at=fall_time
echo "fall_v = $&fall_v"

* CURRENT
meas tran iq avg i(vsense) from=35u to=40u
let iq_ua = iq*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
