.subckt tank_capacitor rf_p rf_n vref vss

* RF_P SIDE
* The MIM blocks the input's DC, so the gate can sit above ground. At about ten times
* the gate's capacitance it carries a tenth of the swing, which is its whole weight in
* the tank. The gate devices were cut from 10 to 8.45 um when the drawn rectifier's own
* wiring (about 4 fF across the port) joined the tank, to 6.9 um when the bank moved
* its units onto a shared bus, and to 6.75 um so that code 16 is the best code at -12 dBm
* into 200 kOhm.
xblock_p rf_p top_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* gate and channel resistance of the gate devices, which the kit's cards leave out:
* 3.6 kOhm a square (model, tt, over the swing) times 0.5/(12 x 27 um) with both ends
* contacted, plus 1.7 um poly fingers contacted at both ends, together about 6.9 Ohm
xloss_p top_p gate_p sky130_fd_pr__res_generic_po w=6.975 l=1
* Native thick-oxide devices reach full inversion at 0.2 V, so the tank is in place
* before any bias has built up, and the oxide takes the 1.8 V swing on top of the bias.
xgate_p1 vss gate_p vss vss sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.5 nf=4 ad=2.025 as=2.025 pd=12.6 ps=12.6
xgate_p2 vss gate_p vss vss sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.5 nf=4 ad=2.025 as=2.025 pd=12.6 ps=12.6
xgate_p3 vss gate_p vss vss sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.5 nf=4 ad=2.025 as=2.025 pd=12.6 ps=12.6
xgate_p4 vss gate_p vss vss sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.5 nf=4 ad=2.025 as=2.025 pd=12.6 ps=12.6
* The gate node's lowest point is clamped near the reference, which holds the gate in
* inversion over the whole cycle without tying it to the rail.
xclamp_p vref vref top_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RF_N SIDE
xblock_n rf_n top_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xloss_n top_n gate_n sky130_fd_pr__res_generic_po w=6.975 l=1
xgate_n1 vss gate_n vss vss sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.5 nf=4 ad=2.025 as=2.025 pd=12.6 ps=12.6
xgate_n2 vss gate_n vss vss sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.5 nf=4 ad=2.025 as=2.025 pd=12.6 ps=12.6
xgate_n3 vss gate_n vss vss sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.5 nf=4 ad=2.025 as=2.025 pd=12.6 ps=12.6
xgate_n4 vss gate_n vss vss sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.5 nf=4 ad=2.025 as=2.025 pd=12.6 ps=12.6
xclamp_n vref vref top_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
