rectifier rail at -12 dBm into 200 kOhm behind the source and coil, best of a swept MIM tank

.param dbm = -12
.param coil_scale = 1
.param tank_w = 10
.include $ROOT/benches/source.inc

* TANK
* A fixed kit MIM on each side. The sweep stands in for the search, so that the row judges
* the bridge and not the MIM's corner.
xtank_p rf_p 0 sky130_fd_pr__cap_mim_m3_1 w={tank_w} l={tank_w}
xtank_n rf_n 0 sky130_fd_pr__cap_mim_m3_1 w={tank_w} l={tank_w}

* DEVICE AND LOAD
xdut rf_p rf_n vrail 0 rectifier
creservoir vrail 0 5p
rload vrail 0 200k
.ic v(vrail)=1.3

.control
let best = 0
let best_w = 0
let width = 8.6
while width < 11.05
  alterparam tank_w = $&width
  reset
  tran 50p 5u 0 100p uic
  meas tran rail avg v(vrail) from=4u to=5u
  echo "sweep: tank_w $&width rail $&rail"
  if rail > best
    let best = rail
    let best_w = width
  end
  let width = width + 0.2
end
echo "rail_v = $&best"
echo "tank_w_um = $&best_w"
.endc
.end
