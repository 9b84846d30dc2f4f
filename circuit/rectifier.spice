.subckt rectifier rf_p rf_n vrail vss
* Each device is split in two halves for the ABBA layout. Long channels keep the
* crossover current low, because every device conducts while both inputs sit near vrail/2.

* NMOS pair, gates cross-coupled
xn1a rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1b rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2a rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2b rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS pair, wells on vrail
xp1a rf_p rf_n vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b rf_p rf_n vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2a rf_n rf_p vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b rf_n rf_p vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
