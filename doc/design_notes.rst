Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that
went in. Figures are from schematic runs at typical unless a corner is named.

Rectifier crossover current
---------------------------

Wide, short bridge devices lost efficiency instead of gaining it. Near each zero crossing of
the input both inputs sit near vrail/2, and with a rail above Vtn + |Vtp| all four devices
conduct at once. We kept the devices small and 0.5 um long (NMOS 1 um, PMOS 2 um wide),
which gave 61% at 60 kOhm with an ideal source.

Coil from a hand estimate
-------------------------

The first top used a 280 nH coil from a hand estimate of the tank, and rail_low read 0.20 V.
The tank was about 25% short of the capacitance that the coil needed. We now measure the large-signal
input admittance of rectifier, bank and fixed capacitor at the operating amplitude (fundamental
current against an ideal sine, rail held by a source) and pick the coil for code 16 from it.
The nominal coil is 226 nH.

Open plates below ground
------------------------

The open plates were biased from vmid through a PMOS pass device, which barely conducts at
vrail/2. vmid sagged to 0.40 V and the plates swung 0.17 V below ground. The pass device is
now an NMOS driven by the complement of the switch gate.

Plate bias resistors
--------------------

1 MOhm poly resistors from each plate to its bias node took 1.4 uS off the tank at code 0,
about 2 uW at -12 dBm. They were replaced by small NMOS ties gated with the switch. The ties
are on while the switch is closed and leave the open plate on leakage only. An open plate
then settles on its own junctions within a few carrier cycles, swinging from -0.1 to 1.05 V
at a 1.7 V peak input (code 16, typical, tank harness with the rail held at 1.35 V). The plan
put open plates at vrail/2; here vmid is reached only through the off tie's leakage.

Auxiliary bridge
----------------

At 0.5 um the auxiliary bridge's crossover current cost 2.4 uS. At 4 um it no longer started
from the 0.8 V swing of an open bank, and vaux stayed at 0.2 V. The bridge is now low-VT on
both sides at 1 um, with 0.5 pF of storage in place of 1 pF.

Bank drivers at power-up
------------------------

Standard-VT driver PMOS 1 um long did not pull the switch gates up from a 0.7 V vaux, so code
16 never arrived at power-up. The drivers now use low-VT PMOS at 0.5 um and the switches are
low-VT NMOS. Once the rail is up, vaux sits within one conduction drop of it, so rail-level
inputs leave the PMOS off.

Limiter surge
-------------

The first limiter (shunt 10 um wide, weak coupling to its gate) let a power-up at 150 uA peak
at 3.2 V. The shunt is 50 um wide, with a 0.46 pF capacitor from the rail to its gate and
0.3 pF from the gate to ground, so a fast rail edge turns it on before the OTA can slew. The
peak is now 1.84 to 1.86 V.

Comparator offset
-----------------

The first StrongARM had an offset sigma of 5.6 mV at typical, close to the 6 mV limit. The
race was settled within about 1 ns by the clock edge, so the latch NMOS offset reached the
input at 0.6 of its value. A 25 fF MIM on each pair drain and an 8 um2 input pair bring the
sigma to 2.5 to 2.9 mV. A tail made of a switch and a long current-limiting device was tried
and dropped, because its channel charge lifted the tail to 2.9 V at switch-on.

Comparator hysteresis
---------------------

Driving the SR latch straight from the regenerating nodes loaded them by an amount that
depended on the last decision, which showed as 4 mV of hysteresis. Two inverters a side now
buffer the latch.

Offset bench accuracy
---------------------

With the default reltol (1 mV at a 1.4 V rail) decisions near the threshold flipped during the
strobe kickback on the hold nodes, which faked -4.25 mV of offset at ss_cold. The bench runs
at reltol = 1e-4 and prints no figure unless the output flips exactly once.

Search clocked twice
--------------------

An adc_bridge band between 0.4 and 0.8 V clocked the search twice per edge, because Icarus
takes both 0 to x and x to 1 as rising edges. The bridge now has a single 0.6 V threshold.

Lower-case vvp path
-------------------

ngspice lowers the case of the d_cosim path, even from a .param, and a file that Icarus can't
open hangs the run. The bench names the vvp file with a literal $ROOT path, which signoff links
into the run folder.

Simulation rate
---------------

The whole top ran at about 120 s of CPU a microsecond at a 20 ps step, against 4 s for the
bridge alone. The time goes into the 133 BSIM4 devices and the kit's behavioural poly
resistors, not into step cuts. A 50 ps step (22 points a carrier period) moves the rail by
0.3% and halves the time.

Settling fit on a flat tail
---------------------------

The first settling test refitted the exponential over the last four fitted time constants.
On a rail that had settled within a microsecond, that window held only the 1 MHz ripple of the
clock and strobe, and the fit put the final value 9% away (time constant 65 us), so a settled
run at code 17 was refused. The fit now takes the whole record but its first tenth, which holds
the approach itself, and the time constant is bounded by the record.

Limiter started from an initial condition
-----------------------------------------

rail_high first started the rail at 1.82 V with every other node at zero. The limiter's OTA
then had to slew its gate from 0 V at about 0.13 V/us, and the rail rose to 2.15 V. The bench
now starts from a discharged rail, which is also the surge case, and reads the settled rail at
8 us (7 us and 10 us differ by 3 mV at typical).

Tank at the cap corners (open)
------------------------------

At ss_cold and ff_hot the first full sign-off run found the chip dead at -12 dBm: rail_low
read 0.228 V and 0.147 V, start-up never released, and at -8 dBm the rail at code 16 fell to
0.32 V and 0.61 V. The large-signal admittance of the tank at code 16 (1.7 V peak, rail held at
1.35 V) shows why:

.. list-table::
   :header-rows: 1

   * - Part
     - tt (fF)
     - ss_cold
     - ff_hot
   * - finger capacitor and wires
     - 76
     - +26%
     - -19%
   * - bank at code 16 (MIM units, switches, drivers)
     - 53
     - +10%
     - -21%
   * - rectifier
     - 9.3
     - -2%
     - +3%
   * - whole tank
     - 138
     - +18%
     - -19%

The kit moves the finger capacitor with the cap corner in the same direction as MIM, and by
more, so the fixed capacitance adds to the MIM shift instead of cancelling it. Only gate
capacitance moves the other way, by 2 to 4%. Two larger rectifier sizes were tried on the same
harness. Scaled by 2 and 3 in width and length, the bridge gives 25 and 50 fF that move -3% and
+4.5%, but its efficiency at 1.7 V falls from 55% to 51% and 43%, which costs rail_low its
margin at typical. The fixed capacitance was left as it is for this first cut, and the corner
rows are in the pending list with their figures. Replacing the finger capacitor by MOS
capacitance would bring the whole-tank shift to about +4% and -9%, still well outside the 2%
that the mid-code rows need.

Input peak at -6 dBm (open)
---------------------------

At -6 dBm into 200 kOhm the limiter holds the rail at 1.824 V, but the bridge then carries the
shunt current in short pulses and each device drops about 0.38 V, so the peak differential
input is 2.586 V against the 1.95 V that a 1.8 V device may see. Wider bridge devices lower the
drop but lose efficiency at -12 dBm through crossover current. A shunt across rf_p and rf_n
driven from the limiter's gate would take the excess power before it reaches the bridge; it is
not built yet.

Rail dip at a carry step
------------------------

In the power-up run the rail dips by about 150 mV for under a microsecond when the code goes
from 17 to 15 and every switch changes. It recovers before the step's sample is taken, and it
stays above the reset's falling threshold of 1.0 V at -8 dBm. The cause was not traced in this
cut.
