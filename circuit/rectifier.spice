.subckt rectifier rf_p rf_n vrail vss
* Each device is split in two halves for the ABBA layout.

* NMOS pair, gates cross-coupled
* Low VT at 0.5 um: near each zero crossing both inputs sit near vrail/2 and all four devices
* see that much gate drive, so a shorter or wider NMOS turns the crossover into loss (0.15 um
* lost 0.08 V of rail at -12 dBm in the top).
xn1a rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1b rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2a rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2b rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS pair, wells on vrail
* Standard VT is nearly off at vrail/2, so width here lowers the conduction drop at little
* crossover cost: 2 um halves carry the drop that the first cut's 1 um halves did, and
* gave the top 0.01 V more rail at -12 dBm. 3 um at 0.75 um detuned the tank by 5 fF.
xp1a rf_p rf_n vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1b rf_p rf_n vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2a rf_n rf_p vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2b rf_n rf_p vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
