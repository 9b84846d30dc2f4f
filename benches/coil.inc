* NOMINAL COIL
* Picked on the whole top at typical, -12 dBm into 200 kOhm, from a coil sweep at code 16 and a
* code sweep on the bank before its shared bus (design notes, "Bridge and coil"). On the bank
* of the shared bus code 15 leads code 16 by 4.9 mV there (signoff/pending, coil_check).
.param carrier = 900e6
.param coil_nominal = 284n
