bias check
vdd vrail 0 {vdd}
ib vrail ibias 100n
rb vrail ibias 100meg
x1 vrail 0 ibias nbias bias
.op
.control
run
print v(nbias)
echo "nbias_v = $&v(nbias)"
.endc
.end
