.subckt tuning_bank rf_p rf_n vrail vss rst_n b4 b3 b2 b1 b0
.ends
