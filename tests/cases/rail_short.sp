exponential rail stopped 3% short of its final value

.include rail.inc

* 0.85 V * exp(-1.4067 us / 500 ns) is 3% of 1.7 V.
.tran 20p 1.4067u
.end
