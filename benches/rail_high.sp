carrier on at -6 dBm into 200 kOhm from a discharged rail: peak rail, settled rail and input

.param dbm = -6
.param coil_scale = 1
.include $ROOT/benches/source.inc
.include $ROOT/benches/harness.inc
.include $ROOT/circuit/abbrect.spice

* CODE 16 FROM RAIL-LEVEL LOGIC
rcode4 vrail b4 1k
rcode3 b3 0 1k
rcode2 b2 0 1k
rcode1 b1 0 1k
rcode0 b0 0 1k
.include $ROOT/benches/search_idle.inc

* DEVICE AND LOAD
xdut rf_p rf_n vrail 0 ibias vref clk_in clk rst_n cmp b4 b3 b2 b1 b0 track_a track_b strobe abbrect
rload vrail 0 200k

.option klu
.tran 20p 8u 0 50p uic
.control
save vrail rf_p rf_n
run
meas tran peak_v max v(vrail)
* last 50 carrier periods
meas tran rail_v avg v(vrail) from=7.9444u to=8u
let vdiff = abs(v(rf_p) - v(rf_n))
meas tran vdiff_peak_v max vdiff from=7u to=8u
.endc
.end
