unequal antiphase halves of a port at 900 MHz

vp rf_p 0 sin(0.6 0.6 900meg)
vn rf_n 0 sin(0.6 -0.2 900meg)

.save v(rf_p) v(rf_n)
.tran 20p 30n 0 5p
.end
