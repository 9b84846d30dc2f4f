* limiter: shunt regulator holding vrail near 1.83 V
.subckt limiter_core vrail vss vref nbias tap fb rf_p rf_n

* RAIL DIVIDER
* One segment each side, because every res_xhigh_po segment is a slow behavioural model.
* The lengths keep the body ratio of the earlier six 154 um and three 150 um segments.
xtop vrail tap vss sky130_fd_pr__res_xhigh_po_0p35 l=923.7
xbot tap vss vss sky130_fd_pr__res_xhigh_po_0p35 l=449.88

* OTA
* tail, one bias unit for 100 nA
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair, lvt for headroom at 0.6 V common mode, 10 um2 for offset
xinp mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* mirror load, long for offset
xload1 mirror mirror vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 gate mirror vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SHUNT
* wide, so 5 to 150 uA needs under 0.2 V of gate swing
xshunt vrail gate vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* RF SHUNT
* Across the input on the shunt's gate, so above the knee the excess carrier power is taken
* before the bridge has to carry it to the rail. Standard VT keeps it off below the knee,
* where the gate sits near 0.15 V and the low input dips 0.1 to 0.2 V under vss. The halves
* are mirrored so that rf_p and rf_n see the same load. 0.5 um rather than the shortest
* channel, because the input still reaches 2.3 V across it at -6 dBm (input_peak, open).
xrf_a rf_p gate rf_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrf_b rf_n gate rf_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* COMPENSATION AND FAST PATH
* Miller cap across the shunt. It also couples a fast rail edge onto the gate, which is the surge clamp.
xmiller vrail gate sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* Gate to ground, sets the share of a rail edge that reaches the gate. Smaller clamps a surge harder but lets the shunt draw on a slow power-up.
xgate gate vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends

.subckt limiter vrail vss vref nbias rf_p rf_n
xcore vrail vss vref nbias tap tap rf_p rf_n limiter_core
.ends
