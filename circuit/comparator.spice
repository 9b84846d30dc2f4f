.subckt comparator vrail vss inp inn strobe out

* STROBE BUFFER
xbuf_n1 strobe_n strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_p1 strobe_n strobe vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage drives the tail and four precharge gates
xbuf_n2 clock strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_p2 clock strobe_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TAIL
* weak, about 10 uA, so the drains take several nanoseconds to fall
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
* 8 um2 each for offset, NMOS because the common mode is the supply
xin_p drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_n drain_n inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INTEGRATION CAPACITORS
* 25 fF on each drain so the pair integrates before the latch NMOS turn on. Without them the
* clock edge and the pair's own channel charge settled the race within a nanosecond, and the
* latch NMOS offset reached the input at 0.6 of its value (0.25 with them).
xint_p drain_p vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xint_n drain_n vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* LATCH PAIR
* 1 um2 each, their offset is divided by the integration gain (about 4)
xcross_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_pp latch_p latch_n vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_pn latch_n latch_p vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
* minimum, a whole low strobe phase is available
xpre_lp latch_p clock vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_ln latch_n clock vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_dp drain_p clock vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_dn drain_n clock vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The tail is lifted to the rail as well. Left floating, it creeps up through the
* pair for microseconds and drags the held inputs through the gate capacitance.
xpre_tail tail clock vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH BUFFERS
* Two inverters a side keep the SR latch off the regenerating nodes. Driven straight,
* the NAND inputs load them by an amount that depends on the last decision, which
* showed as 4 mV of hysteresis.
xbuf_lp_n1 fall_p latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_lp_p1 fall_p latch_p vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_lp_n2 set_n fall_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_lp_p2 set_n fall_p vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_ln_n1 fall_n latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_ln_p1 fall_n latch_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_ln_n2 reset_n fall_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_ln_p2 reset_n fall_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND SR LATCH
* both inputs sit high during precharge, so the last decision is kept
xset_p1 q set_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_p2 q qb vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_n1 q set_n set_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_n2 set_mid qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_p1 qb reset_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_p2 qb q vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n1 qb reset_n reset_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n2 reset_mid q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
xout_n out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_p out qb vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
