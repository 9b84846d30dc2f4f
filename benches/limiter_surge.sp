limiter_surge: 150 uA switched onto a discharged rail

* RAIL
ifeed 0 vrail pwl(0 0 10n {isurge})
rload vrail 0 200k
xres vrail 0 reservoir
.ic v(vrail)=0
.param isurge=150u

* BIAS AND REFERENCE
ib vrail ibias 100n
rb vrail ibias 100meg
xbias vrail 0 ibias nbias bias
vref vref_source 0 0.6
rref vref_source vref 10k

* LIMITER
xlim vrail 0 vref nbias limiter

.save v(vrail)
.tran 2n 6u
.control
run
meas tran peak max v(vrail)
meas tran final avg v(vrail) from=5u to=6u
echo "peak_v = $&peak"
echo "final_v = $&final"
.endc
.end
