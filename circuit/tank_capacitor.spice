.subckt tank_capacitor rf_p rf_n vref vss

* RF_P SIDE
* The MIM blocks the input's DC, so the gate can sit above ground. At about four times the
* gate node's capacitance it carries a fifth of the swing. The gate is sized on the drawn
* cell, whose wiring and MIM plates put 2.7 fF across the port at typical, so that code 16
* is the best code at -12 dBm into 200 kOhm. Two fingers instead of four leave fewer poly
* ends on the gate node.
xblock_p rf_p top_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* gate and channel resistance of the gate device, which the kit's cards leave out:
* 3.6 kOhm a square (model, tt, over the swing) times 0.5/(12 x 5.9 um) with both ends
* contacted, plus two 2.95 um poly fingers contacted at both ends, together about 37.3 Ohm
xloss_p top_p gate_p sky130_fd_pr__res_generic_po w=1.29 l=1
* Native thick-oxide devices reach full inversion at 0.2 V, so the tank is in place
* before any bias has built up, and the oxide takes the 1.8 V swing on top of the bias.
xgate_p vss gate_p vss vss sky130_fd_pr__nfet_03v3_nvt w=5.9 l=0.5 nf=2 ad=1.711 as=1.711 pd=12.96 ps=12.96
* The gate node's lowest point is clamped near the reference, which holds the gate in
* inversion over the whole cycle without tying it to the rail.
xclamp_p vref vref top_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RF_N SIDE
xblock_n rf_n top_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xloss_n top_n gate_n sky130_fd_pr__res_generic_po w=1.29 l=1
xgate_n vss gate_n vss vss sky130_fd_pr__nfet_03v3_nvt w=5.9 l=0.5 nf=2 ad=1.711 as=1.711 pd=12.96 ps=12.96
xclamp_n vref vref top_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
