* 50 Ohm differential source and L-match coil halves, shared by every RF bench.
* The including deck sets dbm (available power) and coil_scale (1 for the nominal coil).

.include coil.inc
.param coil_half = {coil_nominal*coil_scale/2}
.param coil_loss = {2*3.14159265*carrier*coil_half/30}
.param source_peak = {sqrt(400*pwr(10, (dbm - 30)/10))}

* SOURCE
* Available power is source_peak^2/(8 x 50 Ohm).
vsource src_p src_n dc 0 sin(0 {source_peak} {carrier})
rsource_p src_p feed_p 25
rsource_n src_n feed_n 25
rfloat src_n 0 1g

* COIL HALVES, Q = 30
lcoil_p feed_p coil_p {coil_half}
rcoil_p coil_p port_p {coil_loss}
lcoil_n feed_n coil_n {coil_half}
rcoil_n coil_n rf_n {coil_loss}

* port current into rf_p
vport port_p rf_p 0
