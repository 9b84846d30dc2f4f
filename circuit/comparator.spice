.subckt comparator vrail vss inp inn strobe out
.ends
