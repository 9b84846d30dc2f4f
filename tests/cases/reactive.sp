series r-c load at 900 MHz

* SOURCE
vp a 0 sin(0 0.5 900meg)
vn n 0 sin(0 -0.5 900meg)
vport a p 0

* LOAD
* 1.021 pF is 173.2 Ohm at 900 MHz, so the current leads by 60 degrees.
rseries p mid 100
cseries mid n 1.021p

.save v(p) v(n) i(vport)
.tran 20p 30n
.end
