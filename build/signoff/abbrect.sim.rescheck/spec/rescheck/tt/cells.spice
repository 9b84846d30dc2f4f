* The cells of bench rescheck
* reservoir
.subckt reservoir vrail vss
xmim1 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim2 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim4 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim5 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim6 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmos1 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=10 l=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmos2 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=10 l=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmos3 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=10 l=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmos4 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=10 l=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmos5 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=10 l=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmos6 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=10 l=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmos7 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=10 l=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmos8 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=10 l=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends reservoir
