* The cells of bench biascheck
* bias
.subckt bias vrail vss ibias nbias
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrfilter ibias nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=20
Xcfilter nbias vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends bias
