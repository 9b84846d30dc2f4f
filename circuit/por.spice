.subckt por vrail vss vref nbias rst_n

* RAIL DIVIDER
* Three long segments of 900, 600 and 200 um put the tap at 9/17 of the rail. Reset releases
* at 0.6 x 17/9 = 1.133 V, and once the switch has shorted the top segment it returns at
* 0.6 x 15/9 = 1.0 V. Each segment is a single kit resistor, because the kit's behavioural
* poly model is slow and the divider needs no more nodes than its two taps.
xbottom tap vss vss sky130_fd_pr__res_xhigh_po_0p35 l=900
xmiddle upper tap vss sky130_fd_pr__res_xhigh_po_0p35 l=600
xtop vrail upper vss sky130_fd_pr__res_xhigh_po_0p35 l=200

* speed-up capacitor
* About 40% more than the capacitance that just cancels the divider's lag, so that the tap
* leads by 5 mV on a 10 us ramp and makes up part of the comparator's delay.
xspeedup vrail tap sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* hysteresis switch, gate low once released
* on-resistance a few kOhm against 1.47 MOhm shorted
xhyst vrail held upper vrail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* The pull-up is low VT so that held keeps up with the rail below 0.5 V. It is 1 um long
* because at 0.35 um it leaks 0.2 uA at ff_hot.
xinv1n held cmpout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1p held cmpout vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* held follows the rail at power-up before any stage has headroom
xholdcap vrail held sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output driver
* The bank drivers' inputs couple rst_n up with the rail at power-up. The capacitor keeps
* that kick small, and the low-VT pull-down removes it by a 0.45 V rail at ss_cold. There,
* at 0.4 V of gate drive, this device conducts six times more at 0.5 um than at 0.15 um.
* The pull-up is 0.5 um long to keep its leakage at ff_hot far below what the pull-down
* conducts at a low rail.
xinv2n rst_n held vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv2p rst_n held vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstcap rst_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends
