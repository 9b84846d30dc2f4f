.subckt sample_hold vrail vss track_a track_b hold_a hold_b

* PHASE DRIVERS
* minimum inverters, they only drive the switch gates
xdrv_a_n1 phase_a_n track_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_a_p1 phase_a_n track_a vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_a_n2 phase_a phase_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_a_p2 phase_a phase_a_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_b_n1 phase_b_n track_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_b_p1 phase_b_n track_b vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_b_n2 phase_b phase_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_b_p2 phase_b phase_b_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCH A
* PMOS carries the rail, long L for low off leakage at ff_hot
xsw_a_p hold_a phase_a_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS half of the gate, minimum, its overlap offsets the PMOS feedthrough
xsw_a_n hold_a phase_a vrail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dummy, half the switch channel, takes back its charge
xdum_a hold_a phase_a hold_a vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 100 fF hold
xcap_a hold_a vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* SWITCH B
* same as A
xsw_b_p hold_b phase_b_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_b_n hold_b phase_b vrail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdum_b hold_b phase_b hold_b vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_b hold_b vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends
