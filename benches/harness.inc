* Bias, reference and clock with their source impedances, shared by the benches of the top.

* BIAS AND REFERENCE
ibias vrail ibias 100n
rbias vrail ibias 100meg
vreference reference 0 0.6
rreference reference vref 10k

* CLOCK
vclock clock 0 pulse(0 1.5 100n 1n 1n 499n 1u)
rclock clock clk_in 1k
