.subckt limiter vrail vss vref nbias
.ends
