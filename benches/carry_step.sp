rail dip at the carry step from code 17 to code 15, -12 dBm into 200 kOhm (run by hand, outside CI)

.param dbm = -12
.param coil_scale = 1
.include $ROOT/benches/source.inc
.include $ROOT/benches/harness.inc
.include $ROOT/circuit/abbrect.spice

* CODE 17 UNTIL 8 US, THEN 15, FROM RAIL-LEVEL LOGIC WITH 10 NS EDGES
* 17 is 10001 and 15 is 01111, so every bit but b0 changes at once.
.param tstep = 8u
bcode4 b4 0 v = v(vrail)*max(0, min(1, (tstep + 10n - time)/10n))
bcode3 b3 0 v = v(vrail)*max(0, min(1, (time - tstep)/10n))
bcode2 b2 0 v = v(vrail)*max(0, min(1, (time - tstep)/10n))
bcode1 b1 0 v = v(vrail)*max(0, min(1, (time - tstep)/10n))
rcode0 vrail b0 1k
.include $ROOT/benches/search_idle.inc

* DEVICE AND LOAD
xdut rf_p rf_n vrail 0 ibias vref clk_in clk rst_n cmp b4 b3 b2 b1 b0 track_a track_b strobe abbrect
rload vrail 0 200k
.ic v(vrail)=1.3

.tran 20p 14u 0 50p uic
.control
set filetype=binary
save vrail rst_n
run
meas tran rail_before avg v(vrail) from=7u to=8u
meas tran rail_dip min v(vrail) from=8u to=14u
meas tran rail_after avg v(vrail) from=13u to=14u
meas tran rst_min min v(rst_n) from=8u to=14u
.endc
.end
