reservoir capacitance
vdd vrail 0 {vdd} ac 1
x1 vrail 0 reservoir
.ac lin 1 1meg 1meg
.control
run
let cres = -imag(i(vdd))/(2*pi*1e6)*1e12
echo "c_pf = $&cres"
.endc
.end
