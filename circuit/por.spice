.subckt por vrail vss vref nbias rst_n
.ends
