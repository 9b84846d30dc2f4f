Design notes
============

Each entry is a failure met while building the circuit, with its cause and the fix that went
in. The entries up to "Limiter started from an initial condition" are from the first cut;
where a later entry replaced the fix, the entry says so. Figures are from schematic runs at
typical unless a corner is named.

Rectifier crossover current
---------------------------

Wide, short bridge devices lost efficiency instead of gaining it. Near each zero crossing of
the input both inputs sit near vrail/2, and with a rail above Vtn + |Vtp| all four devices
conduct at once. We kept the devices small and 0.5 um long (NMOS 1 um, PMOS 2 um wide),
which gave 61% at 60 kOhm with an ideal source. The PMOS are now 4 um wide ("Bridge and
coil").

Coil from a hand estimate
-------------------------

The first top used a 280 nH coil from a hand estimate of the tank, and rail_low read 0.20 V.
The tank was about 25% short of the capacitance that the coil needed. We now measure the large-signal
input admittance of rectifier, bank and fixed capacitor at the operating amplitude (fundamental
current against an ideal sine, rail held by a source) and pick the coil for code 16 from it.
The first cut's coil was 226 nH; the coil is now picked on the whole top ("Bridge and coil").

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
both sides at 1 um, with 0.5 pF of storage in place of 1 pF. (The auxiliary bridge was removed
with the segmented bank: native switches close the mid-code units with no drive.)

Bank drivers at power-up
------------------------

Standard-VT driver PMOS 1 um long did not pull the switch gates up from a 0.7 V vaux, so code
16 never arrived at power-up. The drivers now use low-VT PMOS at 0.5 um and the switches are
low-VT NMOS. Once the rail is up, vaux sits within one conduction drop of it, so rail-level
inputs leave the PMOS off. (The drivers now run from the rail; see "Tank at the cap
corners".)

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

Tank at the cap corners
-----------------------

At ss_cold and ff_hot the first full sign-off run found the chip dead at -12 dBm: rail_low
read 0.228 V and 0.147 V, start-up never released, and at -8 dBm the rail at code 16 fell to
0.32 V and 0.61 V. The tank at code 16 moved by +18% and -19%: the finger capacitor that held
the fixed part moved by +26% and -19% with the cap corner and the bank's MIM by +10% and -21%,
in the same direction, so nothing cancelled.

The fixed part is now its own cell, ``tank_capacitor``: on each side a large MIM blocks the
input's DC and feeds the gates of native thick-oxide NMOS, whose gate is clamped near vref at
its lowest point and so stays in strong inversion over the whole cycle. The gate takes about
nine tenths of the swing, so the MIM's corner reaches the tank at a tenth of its weight, and
inversion capacitance follows only the oxide thickness. The kit's BSIM4 cards carry no gate or
channel resistance, so an estimate (3.6 kOhm a square over the swing, distributed along a
channel contacted at both ends, and the poly fingers) stands beside the devices as a kit poly
resistor.

The bank's MIM weight at mid code was cut by splitting it in two halves (``tuning_bank``,
typed out by ``scripts/gen_tuning_bank.py``). Below code 16 the code is counted by "gate
units", each a 5.5 x 5.5 um MIM feeding native gate capacitance like the fixed part; all of
them are closed at code 16. From 16 up it is counted by "MIM units", two 2.1 x 2.1 um MIMs in
series on each side, which are all open at code 16. At mid code the only MIM that carries
the swing is therefore in series with gate capacitance. Each gate unit's switch is a native
device beside a low-VT one. The native switch is on with no drive, so the tank sits at code
16 from the first carrier cycle; this replaced the auxiliary bridge, and the drivers now run
from the rail. An open gate group is lifted by a low-VT follower from the rail and held by
clamp diodes, so the native switch stays off and no plate peaks over 1.95 V. (Both halves
later moved onto a shared bus, see "Bank on a shared bus".)

Three flat series capacitors, each in series with a unit's MIM, and MIM alone were tried first
and dropped, on the same tank harness (1.7 V peak, rail held at 1.35 V):

- a thick-oxide g5v0d10v5 NMOS as a series capacitor: with 3 x 3 um MIMs and 4 um of gate a
  unit, one code was 0.9 fF; with 4 x 4 um MIMs and 6 um, 1.46 fF a code but 110 fF for the
  bank, because the open plates' junctions kept most of the capacitance of an open unit;
- a native nfet_03v3_nvt in the same place: 1.1 fF a code, and the bank still moved by 3 to 4%
  at the corners;
- a thin low-VT NMOS: 1.0 fF a code, +3.7% and -5.1% at the corners;
- MIM only: the bank moves by +-15%, the whole tank by +-7%.

Thin-oxide MOS can't stay in strong inversion across a rail-to-rail swing within the 1.95 V that
its oxide may see, which is why the gate units use the native thick-oxide device.

Each part of the tank at code 16, at the -12 dBm operating amplitude (1.7 V peak differential,
rail held at 1.35 V), from the admittance harness's fundamental current after 900 carrier
periods for the bank and the whole tank (the open plates drift for about a microsecond) and 60
for the others. ss_low is slow transistors with low capacitance, ff_high fast with high:

.. list-table::
   :header-rows: 1

   * - Part
     - tt (fF)
     - ss_cold
     - ff_hot
     - ss_low
     - ff_high
   * - tank_capacitor
     - 30.5
     - -0.7%
     - +0.2%
     - -3.1%
     - +2.9%
   * - tuning_bank at code 16
     - 62.1
     - +2.2%
     - -2.7%
     - -2.7%
     - +1.7%
   * - RF shunt (off, gate at 0.15 V)
     - 3.8
     - +7.6%
     - -8.4%
     - +7.6%
     - -8.4%
   * - rectifier (rail held at 1.35 V)
     - 9.7
     - -3.4%
     - +5.2%
     - -3.4%
     - +5.2%
   * - whole tank at code 16 (with 5 fF of wire a side)
     - 108.8
     - +1.1%
     - -1.4%
     - -2.4%
     - +1.9%

One code is 1.54 fF from 16 down to 15 and 1.64 fF from 16 up to 17 (bank at codes 15, 16 and
17 on the same harness, typical), 1.41% and 1.50% of the 109.3 fF mid-code tank that the
rail_low run reads at typical.

The conductance across the port at code 16 is about 0.9 uS for ``tank_capacitor`` (at most
2 uS was allowed) and 4.0 uS at tt for the bank (3.8 uS at ss_cold, 4.9 uS at ff_hot, 7.5 uS at
ff_high), most of it in the open MIM units' junctions and the switches' channels.

Bridge and coil
---------------

The bridge's drop sets the voltage that each bridge device sees between gate and drain: the
peak differential input is the rail plus the NMOS drop plus the PMOS drop. At -8 dBm into
60 kOhm the first cut (NMOS 0.5/0.5 and PMOS 1/0.5 a half) read 2.20 V on a 1.55 V rail.
Three bridge sizings were carried to the top, each with the coil swept at -12 dBm into
200 kOhm, typical (standalone runs of the rail_low deck with the coil scaled, figures from the
rail_low post, schematic):

.. list-table::
   :header-rows: 1

   * - Bridge (a half, W/L um)
     - Coil (nH)
     - rail_low tt
     - rail_low ff_hot
     - Port conductance tt
   * - NMOS lvt 0.5/0.15, PMOS 3/0.75
     - 266, 270, 274, 278
     - 1.336, 1.342, 1.329, 1.303
     - 1.282 (270)
     - 19.8 uS
   * - NMOS lvt 0.5/0.5, PMOS 1/0.5 (first cut)
     - 284, 292, 300
     - 1.313, 1.373, 1.332
     - 1.318 (292)
     - 15.9 uS
   * - NMOS lvt 0.5/0.15, PMOS 1/0.5
     - 284, 292
     - 1.217, 1.293
     -
     - 19.8 uS
   * - NMOS lvt 0.5/0.5, PMOS 2/0.5 (adopted)
     - 288
     - 1.384
     - 1.347
     - 16.4 uS

A bridge harness with an ideal tank tuned for each size (outside CI, about sixty sizings at
tt, ss_cold and ff_hot) had ranked the short low-VT NMOS first; on the whole top, with the
bank's and the fixed part's loss and the coil fixed, the short NMOS's crossover conductance
cost 0.03 to 0.08 V of rail at -12 dBm. Low-VT PMOS (2/0.35 a half) read 1.08 V on the same
harness, from crossover current through both pairs. The adopted bridge keeps the first cut's
NMOS and doubles the PMOS, which is nearly off at vrail/2.

With that bridge the coil went first to 288 nH (1.384 V at code 16, typical), but a code sweep
at 288 nH read 1.397, 1.395, 1.384, 1.343 and 1.285 V at codes 14 to 18, so the rail peaked
below code 16, and at -8 dBm into 60 kOhm the best code was 14 at typical and 13 at ss_cold
(pce runs), outside the 14 to 18 of best_code. The nominal coil is now 284 nH: the code sweep
reads 1.374, 1.396, 1.400, 1.379 and 1.336 V at codes 14 to 18 (code 16 best), the best code at
-8 dBm is 15, 14 and 16 at tt, ss_cold and ff_hot, and the mid-code resonance is 899 to 908 MHz.
At ff_hot that is within 0.7 MHz of tank_resonance's 909 MHz; a 286 nH coil would centre it
but was not run. The -8 dBm optimum sits one to two codes below the -12 dBm one at typical;
the port's admittance at -8 dBm was not measured, so the cause is not pinned down.

Input peak (open)
-----------------

The peak differential input is the voltage between gate and drain of every bridge device, and
the project rows input_peak (-6 dBm into 200 kOhm) and input_peak_8dbm (-8 dBm into 60 kOhm, at
the best code) hold it to 1.95 V. Neither is met; both stay in the pending list with their
figures. The peak is the rail plus the two conduction drops. The drops come from pulse
currents well above the average, because the bridge conducts only near the crest, so each
drop falls only as about the two-thirds power of the on-resistance.

Three recorded attempts, each run at tt, ss_cold and ff_hot:

1. First cut, no RF shunt: 2.586 V at -6 dBm at typical (CI run of the first cut), and 2.20 V
   at -8 dBm. The limiter's shunt draws its current through the bridge, so each device drops
   about 0.38 V at -6 dBm.
2. RF shunt (NMOS across rf_p and rf_n on the limiter's gate, 10 um and then 5 um a side)
   with a low-drop bridge (NMOS low-VT 0.5/0.15, PMOS 3/0.75 a half), on a bridge harness with
   the limiter: 2.27 to 2.31 V (10 um) and 2.30 to 2.34 V (5 um) at -6 dBm, 2.07 to 2.14 V at
   -8 dBm. The shunt takes the limiter's excess at the input (the rail shunt's current falls
   from about 30 uA to 8 to 12 uA), but the bridge still carries the load and the crest
   pulses. On the whole top the same bridge cost rail_low 0.03 to 0.08 V (table above).
3. Adopted bridge (PMOS doubled) with the 5 um RF shunt on the whole top: 2.330, 2.315 and
   2.352 V at -6 dBm and 2.096, 2.123 and 2.062 V at -8 dBm at tt, ss_cold and ff_hot (CI run
   of 6ba87f1, extracted rectifier).

On the harness, the sizings that bring the -8 dBm peak under 1.95 V at ss_cold (for example
NMOS 1/0.15 with PMOS 8/0.75 a half, 1.90 V) read 1.31 V at -12 dBm at ff_hot with an ideal
tank. The first-cut bridge read 1.367 V on that harness and 1.289 V on the whole top (CI run
of the flat tank), so the estimate for the top is near 1.24 V, under rail_low_power's 1.3 V;
it was not run on the top. At -6 dBm the
rail must stay at 1.75 V or more (rail_high_power), so the two drops together would have to be
under 0.2 V at about 10 uA of load current, three to four times less on-resistance than the
adopted bridge, with the crossover loss that goes with it. Within this topology and the
1.8 V devices the row is out of reach; a bridge of thick-oxide devices (5 V gate oxide) would
stand the peak but starts at about twice the threshold, and was not tried.

Rail dip at a carry step
------------------------

In the first cut's power-up run the rail dipped by about 150 mV for under a microsecond when
the code went from 17 to 15, because in a plain binary bank that step moves every switch: 16
units open and 15 close at once, and each closing switch joins plates that had drifted apart
on their junctions. In the segmented bank the same step opens the one extra gate unit and the
one-unit MIM group, and the gate units for 15 were already closed at 17, so only two groups
switch. The first cut's dip was not traced further, because that bank no longer exists.

The step was run once at -12 dBm into 200 kOhm, typical, with the code changed from 17 to 15
at 8 us through rail-level sources with 10 ns edges (``benches/carry_step.sp``, a standalone
run outside CI, schematic, with the 288 nH coil used before the nominal coil moved to 284 nH):
the rail read 1.347 V over the last microsecond at code 17, fell to 1.342 V 30 ns after the
step, and read 1.402 V at code 15 five microseconds later. rst_n stayed at the rail (lowest
1.342 V). The reset's falling threshold is 0.99 V (por bench), so the dip of 5 mV is far from
it.

Reset high at a low rail
------------------------

In the first cut's power-up run rst_n followed the rail to about 0.4 V at carrier on, before
the reset's comparator could pull it down, and logic on that rail reads such a level as high.
A low-VT pull-down (4/0.5 um) now holds rst_n from a 0.5 V rail, with a 7 x 7 um MIM from rst_n
to ground that keeps it low through the first edge, a low-VT first inverter (0.42/1 um) and a
larger hold capacitor. The reset's divider is three long segments (900, 600 and 200 um), which
also halved the por bench's CPU time. The por bench prints low_ratio, the highest rst_n over
the rail from a 0.5 V rail up to release on both ramps: at most 4e-4 at every corner, against
0.2 (project row reset_low_rail).

Native start switch too narrow
------------------------------

After the auxiliary bridge was removed, the bank's gate units were closed at power-up by a
native switch of 1 um a unit beside a 3 um low-VT switch. From a discharged rail the low-VT
switch has no drive, and the narrow native switch put about 30 uS more across the port (57 uS
against 26 uS at a 0.1 V rail, 0.9 V peak input, tank harness): the start-up run at typical
stalled with the rail at 0.29 V after 6 us and the input at 0.9 V peak. At 3 um a unit the
power-up conductance is back to 25 to 30 uS, the tank at code 16 is unchanged (108.75 fF),
and start-up releases in 2.2 us at typical.

Tank recentred after the bridge grew
------------------------------------

The low-drop bridge of the second input-peak attempt (about 6 fF more) and the RF shunt
(3.8 fF) moved the mid-code tank from 117 fF
to 126.5 fF, and rail_low fell to 0.94 V at typical with the 267 nH coil then in use, because
the tank resonated at 866 MHz. The fixed part went from six to four native devices a side
(46 fF to 30.5 fF), which also brings one code of the lower half to more than 1.3% of the tank,
and the coil was picked again.

Drawn rectifier in the tank
---------------------------

The rectifier is drawn by ``layout/rectifier.tcl`` from the kit's generators: each row (NMOS
below, PMOS above) is placed A B B A, every device in its own guard ring tied to its source,
with an rf_p bus above each row and an rf_n bus below it, and rf_p rising on the left while
rf_n rises on the right. It is 76.8 um2 and passes DRC and LVS (``signoff run
signoff/rectifier.toml``). Its extraction puts 5.10 fF from rf_p and 4.87 fF from rf_n to the
two supplies and 1.79 fF between them, about 4 fF more across the port than the schematic had.

With the extracted rectifier in the top the mid-code resonance fell from 903.2 to 887.4 MHz at
typical, and rail_low to 1.310 V (signoff sim of rail_low at tt, extracted rectifier, schematic
bank). The estimated wire loads of 5 fF a side stay, because they stand for the routing
between the blocks, which is not drawn. A cut of the fixed part's gate devices from 10 to
8.6 um, with the loss resistor scaled with them, gave rail_low 1.398, 1.415 and 1.354 V with
the resonance at 901.5, 897.8 and 906.3 MHz at tt, ss_cold and ff_hot, but the best code at
-8 dBm fell to 14 at tt and 13 at ss_cold, where codes 13 and 14 were 0.3 mV apart (signoff
sim, extracted rectifier). At 8.45 um rail_low read 1.401 V at 903.2 MHz (tt) and 1.352 V at
908.1 MHz (ff_hot), and ss_cold's best code was 14 again, 4.5 mV over code 13. The window
between tank_resonance at ff_hot and best_code at ss_cold was about a third of a code wide.
(With the bank on its shared bus the window is wider, see "Bank on a shared bus".)

The rectifier's own bench measures each swept tank size over 4 to 5 us. At the best size at
typical the rail read 1.4362 V both there and over 7 to 8 us of a longer run (signoff sim,
extracted, run once outside CI), so the shorter record is settled.

The two nets can't be exact mirror images of each other in a cross-coupled pair placed for a
common centroid, because each net touches devices on both sides of any axis of symmetry and
would have to cross it where the other net crosses. The layout is mirror-symmetric for each
net about the block's centre line, and the two nets have the same length and layers of wire;
their capacitance differs by 5%.

First drawn bank
----------------

The first bank layout had a gate unit cell and a MIM-pair unit cell, each repeated in groups of
1, 2, 4 and 8, with a dummy unit at both ends of each half, and a decode of a PMOS row over an
NMOS row on fixed met2 tracks. It was 297.6 x 110.8 um and passed DRC and LVS. A first cut with 2 um met4 buses along
a 413 um row put 36 to 38 fF from each RF net to vss. With 0.5 um strips through the MIM tops
it is about 20.5 fF a side, of which about 14 fF is the MIMs' own top plates over the
substrate.

Its extraction about doubled the bank. The bank's own bench (fundamental admittance at 900
MHz, 1.7 V peak, rail held at 1.35 V, ``benches/tuning_bank_step.sp``, then read after 300 ns)
read 141.5 fF at code
16 and steps of 0.97 and 0.79 fF at typical, against 62.2 fF and 1.56 and 1.63 fF on the
schematic. With every parasitic capacitor removed from the extracted netlist the bank read
62.2 fF again, and with only the RF nets' capacitance kept it read 73.0 fF, so about 68 fF
sits on the gate units' inner nodes. Each gate unit tunes with about 9 fF of native gate
behind its MIM, and the wiring on its MIM's bottom plate, its gate node and its plates adds
about 4, 4.5 and 12 fF; the pair unit's plate adds about 7 fF. The lower half's scheme, a
small gate capacitance switched behind a large MIM, can't be drawn with wiring that small.
This was the first of three recorded attempts at bank_step on the extracted bank.

On the schematic too the step missed the 1.3 to 1.8% of the tank that the search needs at the
corners: 1.425% at tt, 1.293% at ss_cold (the down step) and 1.171% at ff_hot (the up step,
1.28 fF). The down step is a gate unit, which follows the MOS corner, and the up step is a
MIM unit, which follows the MIM corner, so the two move apart at the corners.

Magic counts part of each MIM twice. It keeps the MIM's capm layer on a plane of its own,
which does not shield met3 from met4, so it extracts met4-over-met3 area capacitance under the
capm (about 2.2 fF under a 5.5 um MIM, 3.4% of the device) beside the MIM device itself. This
was found on an extraction of a single MIM and is left in the figures above.

Bank on a shared bus
--------------------

The bank no longer has an inner node for each unit. On each side a stack of four 15 x 15 um
MIMs feeds a bus, which is clamped near vref at its lowest point like the fixed part's gate
node, and every unit's gate hangs on the bus through its group's poly resistor. A unit is a
native thick-oxide gate (l = 0.8 um) whose source and drain are its group's plate, and closing
the switch between the p and n plates puts the gate across the port. The upper half is made of
the same units with a low-VT switch only, so it is open with no drive, and both steps at mid
code are one gate unit that follows the same corner. Once the rail is up an open group of either
half is lifted by its follower and clamps, and above that level its plates float on their own
junctions.

An open unit's channel still forms near each peak of the bus swing and takes its charge from
the plates, so an open unit keeps its gate in series with everything that its plates see. Every
femtofarad on a plate shrinks the step, which is why the first drawn bank's 12 fF a plate
halved it.

We tried these units on the bank's own bench (1.7 V peak, rail held at 1.35 V, schematic; steps
down from 16 and up from 16 in fF, then the bank at code 16 at tt and its change at ss_cold
and ff_hot):

.. list-table::
   :header-rows: 1

   * - Units
     - Record
     - tt
     - ss_cold
     - ff_hot
     - Code 16
   * - 3.5/0.5 um, switches 2 um, upper half not lifted, MIMs 12 um
     - 300 ns
     - 1.31, 1.14
     - 1.18, 1.06
     - 1.44, 1.22
     - 62.5 fF, +1.0%, -2.0%
   * - 4.4/0.5 um, switches 3 um, upper half lifted, MIMs 15 um
     - 1 us
     - 1.78, 1.87
     - 1.53, 1.75
     - 1.93, 2.07
     - 73.7 fF, +1.7%, -2.3%
   * - 2.6/0.8 um, lower switch 3 um, upper switch 2 um
     - 1 us
     - 1.71, 1.87
     - 1.60, 1.74
     - 1.88, 2.03
     - 62.3 fF, +1.3%, -1.6%
   * - as above, lower units 2.68 um, start device 2 um (built)
     - 1 us
     - 1.79, 1.85
     - 1.72, 1.69
     - 1.97, 2.02
     - 63.7 fF, +1.2%, -1.6%

Lifting the upper half raised its step from 1.49 to 1.90 fF (4.7 um units, 300 ns record).
Holding open plates at the rail through a PMOS, instead of letting them float, gave steps near
1.9 fF but a Q of 7 to 16 at code 0 and 24 to 47 at code 16, because the channel then forms
near threshold at every peak and draws its charge through the channel resistance. It was
dropped. The open plates pump up over about a microsecond, and an open unit's capacitance falls
with them, so the bench now reads its 20 periods after 1 us instead of 300 ns.

In the top, on the bank's schematic, the built units move the mid-code resonance by -2.5 and
+5.7 MHz from tt to ss_cold and ff_hot, against -6.3 and +8.3 MHz with the 4.4/0.5 um units
(signoff sim of rail_low, extracted rectifier). On the bank's own schematic the steps at ff_hot
are 1.97 and 2.02 fF, 1.79 and 1.83% of the 110.1 fF that resonates with the nominal coil
(signoff sim of the step bench on the schematic), and the drawn bank brings them to 1.68 and
1.73%.

The fixed part went from 8.45 to 6.9 um a gate device, which put the mid-code resonance at
900.6, 898.1 and 906.3 MHz and the best code at 15, 15 and 16 at tt, ss_cold and ff_hot
(signoff sim of rail_low and pce, extracted rectifier, schematic bank). rail_low reads 1.369,
1.385 and 1.336 V, 16 to 37 mV below the old bank's, because the closed units' switches and
channel resistance give the bank a Q of about 137 at code 16 on its own bench, against about
290 before.

The coil check no longer holds. A code sweep at -12 dBm into 200 kOhm at typical reads 1.350,
1.373, 1.368 and 1.335 V at codes 14 to 17 (rail_low deck with the code changed, run once,
extracted rectifier, bank schematic), so code 15 is best by 4.9 mV. Half a code less tank would
bring code 16 back, but it would also put tank_resonance at ff_hot past 909 MHz, so the coil and
the fixed part must be picked again together (pending, coil_check).

Drawn, the bank is 141.3 x 86.0 um. One row of unit columns carries the p half above each
column's axis and the n half below it, the buses and control lines run above and below the
row, and the two MIM stacks lie outside them. Each plate stays on li inside its column and
meets the other plate only across the switch and start device. The unit's devices, resistor
and ties are painted from the kit's layers instead of placed from its generators, because the
generators' guard rings and contact heads would have loaded the plates and the bus. The
extraction puts 1.2 to 1.4 fF on a plate a unit, against about 12 fF in the first drawn bank.

On this drawing with the 2.6 um units, bank_step read 1.456, 1.2998 and 1.614% at tt, ss_cold
and ff_hot (signoff sim of the step bench, extracted, over a 109.4 fF tank then written into
the bench). The down step at ss_cold lost 11% to
the layout (1.42 fF against 1.60 fF), against 6% for the up step, because the lower unit's
plate also carries the native start device. The lower units are now 2.68 um wide, the widest
that fits between the clamp and the resistor in the column, and the start device is 2 um a
unit instead of 3 um, which leaves the bank at code 16 unchanged but for the wider units.

On the drawing with these units bank_step reads 1.521, 1.399 and 1.676% at tt, ss_cold and
ff_hot, and all six steps at mid code lie between 1.40 and 1.73% of the tank (CI run,
extracted). The bench now takes the tank from the nominal coil (110.1 fF at 900 MHz) instead
of a number written into it. This third recorded attempt meets the row.

The top can't use the drawn bank yet. Its extraction reads 98.0 fF at code 16 against
63.7 fF on the schematic (tt), because about 40 fF a side lies between each bus and vss (the
MIM bottom plates over the substrate and the bus trunk along the row), the gate nets add about
0.6 fF a unit to vss, and each RF net about 5 fF. Behind the bus MIMs that is about 35 fF
across the port. It leaves no room in the 110 fF tank for the rectifier (about 14 fF with its
wiring) and the RF shunt, and being passive it moves with the capacitor corner. The top is
therefore still simulated on the bank's schematic (pending, layout_tuning_bank). This was the
third recorded attempt to put a drawn bank into the top, after the first drawn bank and the
same bus bank with 4.4 um units (107 fF at code 16 extracted).

A 15 x 15 um MIM extracted alone puts 6.5 fF from its bottom plate and 1.5 fF from its top
plate on the substrate (Magic, one device), so a stack carries about 1.4% of itself to vss on
its bottom plate, and the bus trunk adds about 15 fF a side. Putting the bus on the top plates
would move the bottom plates' share onto the RF nets, where it counts about the same. A
smaller stack carries less, but the MIM's own weight grows. By a hand estimate the passive
share of the drawn bank stays near a quarter for any stack size, against 7% on the schematic,
so the mid-code tank would move by 1.5 to 2% with the capacitor corner on top of the open
units' MOS share. The tank_resonance window (1% in frequency) can't hold that. The next attempt needs a
different split, such as fewer units on the bus with a larger fixed part, or a bus plate that
shields itself from the substrate.

The top was then run once on the drawn bank (signoff sim of rail_low at typical, extracted
rectifier and bank). With the fixed part in place the rail collapsed to 0.09 V, and with the
fixed part taken out it still fell to 0.65 V, because the port read 122 fF (at a 1.08 V peak,
the collapsed amplitude) against the 110 fF that resonates with the coil. A smaller coil would
resonate with it, but the smaller bank step, about 1.54 fF at ss_cold, would then be 1.26% of
the tank, under bank_step's 1.3%. The drawn bank's parasitic share therefore has to shrink
before the coil and tank are picked again.

The poly resistor that stands for a unit's channel and gate-finger resistance is drawn, so on
silicon a unit would carry its real channel and fingers on top of it (about 103 Ohm each), and
the bank's series resistance at mid code would be about twice what the extracted netlist
simulates. The kit's cards give no channel resistance, and a capacitance-only extraction gives
no finger resistance, so no run here can show the difference.

Coil include
------------

The nominal coil moved into its own include, ``benches/coil.inc``, which source.inc and the
bank's bench both read, so that bank_step is taken over the tank that resonates with the coil.
The first form, ``.include $ROOT/benches/coil.inc`` inside source.inc, failed every pce run in
CI, because the pce command runs ngspice without ROOT in its environment. source.inc now
includes it by a path relative to itself, which ngspice resolves from the including file's
folder.

Coil check on the shared bus
----------------------------

On the bank of the shared bus code 15 led code 16 by 4.9 mV at -12 dBm into 200 kOhm at
typical, with the mid-code resonance at 900.6 MHz. The rail at -12 dBm peaks about two thirds
of a code below the resonance of the mid-code tank, and ff_hot puts the resonance 5.8 MHz above
typical, so code 16 is the best code at typical only while the typical resonance lies between
about 902 and 903.3 MHz. One code moves the resonance by about 7 MHz.

Moving the coil and moving the fixed part of the tank are the same knob here, so the fixed
part's gate devices were trimmed instead (signoff sim of rail_low, extracted rectifier, bank
schematic, each run once):

.. list-table::
   :header-rows: 1

   * - Gate devices
     - tt
     - ss_cold
     - ff_hot
   * - 6.9 um (before)
     - 900.6 MHz, 1.369 V
     - 898.1 MHz, 1.385 V
     - 906.3 MHz, 1.336 V
   * - 6.75 um (adopted)
     - 902.3 MHz, 1.372 V
     - 899.9 MHz, 1.392 V
     - 908.1 MHz, 1.333 V
   * - 6.6 um
     - 904.2 MHz, 1.374 V
     -
     - 910.0 MHz, 1.329 V

With 6.75 um the rail reads 1.369, 1.372 and 1.345 V at codes 15, 16 and 17 at typical
(rail_low deck with the code changed), so code 16 is best by 3.0 mV over code 15. The window is
narrow on both sides: ff_hot's resonance lies 0.9 MHz under 909 MHz, and code 15 is 3 mV
behind.

Rail model
----------

``model/abbrect_rail.va`` gives the rail from the available power, the load, the code and the
coil's detuning. The port's peak voltage solves the L-match, V = Vs / |1 + Y (Rs + jX)|, where
Y holds the bank's C and G (linear in the code within each half, scaled with the rail), the
rest of the port (fixed tank, RF shunt and wiring) and the rectifier's input, which takes the
DC power, a conduction loss and a crossover loss. The rectifier's output is a Thevenin source
on the peak input whose conductance grows with the peak input, the limiter is a knee, and the
reservoir integrates the difference with ddt. The model bench (``abbrect.model``) fits every
parameter at the corner it is given, from the blocks alone with the rail held by a source:
the rectifier on a grid of 15 peak inputs and rails, the bank at codes 0, 16 and 31 at a 1.5 V
rail and at code 16 at a 1.0 V rail, the rest of the port at one point, the limiter fed at 5 and
150 uA, and the reservoir from one .ac point. It then runs the transistors of the RF blocks
behind the source and coil at the eight points of model_agreement, which no fit sees.

These failures were met on the way (model bench at typical, schematic bank, extracted
rectifier, unless a corner is named):

- The first rectifier harness drove rf_p and rf_n about ground. With the rail held at 1.0 to
  1.9 V the bridge then drew 60 to 480 uA from the rail. The drive now floats, as the coil
  does, and the rectifier finds its own common mode; without the rectifier the common mode is
  held at half the rail.
- A Thevenin output with a fixed resistance missed the rectifier's current by up to 18 uA. The
  output conductance grows from about 30 uS at 1.3 V peak to 190 uS at 2.5 V, so it is now
  proportional to the peak input less a threshold, which fits within 1.8 uA. A fixed efficiency
  missed the input power by up to 111 uW; the conduction loss (peak input times current) and a
  crossover loss (fourth power of the peak input) fit within 5.4 uW.
- With the bank fitted at one rail the model's tank was 3 to 4 fF short of the chain's at low
  power, and the model read 5.6% low at -12 dBm into 60 kOhm at typical and 9.7% low at ff_hot.
  The bank's drivers and lift run from the rail, so an open unit keeps more capacitance on a low
  rail: 66.7 fF at code 16 on a 1.0 V rail against 64.3 fF on 1.5 V. A second code-16 run on the
  low rail now scales the bank with the rail, and the worst error fell to 2.7% at typical and
  4.5% at ff_hot.
- The model still puts the tank about 2.5 fF under the chain's at -8 dBm (107.4 fF against
  110.0 fF from the port admittance of the chain at 2.11 V peak and 1.543 V). The same chain
  with its rail held by a source, started from its operating point, reads 107.6 fF, so the
  difference lies in the state of the slow nodes (bank plates and bus, the fixed tank's gate)
  that the chain reaches from a uic start, which every top bench also uses. The model's best
  code at nominal coil is therefore one to two codes above the transistors'.
- At -6 dBm into 200 kOhm the check's first runs never settled. The limiter's shunt gate starts
  at 0 V and carries about 0.8 pF on a 100 nA OTA, so the rail surged to 2.04 V and took about
  10 us to come back to 1.818 V. A point that the model puts within 20 mV of the knee now
  starts with a 12 us record, and every restart from the fitted final value gets three times
  the record before it. (The check now sweeps the power on one run a load and holds each
  power until it settles, see "CI over its budget". At the knee that takes 6 to 8.5 us.)
- The calibration runs stopped on a time step too small at a code change (trapezoidal
  integration, 20 ns maximum step). They run with Gear integration.
- At -12 dBm into 200 kOhm a coil 5% low leaves the model's rail at code 16 at 0.99 V, under the
  reset's release, so the tag does not start and no search runs. calibration_200k is therefore
  taken with the coil 3% off.

CI over its budget
------------------

Two clean-clone CI runs on another machine of this class failed on time, one after 2 h 38 min
and 758 CPU-minutes, where our own runs had taken 244 and 269. We measured each bench alone at
typical under ``/usr/bin/time -v`` (README, "Benches") and one run of the top with ngspice's
``rusage all``. Half a microsecond of the top at typical from a discharged start took 21.5 s
of analysis here: 1451 equations, 10,019 time points and 3.2 iterations a point, with 72% of
the time in device evaluation. The step sits at its 50 ps maximum throughout. With the bank
taken out the same run had 569 equations and took 7.2 s, so the bank's schematic carries two
thirds of the top's time. In the RF chain of the model bench it carries five sixths.

These changes went in, none of them to a circuit or a settling rule:

- pce climbs the codes on one transient run. ngspice runs as a shared library
  (``abbrect/spice.py``), stops at each look, and the climb changes the code by altering the
  bench's pull resistors. Code 16 is held 3 us from its set start, as the single runs were,
  and each later code from 2 us on. Every code is held, in 0.5 us steps, until the settling
  test accepts the record since its code change. At typical the climb took 6.5 CPU-minutes and
  read 24.98%, 1.5367 V, code 15 and 2.096 V, against 24.95%, 1.537 V, 15 and 2.096 V from the
  separate runs.
- The model check sweeps the power from -12 to -6 dBm on one run a load, with each power held
  until it settles. The first power starts from the operating point at the model's rail, as
  before, and the later ones from the settled state of the power before. The transistor rails
  moved by up to 0.4% against the separate runs, within the settling test's 0.5%, so
  rail_error_pct moved too (2.66 to 2.26% at tt, 4.39 to 4.44% at ff_hot).
- The drawn blocks are simulated from Magic's extraction with parallel devices merged
  (``scripts/merge_extraction.py``, run by ``make layout``). The bank's 398 MOS devices become
  189, its eight MIMs two, and its 34 shorted dummies are left out. bank_step read 1.52116% on
  both netlists at typical, and the step bench took 306 s of CPU against 596 s. The rectifier's
  eight devices are four pairs in parallel and become four.
- The RF benches of the top and the model's chain use KLU. Six runs of half a microsecond of
  the top, three with each solver at once, took 19.0 to 19.8 s with KLU and 20.9 to 22.8 s
  without. startup read the same 2.2746 us with both, and pce, rail_low and rail_high read
  the figures of the runs without it. The bank's step bench took 275 s with KLU and 312 s
  without, with the same figures, and uses it too. The rectifier's own bench gained nothing
  (20.6 s against 20.0 s) and keeps the default solver.

Two things were tried and left out:

- A 100 ps maximum step halved the top's time, but rail_low at typical read 1.303 V and
  897.9 MHz against 1.372 V and 902.3 MHz at 50 ps. The tank at 900 MHz needs the shorter step.
  rail_high agreed within 2 mV.
- Device bypass saved 7% on one run and changed the iteration count.

Calibration stays in the model bench. The locked rows calibration and calibration_cycles read
``model.cal_hits`` and ``model.cal_cycles``, so a bench of its own can't feed them. The
hold-swap fault therefore still reruns the whole model bench at typical, about 20
CPU-minutes, of which the 160 calibrations take about 5.

The CI run of 28da69a took 173.8 CPU-minutes and 45 min 11 s, against 244.4 CPU-minutes
before, and is still over the 160 CPU-minutes of its budget. The model bench takes about 70
of them and the RF benches of the top about 77. What is left is set by the bank's schematic,
which carries two thirds of every top run and five sixths of every chain run, and by its open
plates, which hold the chain's first point at -12 dBm into 200 kOhm for 6.5 us at typical.
Neither can change without changing the bank.

KLU was first set for every bench of the top, and the CI run of 1585b0f failed on it. At tt
the loop bench's operating point fell back to gmin stepping, which overflowed in the kit's
poly resistor ("1.44173e+160 out of range"), so ngspice reported an error and
limiter_stability was not measured. Every offset sample needed gmin stepping too, and two of
them ended in the transient fallback, where a latch can be left unsettled. With the default
solver both benches find their operating points directly. KLU is now set in the decks of the
RF benches and the model's chain only. The RF benches start with uic. The chain's operating
point needs dynamic gmin stepping with KLU, which completes, and it lies within 0.35 mV of the
default solver's at every node (tt, 200 kOhm, one run of each).

The shared library brought two failures of its own:

- It does not read the ``.spiceinit`` that signoff leaves in ``SPICE_USERINIT_DIR``, so the
  first climb loaded the kit without HSPICE compatibility. The session now issues that file's
  lines before it loads a deck.
- The stop time went to ngspice with six digits. A stop could then fall just short of the time
  asked for, and the session refused the run ("the run ended at 1.2000e-05 s, before
  1.2000e-05 s"). The stop now has twelve digits.

Parasitics that follow the corner
---------------------------------

The top now simulates a port whose passive parts follow the kit's capacitance corner:

- the rectifier's merged extraction with every capacitor written as a multiple of
  ``sw_fox_cap`` (``rectifier.scaled.spice``, written by ``scripts/merge_extraction.py``);
- the estimated wire loads in ``circuit/abbrect.spice`` and the model's chain, in the same form;
- the bank's and the fixed tank's schematics with each MIM's plate capacitance to the
  substrate (``scripts/add_plates.py``, run by ``make layout``). The plates come from Magic's
  extraction of one lone MIM of each size (``layout/mim_plate.tcl``) and are scaled the same
  way. A 15 x 15 um MIM puts 1.54 fF from its top plate and 6.46 fF from its bottom plate on the
  substrate, a 6 x 6 um one 0.59 and 2.07 fF.

The kit sets ``sw_fox_cap`` to 1.19 at ss_cold (cap high) and 0.81 at ff_hot (cap low).
signoff's ``extracted`` key can't read a capacitor written as an expression ("cannot read the
value in 'C0 rf_n rf_p {1.79131e-15*sw_fox_cap}'") and takes no corner in its path, so the top
takes the three netlists through the ``netlist`` key, as they are. The block configurations
keep Magic's plain values, and ``scripts/scaled_block_rows.py`` runs their benches once on
copies scaled to ss_cold and ff_hot (signoff/pending, ``scaled_extractions``).

First run on the honest port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the fixed tank as it was (four 6.75 um gates and a 17 x 17 um MIM a side), rail_low
collapsed at every corner: 0.12 V at tt, 0.11 V at ss_cold and 0.84 V at ff_hot, all still
falling at 8 us, with the port reading 130, 135 and 121 fF (signoff sim of rail_low at each
corner, run once outside CI). The bank's bus MIMs carry most of the new capacitance: each bus
gets 25.8 fF of bottom plate and each RF net 6.2 fF of top plate.

We measured the whole port with the admittance harness of the bank's bench (rail held at
1.35 V, 1.7 V peak across the port, code 16, fundamental current after 1 us): rectifier, bank,
fixed tank, limiter with its bias, and the wire loads, on the old and the new netlists (run
once outside CI):

.. list-table::
   :header-rows: 1

   * - Port at code 16
     - tt
     - ss_cold
     - ff_hot
   * - plain values, no plates
     - 105.8 fF, 18.2 uS
     - 106.5 fF, 18.2 uS
     - 105.0 fF, 17.5 uS
   * - scaled, with plates, fixed tank as it was
     - 124.0 fF, 18.1 uS
     - 129.7 fF, 18.1 uS
     - 118.2 fF, 17.4 uS
   * - scaled, with plates, fixed tank re-trimmed
     - 105.6 fF, 17.9 uS
     - 110.9 fF, 17.9 uS
     - 100.3 fF, 17.2 uS

The plates add 18.2 fF at typical. The passive share of the port (wiring and
plates) is now about 21 fF of 106 fF, so the port moves by +5.0% at ss_cold and -5.0% at
ff_hot, against +0.7% and -0.8% before.

Fixed tank re-trimmed
~~~~~~~~~~~~~~~~~~~~~

The fixed tank's four gates a side gave about 19 fF across the port and its two 17 x 17 um
MIMs another 4.7 fF of plate, so the new 18.2 fF could only come out of it. Each side is now
one native gate and a 6 x 6 um MIM, which still carries only about a sixth of the swing. On
the harness the gate moved the port by 0.63 fF a micrometre (4.5, 5.5 and 6.5 um read 103.1,
103.8 and 104.4 fF at typical), and 8.6 um brings it back to 105.6 fF. Its loss resistor was
scaled to the narrower channel (21.7 Ohm), and the fixed tank's conductance fell from about
0.9 uS to 0.07 uS.

On the rail_low deck with the code changed (run once outside CI, tt):

.. list-table::
   :header-rows: 1

   * - Code
     - Rail at -12 dBm into 200 kOhm
     - Port resonance with the nominal coil
   * - 15
     - 1.3735 V
     - 909.8 MHz
   * - 16
     - 1.3785 V
     - 903.3 MHz
   * - 17
     - 1.3575 V
     - 896.9 MHz

So code 16 is the best code at typical again, by 5 mV over code 15, and the coil stays at
284 nH. A smaller coil would have kept the fixed tank but put the tank at 130 fF, where one
code is under 1.2% of it and bank_step fails at every corner.

The corners on the honest port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the re-trimmed fixed tank, the CI run of 3923ad8 meets pce, rail_mid_code, rail_high_power,
surge_peak, startup and the system rows, and misses rail_low_power, tank_resonance and
best_code at ss_cold and ff_hot. At -12 dBm into 200 kOhm and code 16 the rail reads 1.237 V at
ss_cold (880.6 MHz) and had not settled at ff_hot after 8 us (1.198 V over the last 50
periods). The best code at -8 dBm into 60 kOhm is 12 at ss_cold and 19 at ff_hot. The port
moves by 5.0% each way, about 3.3 codes, against 0.7 to 1.4% before, and code 16 falls off
resonance. The rail at the right code is still there (rail_low deck with the code changed, run
once outside CI):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Rail at -12 dBm into 200 kOhm
     - Port resonance
   * - ss_cold
     - 13
     - 1.406 V
     - 901.0 MHz
   * - ss_cold
     - 14
     - 1.372 V
     - 893.9 MHz
   * - ff_hot
     - 19
     - 1.331 V
     - 905.0 MHz
   * - ff_hot
     - 20
     - 1.313 V
     - 897.5 MHz

The two corners lie about 3.3 codes either side of typical, and code 16 loses about 170 mV
against the best code at ss_cold and about 120 mV at ff_hot. No single tuning carries both over 1.3 V at code 16, and moving the
typical tuning towards one corner takes the same from the other.

-12 dBm margin
~~~~~~~~~~~~~~

One design attempt was made at the -12 dBm margin, on the port's conductance, and adopted. The
re-trimmed fixed tank has one narrow gate behind a 6 x 6 um MIM a side, and its conductance
fell from about 0.9 uS to 0.07 uS. At typical the rail at code 16 rose from 1.372 V to
1.379 V, with the resonance moved by 1 MHz (903.3 against 902.3 MHz).

The harness splits the rest of the port's 17.9 uS (ss_cold) and 17.2 uS (ff_hot). The bank
takes 2.7 uS, the fixed tank 0.07 uS and the RF shunt under 0.03 uS. The rectifier and wiring
take the remaining 15 uS, most of it the power that the bridge delivers to the held rail. By
a rough estimate, with the bank's whole conductance gone the bridge's share of the port's power
would rise by about 15% and the rail by about 7%, some 90 mV. That bounds what a conductance
cut could give, against 60 to 100 mV missing at code 16 at ss_cold and ff_hot, and the bank's
share is
in its open units' junctions and switch channels, which its redesign takes up. The bridge's
loss was not changed. It is drawn, and its sizes are set by the input peak (see "Input peak").
The margin that rail_low_power needs at the capacitance corners has to come from a smaller
passive share, mostly the bank's bus MIMs.

Start-up range
~~~~~~~~~~~~~~

Start-up at -12 dBm into 200 kOhm runs at code 16. On the rail_low deck with the coil changed
(each run once outside CI, none settled after 8 us), the rail at typical reads 1.248 V with
the coil 5% low and 1.242 V with it 5% high, above the 1.15 V release. With the coil off in the
same direction as the capacitance corner it stays under release: 0.92 V at ff_hot with the
coil 5% low and 0.59 V at ss_cold with the coil 5% high.

Block rows on scaled extractions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``scripts/scaled_block_rows.py`` ran the rectifier's and the bank's own benches once on their
merged extractions scaled to ss_cold and ff_hot. rectifier_rail read 1.474 and 1.414 V, against
1.474 and 1.408 V on Magic's values, and bank_step 1.326% and 1.699%, against 1.399% and
1.676%. The scaled bus capacitance at ss_cold takes bank_step to within 0.03% of its lower
limit.

CI's cost
~~~~~~~~~

The CI run of 3923ad8 let signoff start four runs at a time, because single rail_low runs had
taken about 290 s of CPU beside two others and 830 to 850 s beside eight while we trimmed the
tank. In CI each run kept its wall time (rail_low 4.7 to 5.1 minutes, against 5.0 to 5.2 with
eight at a time in a signoff run of the same tree). CI took 188.6 CPU-minutes and 57 min 40 s,
against 194.7 and 49 min 15 s for the same tree at signoff's default (CI run of 1d171c5). The
slow runs of the trim had shared the machine with more runs than it has cores. A 3% saving,
within this machine's spread, was not worth 8.5 minutes, and the default stays. The CPU over the 173.8
CPU-minutes of 28da69a comes from the corners of the honest port: pce climbs four codes down
at ss_cold and three up at ff_hot, and the model's chain at ss_cold holds its first point for
its whole count before it gives up.

The drawn port
--------------

Port budget
~~~~~~~~~~~

``scripts/port_budget.py`` (``make port-budget``) drives the port with 1.7 V peak at 900 MHz,
the -12 dBm operating amplitude, with the rail held at 1.35 V and the bank at code 16. A
zero-volt source in each lead of each part gives that part's own fundamental current, read over
20 periods after 1 us, so one run holds the whole budget at one corner. Each corner runs a
second time with every capacitance that follows ``sw_fox_cap`` set to zero, and the difference
is the part's passive share (wiring and MIM plates). The first table and the drawn bank's figures
below come from two runs of the script on the tree of dc2b3e5 (the second with the drawn bank),
outside CI. The top's port, with the bank's schematic and plates:

.. list-table::
   :header-rows: 1

   * - Part
     - tt (fF)
     - Passive at tt (fF)
     - ss_cold
     - ff_hot
     - Conductance at tt (uS)
   * - rectifier, extracted
     - 14.03
     - 4.27
     - +3.3%
     - -2.2%
     - 15.24
   * - bank, schematic and plates
     - 77.92
     - 14.07
     - +4.8%
     - -5.0%
     - 2.66
   * - fixed tank, schematic and plates
     - 7.36
     - 1.00
     - +4.1%
     - -4.5%
     - 0.07
   * - RF shunt (limiter)
     - 3.82
     - 0
     - +7.9%
     - -8.1%
     - 0
   * - wire estimates between blocks
     - 2.50
     - 2.50
     - +19%
     - -19%
     - 0
   * - whole port
     - 105.63
     - 21.84
     - +5.0%
     - -5.0%
     - 17.95

The rectifier's conductance is the power that the bridge delivers to the held rail. Without its
passive share the port moves by +1.0% at ss_cold and -1.3% at ff_hot, which is the share of the
MOS and MIM parts. The passive share is 20.7% of the port, and at 19% it adds about 3.9% in the
same direction.

With the drawn bank's merged and scaled extraction in place of its schematic the bank reads
98.20 fF, of which 33.65 fF is passive, and the port reads 125.91 fF with 41.41 fF (33%)
passive (+7.6% and -7.8% at ss_cold and ff_hot). Magic's values in that extraction, summed over
both sides, put the bank's passive capacitance here:

.. list-table::
   :header-rows: 1

   * - Between
     - Both sides (fF)
     - What it is
   * - bus and supplies
     - 75.2
     - the bus MIMs' bottom plates (25.8 fF a side) and the trunk along the row
   * - gate nets and supplies
     - 39.3
     - each unit's gate strap and poly, behind its loss resistor, so on the bus at 900 MHz
   * - plates and supplies or control lines
     - 42.4
     - in series with the open units, so it shrinks the step more than it grows the bank
   * - RF nets and supplies
     - 9.9
     - the feeds to the bus MIMs' top plates
   * - gate nets and plates
     - 16.2
     - in parallel with the units
   * - bus and RF nets
     - 162.8
     - met4 over met3 under the MIMs, which Magic counts beside the MIM device

About 62 fF a side hangs between the bus and the supplies. The bus carries about 93% of the
swing, so it reaches the port almost in full.

What the budget allows
~~~~~~~~~~~~~~~~~~~~~~

tank_resonance allows 2% of the mid-code tank. The MOS and MIM parts take 1.0 to 1.3% of it,
so the passive share may add 0.7 to 1.0%, which at 19% is 4 to 5 fF of the 106 fF tank. The
rectifier's own extracted wiring (4.3 fF) and the wire estimates between blocks (2.5 fF) already
pass that before any bank or fixed tank is counted. tank_resonance is therefore out of reach on
any drawn port with this rectifier, and stays pending with its figures.

The bank's bus stack sets a floor of its own. Its MIMs must be large beside the units on the
bus (about 134 fF a side at code 16), so that the MIM's corner (+13% and -13% for a 15 x 15 um
device, area and perimeter together) reaches the bank only in part. Each MIM puts 1.4% of
itself on the bus as bottom plate, which moves at 19%. For a stack k times the units on its
bus, the stack moves the bank by about 0.19 x 0.014 k f + 0.13 / (1 + k) of itself, where f = k / (1 + k)
is the share of the swing on the bus. Today's stack (k = 13.7) gives 4.3%. The least is 3.3%
near k = 6, worth 0.6% of the tank, and it takes 8% off every step (f from 0.93 to 0.86). The
drawn bank's ss_cold step, 1.399% of the tank, would then miss bank_step's 1.3%, and the
units can't widen within their drawn column. A smaller stack alone therefore does not open
the way to a drawn bank, and none was drawn (hand estimate, no run).

The drawn bank's trunk and gate nets carry about 31 fF a side. Halving them and the stack
together would bring the drawn port without the fixed tank from 118.6 to about 105 fF at
typical, inside the 110 fF that resonates with the nominal coil, but with a passive share near
25% and 8% off every step (hand estimate from the tables above). The drawn bank needs a
different split, in which much less of the tank hangs on a bus that swings, and the rail at
-12 dBm needs the margin for a tank that moves by about 3% with the corner. Neither was
reached here (design review, D1).

Fixed tank drawn
~~~~~~~~~~~~~~~~

``layout/tank_capacitor.tcl`` draws the fixed tank from the kit's generators, one side as a
cell placed twice, the second time mirrored. The gate device and its loss resistor sit under
the MIM's bottom plate, so the top node is a via stack, and rf_p and rf_n are the MIMs' top
plates with no wiring. The resistor's heads are cut to one contact row through the generator's
own setting, and the clamp and resistor have no guard ring. It passes DRC and LVS in
``signoff/tank_capacitor.toml``, whose row holds its conductance at the -12 dBm amplitude to
2 uS on its merged extraction.

Drawn as it was (8.6 um of gate in four fingers a side), the cell read 9.21 fF across the port
at typical on the port budget, against 7.36 fF for its schematic with MIM plates. About 6 fF a
side lies between the gate-side nodes and vss: the MIM's bottom plate (2.07 fF), the via stack,
clamp and resistor head (0.57 fF) and the gate's poly ends and strips (3.47 fF). We drew and
extracted three gate widths in four fingers and two in two fingers, and read the port at
typical on the budget harness (run once each outside CI):

.. list-table::
   :header-rows: 1

   * - Gate
     - Fixed tank (fF)
     - Passive (fF)
     - Port (fF)
   * - 8.6 um, 4 fingers
     - 9.21
     - 2.85
     - 107.47
   * - 5.6 um, 4 fingers
     - 7.40
     - 2.91
     - 105.67
   * - 6.0 um, 4 fingers
     - 7.66
     - 2.90
     - 105.93
   * - 6.4 um, 4 fingers
     - 7.91
     - 2.90
     - 106.17
   * - 5.6 um, 2 fingers
     - 7.17
     - 2.67
     - 105.43
   * - 5.9 um, 2 fingers (built)
     - 7.36
     - 2.67
     - 105.63

Two fingers leave fewer poly ends on the gate node, and 5.9 um puts the port back at the
105.63 fF of the schematic cell. The loss resistor follows the new channel and fingers
(37.3 Ohm). One finger failed DRC in the script as written and was not pursued. On the rail_low
deck at typical with the code changed (run once outside CI), codes 15, 16 and 17 read 1.3736,
1.3787 and 1.3573 V, and the resonance at code 16 is 903.3 MHz, as before the drawn cell.

The drawn cell is a third passive, so it moves by +8.4% and -8.4% at the capacitance corners
(7.98 and 6.74 fF), against about +4% and -4.5% for the schematic with plates, and the port now
moves by +5.3% and -5.3%. Its own bench integrates with Gear at 200 points a period, because
under trapezoidal integration the first drawn cell's gate nodes rang by milliamperes at
ss_cold (7.49 against about 9.4 fF). The top's benches keep trapezoidal integration at 50
points a period, where the budget harness reads the first drawn cell within 0.1% of the Gear
figure at all three corners.

A bus stack that shields itself
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bus MIMs' bottom plates (25.8 fF a side) are the largest single item on the bus. We tried
a stack in which the bus is the middle plate of a kit MIM pair on one footprint: a
cap_mim_m3_1 from met3 up to met4 and a cap_mim_m3_2 from met4 up to met5, with met3 and met5
on the RF net and met4 on the bus. The bus is then shielded from the substrate, and the pair
holds twice the capacitance of one footprint, so two 15 x 15 um footprints a side replace four.
On the port budget, with each footprint's met3 putting 6.46 fF and its met5 an estimated 0.5 fF
on the RF net and nothing on the bus (schematic, run once outside CI):

.. list-table::
   :header-rows: 1

   * - Bank at code 16
     - tt (fF)
     - Passive at tt (fF)
     - ss_cold
     - ff_hot
   * - four 15 x 15 um MIMs a side
     - 77.92
     - 14.07
     - +4.8%
     - -5.0%
   * - two stacked pairs a side
     - 70.82
     - 6.98
     - +3.2%
     - -3.4%

The whole port then moves by +3.9% and -3.9% instead of 5.0%. Put back to 105.6 fF with a
larger fixed tank, it would move by about 3.8% (estimate), which is still about 2.5 codes at the
capacitance corners. On the drawn bank it would take about 7 fF off the port, which leaves the
drawn port without a fixed tank at about 111 fF with 30% of it passive, because the trunk and
the gate nets stay. The stack was not adopted: it needs a two-level plate model in
``scripts/add_plates.py`` and a new MIM cell in the drawn bank, and alone it closes no row.

Time-outs on the drawn fixed tank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of 815ea7b passed, but two runs took more than a third of their time-outs. Startup
at ss_cold took 3.4 minutes of its 10, because the rail now releases at 4.94 us against 4.46 us
before, and the hold-swap fault's rerun of the model bench at tt took 15.7 minutes of its 45.
The time-outs are now 11 and 48 minutes. The same run took 200.5 CPU-minutes, against 201.6 in
the CI run of 3da182b, so the fixed tank's own configuration and its extraction in the top cost
about nothing. The CI run of 43b7e58 took 195.7 CPU-minutes, with startup at ss_cold in
3.0 minutes and the fault's model rerun in 15.8. The CI run of 5e32890, with the same figures,
ran about 9% slower (216.2 CPU-minutes): startup at ss_cold 3.7 minutes, pce at ss_cold 12.5
and the fault's model rerun 17.1, each over a third of its time-out. The time-outs are now 13,
40 and 55 minutes, set after that run. The CI run of b550c61, the first on them, ran out of none
and took 174.9 CPU-minutes.

A lower lift for the open plates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At code 16 the open plates are the upper half's, lifted by a follower from the rail to two
drops below it, so at -6 dBm they ride near the 1.8 V rail. We fed the upper followers from
vref instead of the rail, which holds the open plates' lowest point near 0.25 V, and ran the
bank's schematic alone (each run once outside CI):

.. list-table::
   :header-rows: 1

   * - Upper lift from
     - Plate peak, ff_hot, 2.34 V peak, rail 1.8 V, 4 us
     - Code 16, ss_cold
     - Steps down and up, ss_cold
     - bank_step, ss_cold
   * - the rail (built)
     - 2.268 V (1.536 V lowest)
     - 64.45 fF
     - 1.726, 1.688 fF
     - 1.533%
   * - vref
     - 1.585 V (0.363 V lowest)
     - 68.55 fF
     - 1.635, 1.467 fF
     - 1.332%

The plates then stay well inside 1.95 V, but an open upper unit keeps more of its channel and
the up step falls by 13%. On the drawn bank, whose ss_cold step is 1.399%, that would leave
about 1.22%, under bank_step's 1.3%. This is the first recorded attempt at a defined plate
level (signoff/pending, plate_level). The level has to come with a unit that holds its step,
or with devices rated for the swing.

Integration on the drawn bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic gives most fingers of the bank's native devices no source area, as in the fixed tank, and
the bank's step bench integrates trapezoidally at 50 points a period. We ran the bench's deck
at ss_cold with Gear at 200 points a period (run once outside CI). It read 73.50, 97.46, 99.01,
100.68 and 123.82 fF at codes 0, 15, 16, 17 and 31, against 74.04, 98.12, 99.66, 101.28 and
123.99 fF in CI, and bank_step 1.410% against 1.399%. The same deck trapezoidal at 200 points
a period read 95.54 fF at code 15, 2% under Gear, so a trapezoidal figure on the drawn cells
needs a Gear run beside it whenever the time step changes.
