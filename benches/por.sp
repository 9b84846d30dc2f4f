power-on reset: release on 10 us and 100 us ramps, falling threshold, current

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

* rst_n load, bank driver gates and the logic bridge
xload rst_n 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.tran 10n 250u 0 20n
.options method=gear

.control
save v(vrail) v(rst_n) i(vsense)
run

* RELEASE
meas tran release_fast when v(rst_n)=v(vrail)/2 rise=1 from=0 to=20u
meas tran release_slow when v(rst_n)=v(vrail)/2 rise=1 from=140u to=250u
meas tran release_v_fast find v(vrail) at=release_fast
meas tran release_v_slow find v(vrail) at=release_slow
echo "release_v = $&release_v_fast"
echo "release_v = $&release_v_slow"

* FALL
meas tran fall_time when v(rst_n)=v(vrail)/2 fall=1 from=40u to=121u
meas tran fall_v find v(vrail) at=fall_time
echo "fall_v = $&fall_v"

* CURRENT
meas tran iq avg i(vsense) from=35u to=40u
let iq_ua = iq*1e6
echo "iq_ua = $&iq_ua"

* rst_n while the rail is between 0.3 and 0.9 V
let window = (v(vrail) ge 0.3) and (v(vrail) le 0.9)
let low_v = vecmax(v(rst_n)*window)
echo "reset_low_v = $&low_v"
.endc
.end
