.subckt rectifier rf_p rf_n vrail vss
.ends
