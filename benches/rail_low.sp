rail at -12 dBm into 200 kOhm, nominal coil, code 16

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
* started near its final value, so the record holds the last part of the approach
.ic v(vrail)=1.3

.option klu
* The post fits the approach over the whole record and refuses an unsettled rail.
.tran 20p 8u 0 50p uic
.control
set filetype=binary
save vrail rf_p rf_n i(vport)
run
write rail_low.raw vrail rf_p rf_n i(vport)
.endc
.end
