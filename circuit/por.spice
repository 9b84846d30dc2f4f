.subckt por vrail vss vref nbias rst_n

* RAIL DIVIDER
* Seventeen equal segments of 737 kOhm with the tap nine up: release at 0.6 x 17/9 = 1.133 V.
* Once released, the switch shorts the top two, so the tap sits at 9/15 and reset returns at 1.0 V.
xseg1 tap1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg2 tap2 tap1 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg3 tap3 tap2 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg4 tap4 tap3 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg5 tap5 tap4 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg6 tap6 tap5 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg7 tap7 tap6 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg8 tap8 tap7 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg9 tap tap8 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg10 tap10 tap vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg11 tap11 tap10 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg12 tap12 tap11 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg13 tap13 tap12 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg14 tap14 tap13 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg15 tap15 tap14 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg16 tap16 tap15 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xseg17 vrail tap16 vss sky130_fd_pr__res_xhigh_po_0p35 l=100

* speed-up capacitor
* Sized so that it and the pair's gate form a divider near 9/17, which cancels the
* lag of the 3 MOhm tap on a fast ramp.
xspeedup vrail tap sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* hysteresis switch, gate low once released
* on-resistance a few kOhm against 1.47 MOhm shorted
xhyst vrail held tap15 vrail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR
* tail, one bias unit for 100 nA
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, 4 um2 each for offset, low VT for headroom at 1.1 V and ss_cold
xintap mirror tap tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinref cmpout vref tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* load mirror, 4 um2 each for offset, low VT because the standard pfet needs 0.95 V at 50 nA
xloaddiode mirror mirror vrail vrail sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadout cmpout mirror vrail vrail sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT STAGES
* The reference side sinks cmpout, so below release the output is held low by the
* reference and the tail even while the rail is too low for the load mirror.
* first inverter, small gates to keep cmpout light
xinv1n held cmpout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1p held cmpout vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* held follows the rail at power-up before any stage has headroom
xholdcap vrail held sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* output driver
* The pull-up is long because a 0.15 um pfet leaks more at ff_hot than the pull-down
* conducts below a 0.2 V rail, which would lift rst_n past half the rail.
xinv2n rst_n held vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2p rst_n held vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
