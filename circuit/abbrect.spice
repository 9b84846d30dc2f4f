.subckt abbrect rf_p rf_n vrail vss ibias vref clk_in clk rst_n cmp b4 b3 b2 b1 b0 track_a track_b strobe

* RF INPUT
xrectifier rf_p rf_n vrail vss rectifier
xbank rf_p rf_n vrail vss vref rst_n b4 b3 b2 b1 b0 tuning_bank
xtank rf_p rf_n vref vss tank_capacitor

* RAIL
xreservoir vrail vss reservoir
xbias vrail vss ibias nbias bias
xlimiter vrail vss vref nbias rf_p rf_n limiter
xpor vrail vss vref nbias rst_n por

* SEARCH FRONT END
xhold vrail vss track_a track_b hold_a hold_b sample_hold
* cmp is high when hold_b is above hold_a
xcompare vrail vss hold_b hold_a strobe cmp comparator

* CLOCK INPUT
xclk_n1 clk_n clk_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_p1 clk_n clk_in vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_n2 clk clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_p2 clk clk_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
* RF routing to the pads side of the core, then short local nets. Wiring capacitance moves
* with the kit's field-oxide corner parameter.
cwire_rf_p rf_p vss {5e-15*sw_fox_cap}
cwire_rf_n rf_n vss {5e-15*sw_fox_cap}
cwire_hold_a hold_a vss {1e-15*sw_fox_cap}
cwire_hold_b hold_b vss {1e-15*sw_fox_cap}
cwire_rst_n rst_n vss {4e-15*sw_fox_cap}
cwire_cmp cmp vss {2e-15*sw_fox_cap}
cwire_clk clk vss {2e-15*sw_fox_cap}
.ends
