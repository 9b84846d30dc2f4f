exponential rail run for eight time constants

.include rail.inc

.tran 20p 4u
.end
