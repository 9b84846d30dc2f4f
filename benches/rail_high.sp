carrier on at -6 dBm into 200 kOhm from a discharged rail: peak rail, settled rail and input

.param dbm = -6
.param coil_scale = 1
.include $ROOT/benches/source.inc
.include $ROOT/benches/harness.inc
.include $ROOT/circuit/abbrect.spice

* CODE 16 FROM RAIL-LEVEL LOGIC
rcode4 vrail b4 1k
rcode3 b3 0 1k
rcode2 b2 0 1k
rcode1 b1 0 1k
rcode0 b0 0 1k
.include $ROOT/benches/search_idle.inc

* DEVICE AND LOAD
xdut rf_p rf_n vrail 0 ibias vref clk_in clk rst_n cmp b4 b3 b2 b1 b0 track_a track_b strobe abbrect
rload vrail 0 200k

.option klu
.tran 20p 8u 0 50p uic
.control
save vrail rf_p rf_n xdut.xbank.bus_p xdut.xbank.bus_n xdut.xtank.top_p xdut.xtank.top_n
+ xdut.xbank.plate_h0_p xdut.xbank.plate_h0_n xdut.xbank.plate_h1_p xdut.xbank.plate_h1_n xdut.xbank.plate_h2_p xdut.xbank.plate_h2_n
+ xdut.xbank.plate_h3_p xdut.xbank.plate_h3_n xdut.xbank.plate_l0_p xdut.xbank.plate_l0_n xdut.xbank.plate_l1_p xdut.xbank.plate_l1_n
+ xdut.xbank.plate_l2_p xdut.xbank.plate_l2_n xdut.xbank.plate_l3_p xdut.xbank.plate_l3_n xdut.xbank.plate_l4_p xdut.xbank.plate_l4_n
run
meas tran peak_v max v(vrail)
* last 50 carrier periods
meas tran rail_v avg v(vrail) from=7.9444u to=8u
let vdiff = abs(v(rf_p) - v(rf_n))
meas tran vdiff_peak_v max vdiff from=7u to=8u

* PEAKS ON THE PORT'S INNER NODES
* Over the whole run, surge included, for the absolute-maximum table. The bank's buses and
* the fixed tank's gate nodes carry the native gates and the 1.8 V clamps, the plates the
* 1.8 V switches, ties and clamps.
let bus_peak_v = 0
let gate_node_peak_v = 0
let plate_peak_v = 0
let bus_plate_peak_v = 0
foreach side p n
  let bus = v(xdut.xbank.bus_{$side})
  let bus_peak_v = vecmax(bus) gt bus_peak_v ? vecmax(bus) : bus_peak_v
  let gate_node = v(xdut.xtank.top_{$side})
  let gate_node_peak_v = vecmax(gate_node) gt gate_node_peak_v ? vecmax(gate_node) : gate_node_peak_v
  foreach group h0 h1 h2 h3 l0 l1 l2 l3 l4
    let plate = v(xdut.xbank.plate_{$group}_{$side})
    let plate_peak_v = vecmax(plate) gt plate_peak_v ? vecmax(plate) : plate_peak_v
    let across = vecmax(abs(bus - plate))
    let bus_plate_peak_v = across gt bus_plate_peak_v ? across : bus_plate_peak_v
  end
end
print bus_peak_v gate_node_peak_v plate_peak_v bus_plate_peak_v
.endc
.end
