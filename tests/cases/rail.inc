* PORT
vp a 0 sin(0 0.5 900meg)
vn n 0 sin(0 -0.5 900meg)
vport a p 0
rport p n 1k

* RAIL
* Settles to 1.7 V from 0.85 V with a 500 ns time constant.
* The 200 mV ripple is far above a real rail's, so that the mean of v^2 differs from the squared mean.
brail rail 0 v = 1.7 - 0.85*exp(-time/500n) + 0.2*sin(2*pi*900meg*time)
rload rail 0 60k

.save v(p) v(n) i(vport) v(rail)
