sine into a resistor at 900 MHz

* SOURCE
* 1 V peak across the port, split into two antiphase halves
vp a 0 sin(0 0.5 900meg)
vn n 0 sin(0 -0.5 900meg)
vport a p 0

* LOAD
rload p n 1k

.save v(p) v(n) i(vport)
.tran 20p 30n
.end
