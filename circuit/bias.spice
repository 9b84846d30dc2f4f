* bias: 100 nA reference mirrored to the limiter and the reset comparator
.subckt bias vrail vss ibias nbias
* diode, long channel so the mirrors match at 100 nA
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate filter against clock kick from the mirror branches
xrfilter ibias nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcfilter nbias vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends
