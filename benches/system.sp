whole circuit with the search logic, -8 dBm into 60 kOhm, coil +5%, from a discharged rail

.param dbm = -8
.param coil_scale = 1.05
.include $ROOT/benches/source.inc
.include $ROOT/benches/harness.inc
.include $ROOT/circuit/abbrect.spice

* SEARCH LOGIC
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tune_search.vvp"]
.include $ROOT/benches/search.inc
xsearch clk rst_n cmp logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 logic_track_a logic_track_b
+ logic_strobe done vrail 0 search logic_high=1.5

* OUTPUT BUFFERS
* The output bridge drives fixed levels whatever the rail. Each output reaches the core through
* two inverters on vrail, so that the core sees rail-level inputs, as from logic on the rail.
xbuffer_b4 logic_b4 b4 vrail 0 rail_buffer
xbuffer_b3 logic_b3 b3 vrail 0 rail_buffer
xbuffer_b2 logic_b2 b2 vrail 0 rail_buffer
xbuffer_b1 logic_b1 b1 vrail 0 rail_buffer
xbuffer_b0 logic_b0 b0 vrail 0 rail_buffer
xbuffer_track_a logic_track_a track_a vrail 0 rail_buffer
xbuffer_track_b logic_track_b track_b vrail 0 rail_buffer
xbuffer_strobe logic_strobe strobe vrail 0 rail_buffer

.include $ROOT/benches/rail_buffer.inc

* DEVICE AND LOAD
xdut rf_p rf_n vrail 0 ibias vref clk_in clk rst_n cmp b4 b3 b2 b1 b0 track_a track_b strobe abbrect
rload vrail 0 60k

* 22 us takes the search through the rejected first step and two kept down steps,
* which is what the rows need; the whole search runs to about 40 us at this coil.
.option klu
.tran 20p 22u 0 50p uic
.control
set filetype=binary
save vrail rst_n b4 b3 b2 b1 b0 done strobe xdut.hold_a xdut.hold_b
* the search holds its code from here on
stop when v(done) > 0.75
run
write system.raw vrail rst_n b4 b3 b2 b1 b0 done strobe xdut.hold_a xdut.hold_b
.endc
.end
