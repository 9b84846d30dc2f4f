* The including deck defines the d_cosim model search_logic with the vvp file at an absolute path,
* in a signoff bench as
*   .model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tune_search.vvp"]
* Keep that literal form. ngspice lowers the case of the path, even from a .param, and signoff
* links only a literal $ROOT path into the run folder. A file that Icarus can't open hangs the run.

.subckt search clk rst_n cmp b4 b3 b2 b1 b0 track_a track_b strobe done vrail vss
+ params: logic_high=1.8

* INPUT BRIDGE
* in_low equals in_high on purpose. A band between them reads as x, and Icarus takes both 0-x and
* x-1 as rising edges, so one slow clock edge would clock the search twice. 0.6 V is near half of
* the lowest rail at which the search runs (1.1 V) and leaves margin up to a 1.95 V rail.
ainput [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss)] [logic_clk logic_rst_n logic_cmp] search_input
.model search_input adc_bridge in_low=0.6 in_high=0.6

* LOGIC
alogic [logic_clk logic_rst_n logic_cmp]
+ [logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 logic_track_a logic_track_b logic_strobe logic_done]
+ search_logic

* OUTPUT BRIDGE
* Fixed levels serve because the including deck takes every output to the core only through
* the gates of rail-powered inverters. vrail carries no current here.
aoutput [logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 logic_track_a logic_track_b logic_strobe logic_done]
+ [%vd(b4 vss) %vd(b3 vss) %vd(b2 vss) %vd(b1 vss) %vd(b0 vss)
+ %vd(track_a vss) %vd(track_b vss) %vd(strobe vss) %vd(done vss)] search_output
.model search_output dac_bridge out_low=0 out_high={logic_high} out_undef={logic_high/2}
+ t_rise=1n t_fall=1n

.ends search
