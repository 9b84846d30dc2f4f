rail that steps when its target is altered
* The target sits on a 1 us RC, so each step settles as an exponential. The carrier's port and
* the 200 mV ripple are those of rail.inc.
vp a 0 sin(0 0.5 900meg)
vn n 0 sin(0 -0.5 900meg)
vport a p 0
rport p n 1k
vtarget target 0 dc 1.2
rtarget target slow 1k
ctarget slow 0 1n
brail rail 0 v = v(slow) + 0.2*sin(2*pi*900meg*time)
rload rail 0 60k
.ic v(slow)=1.0
.tran 20p 40u 0 50p uic
.save p n vport#branch rail
.end
