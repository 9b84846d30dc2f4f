power-up at -12 dBm into 200 kOhm from a discharged rail, until reset release

.param dbm = -12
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
.tran 20p 20u 0 50p uic
.control
save vrail rst_n
* The run ends at release, so a late release costs the whole 20 us.
stop when v(rst_n) > 0.8
run
meas tran release_s when v(rst_n)=0.8 rise=1
let release_us = release_s * 1e6
echo "release_us = $&release_us"
.endc
.end
