* NOMINAL COIL
* Picked on the whole top at typical, -12 dBm into 200 kOhm, from a coil sweep at code 16 and a
* code sweep on the bank before its shared bus (design notes, "Bridge and coil"). On the shared
* bus the fixed part of the tank was trimmed instead, so that code 16 stays the best code there
* (design notes, "Coil check on the shared bus").
.param carrier = 900e6
.param coil_nominal = 284n
