Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second
reading added three cases. Each finding below gives the failing case, its severity, the fix
and the bench or test that covers it. Figures quoted in the README name the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power-up from 0 V at -12 dBm into 200 kOhm with rail-powered bank drivers: every switch
       open, the tank resonates about 15% high and the rail stalls near 0.5 V.
     - fatal
     - The units that are closed at code 16 have native switches, which are on with no drive,
       so code 16 is in place from the first carrier cycle; the drivers run from the rail and
       force code 16 while rst_n is low. (The first cut's auxiliary bridge was removed with
       the third review's tank.)
     - startup at every corner; system
   * - R2
     - MIM and junction corners move the mid-code tank several percent, so rail_low_power fails
       at ss_cold and ff_hot.
     - fatal
     - First cut: a finger (vpp) capacitor, which moved with MIM (case S1). Now the fixed part
       and the units closed at code 16 are native gate capacitance behind MIM, and the units
       open at code 16 are MIM (finding C1).
     - rail_low, pce.best_code and startup at ss_cold and ff_hot
   * - R3
     - Coil matched at one point only; rail near 1.24 V at -12 dBm into 200 kOhm.
     - serious
     - One include file holds the source and coil; the coil is chosen from the measured tank
       admittance so that code 16 is best at typical at -12 dBm into 200 kOhm.
     - rail_low at tt
   * - R4
     - Two adjacent 50-period windows accept a rail started 3 to 4% off, so PCE reads 8 to 10%
       high.
     - serious
     - abbrect.power fits an exponential to the per-period means and accepts only a last window
       within 0.5% of the fitted final value; pce holds each code until the test accepts it.
     - tests/test_power.py (rail stopped 3% short is refused); pce. The pce run started 5%
       high and 5% low is not run yet and is in the pending list
   * - R5
     - Bank loss left out of the PCE chain.
     - serious
     - Unit of two 2 x 2 um MIMs in series on each side, 3 um of switch width a unit.
     - pce at every corner, with every block running
   * - R6
     - A 100 nA OTA slews too slowly for a power-up at -6 dBm; the rail overshoots.
     - serious
     - Capacitive fast path from the rail onto the shunt gate, drawing nothing at 1.5 V.
     - rail_high.peak_v (row surge_peak) at every corner, from a discharged rail
   * - R7
     - Device voltage at the clamp, and open plates swinging outside the rails.
     - serious
     - Regulation near 1.82 V. An open plate settles on its own junctions within a few
       carrier cycles and swings from -0.1 to 1.05 V at a 1.7 V peak input, so no junction
       conducts more than at the edge. An off tie draws it toward vrail/2 only through leakage.
       The peak input at -6 dBm is still 2.59 V against 1.95 V, so this finding stays open.
     - rail_high.vdiff_peak_v at every corner (project row, pending); the plate swing was
       read once on a tank harness outside CI
   * - R8
     - OTA and POR offsets times their divider ratios fill the windows.
     - serious
     - 10 um2 OTA pair, 6 um2 POR pair and mirror; POR speed-up capacitor for the 10 us ramp.
     - clamp and por with their samples; por at ff_hot
   * - R9
     - The planned bank fault could not trip its row.
     - serious
     - The hold swap inside sample_hold is planted against the calibration row instead.
     - the hold_swap fault (``tests/faults/hold_swap.patch``) in the faults check
   * - R10
     - CPU time of the PCE runs and the system run.
     - serious
     - ngspice's rate on the top was measured, the step is 50 ps, runs stop at their event
       (release, done), and each bench's CPU time is recorded in the README.
     - README, CI wall time

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 2% resonance shift already costs rail_low_power its margin, and the corner shifts of
       the kit's capacitors can't cancel.
     - serious
     - Held. The first cut's tank at code 16 moved by +18% at ss_cold and -19% at ff_hot,
       because the finger capacitor (+26%, -19%) moved with the bank's MIM. Closed by the flat
       tank of finding C1.
     - rail_low and pce.best_code at ss_cold and ff_hot
   * - S2
     - The system bench passes whatever the comparator says: a stuck comparator still makes
       two code changes.
     - serious
     - Held (the logic bench shows 3 changes for cmp stuck low and for cmp stuck high). The
       system bench now also requires the first step up to be rejected and at least two down
       steps to be kept, each on a higher settled rail.
     - system.first_up_rejected and system.down_steps_gained (project rows); tests/test_system.py
   * - S3
     - The settling time suits 60 kOhm only, so at 200 kOhm rail charging reads as a gain.
     - serious
     - Calibration runs at -12 dBm into 200 kOhm on the model, with the transistor reset
       releasing on the rising rail, and keeps INIT_WAIT = 4 and SETTLE = 3 (finding C5).
     - project row calibration_200k on the model

Third review
------------

The third reading took the first full sign-off run at three corners, found the tank's corner
shift and the bridge's overstress, and added the findings below. The fixes and the runs that
cover them are this project's; the figures they quote are in the design notes and the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Compensating MIM's corner with near-threshold MOS capacitance or lossy finger
       capacitance adds several microsiemens across the port and costs rail_low its margin.
     - fatal
     - ``tank_capacitor``: native gate capacitance held in strong inversion behind a MIM,
       with a hand estimate of its channel resistance as a kit poly resistor (about 0.9 uS at
       code 16). Every bank unit is native gate capacitance on a bus fed through one MIM
       stack a side, and an open unit's plates float, because plates held at the rail let
       the channel form near threshold (Q about 10). No near-threshold MOS or varactor is
       used.
     - project row tank_resonance at every corner; rail_low at every corner; the tank table
       in the design notes
   * - C2
     - The bridge's drop overstresses its devices at -8 dBm as well as at -6 dBm.
     - fatal
     - The PMOS are twice as wide, and an RF shunt across rf_p and rf_n, on the limiter's
       gate, takes the excess at -6 dBm. Wider or shorter bridge devices that bring the drop
       within budget cost rail_low through crossover current (three sizings on the top, about
       sixty on a harness). Still open, with its best figures in the pending list.
     - project rows input_peak and input_peak_8dbm at every corner (pending)
   * - C3
     - A compensated tank fails at the crossings of transistor and capacitor corners.
     - serious
     - The tank's parts move by 3% or less at the crossings (tank table). The crossing runs of
       rail_low, startup and rail_high were made once outside CI.
     - the crossing table in the design notes and the README
   * - C4
     - CI's CPU time.
     - serious
     - Each bench's CPU is measured and recorded; the limiter's divider is two long
       segments and the reset's three; rail_low stops at 8 us. The model bench simulates only
       the RF blocks for its check and the hold, comparator and reset around the model for
       calibration. The bank's transistors take most of each chain run's time (0.5 us of the
       chain took 13.3 s of CPU, 2.4 s without the bank), and CI is over 160 CPU-minutes with
       the model bench (README).
     - CI's CPU-minutes in the README
   * - C5
     - Settling sized at 200 kOhm breaks the 40-cycle stretch row.
     - serious (stretch row)
     - SETTLE stays 3 and INIT_WAIT stays 4. On the model, with the transistor reset releasing
       on a rising rail, calibration at -12 dBm into 200 kOhm held the swept optimum or one code
       from it in every run, so the longer initial wait was not needed.
     - project row calibration_200k and the stretch row calibration_200k_cycles on the model
   * - L1
     - rail_low read an unsettled rail, because the open plates drift for about 10 us.
     - serious
     - The rail_low bench starts the rail at 1.3 V and runs 8 us, and its post step
       (``abbrect.rail_low``) applies the same exponential settling test as pce and refuses an
       unsettled rail.
     - rail_low at every corner; tests/test_rail_low.py
   * - L2
     - The logic drove the core from fixed levels, above the rail at power-up.
     - minor
     - The system bench passes the logic's outputs through rail-powered inverters.
     - system at typical
   * - L3
     - rst_n followed the rail to about 0.4 V at carrier on.
     - serious
     - A low-VT pull-down holds rst_n from a 0.5 V rail, with a MIM on rst_n and a
       three-segment divider (design notes).
     - project row reset_low_rail (por.low_ratio) at every corner
   * - L4
     - The rail dipped by about 150 mV at the carry step from code 17 to 15.
     - serious
     - Traced and measured once at -12 dBm into 200 kOhm against the reset's falling
       threshold (design notes, "Rail dip at a carry step").
     - benches/carry_step.sp, run once outside CI

Fourth review
-------------

The fourth reading took the landed design with the drawn rectifier, the model, the logic and
the datasheet. It read the project as a designer would, extracted one kit MIM in Magic, ran
short block benches, and made two CI runs on clean clones of this machine class. D6 is partly
fixed by the cost work recorded in the README ("Benches" and "CI"), and CI is still over its
CPU budget. D2 and D4 were then closed with the parasitics that follow the capacitance corner,
and D5 in part. D1, D3 and the rest of D5 wait for the drawn port, of which the fixed tank is
drawn and in the top.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The drawn bank is not in the top. Its extraction reads 98.0 fF at code 16 against
       63.7 fF on the schematic, and on it the top's rail falls from 1.3 V to 0.91 V within
       1 us at -12 dBm into 200 kOhm at typical, so the search would never start.
     - fatal
     - Open. The port is budgeted (design notes, "The drawn port"). The drawn bank reads
       98.2 fF at code 16 at typical, 33.7 fF of it passive, with about 62 fF a side between
       each bus and the supplies. A smaller bus stack (hand estimate) and a self-shielding
       stack (schematic) leave no room for it in the tank, so the bank's split has to change.
       The fixed tank is drawn, in the top from its extraction and re-trimmed (design notes,
       "Fixed tank drawn"). The coil stays at 284 nH.
     - ``make port-budget``, run once outside CI; pending layout_tuning_bank; the fixed tank in
       signoff/tank_capacitor.toml and in every top bench of the CI run of 815ea7b
   * - D2
     - The fixed tank leaves out its MIM plates. A 17 x 17 um MIM puts 7.71 fF from its bottom
       plate and 1.75 fF from its top plate on the substrate, about 3.9 fF across the port,
       which would move the mid-code resonance from 902 to about 887 MHz at typical.
     - serious
     - Closed. The fixed tank's and the bank's schematics are simulated with each MIM's plate
       capacitance from Magic's extraction of one lone MIM of the same size, scaled by
       sw_fox_cap (``scripts/add_plates.py``). The fixed tank was re-trimmed for it to one 8.6 um
       gate and a 6 x 6 um MIM a side, and code 16 is the best code at -12 dBm into 200 kOhm at
       typical by 5 mV (design notes, "Parasitics that follow the corner").
     - tank_resonance and best_code in the CI run of 3923ad8: 903.3 MHz and 15 at tt; ss_cold and
       ff_hot miss both (pending, with D4)
   * - D3
     - Open bank plates pass 1.95 V at -6 dBm. At ff_hot from a discharged start the open
       upper plates peak at 2.04 to 2.09 V and still rise, and the bus and the fixed tank's gate
       node reach 2.34 and 2.37 V at their clamps.
     - serious (device voltage)
     - Open. Each open plate is to get a defined DC level that settles within a microsecond and
       costs under 1% of the port's power at -12 dBm, or its devices are to be rated for the
       swing. One attempt, the upper lift fed from vref, brought the plates to 1.585 V but took
       bank_step at ss_cold from 1.533% to 1.332% on the schematic (design notes, "A lower lift
       for the open plates").
     - later a project row on the peak plate, bus and gate-node voltage at -6 dBm
   * - D4
     - The extracted and estimated wiring is one number at every corner, while the kit moves
       field-oxide capacitance by +19% and -19% (sw_fox_cap). With D2's plates, a rail_low run
       read 1.28 V at tt and 1.08 V at ss_cold, both still falling.
     - serious
     - Closed. The top's rectifier, its wire estimates and the MIM plates of D2 are written as
       multiples of sw_fox_cap. signoff's extracted key can't read such values, so the top takes
       them through its netlist key and the block rows run on scaled copies outside CI (pending,
       scaled_extractions). On this netlist the port moves by +5.0% and -5.0% at ss_cold and
       ff_hot, and rail_low_power, tank_resonance and best_code miss there (pending).
     - rail_low_power, tank_resonance and best_code at every corner in the CI run of 3923ad8;
       rectifier_rail and bank_step from ``scripts/scaled_block_rows.py``
   * - D5
     - The model is fitted on an unsettled bank. From an operating-point start the bank at
       code 16 reads 84.19 fF at 1 us and 85.97 fF at 12 us at ff_hot, and the fits read at
       1 us, about one code low.
     - serious
     - Partly closed. The datasheet states the model's best code beside the transistors', that
       calibration is judged against the model's own optimum, and the start-up range at
       -12 dBm. D3's plate level, which removes the drift, waits on the bank's redesign.
     - model.best_code against pce.best_code in the CI run of 3923ad8; the datasheet
   * - D6
     - CI was too slow for its machine. Two clean-clone CI runs failed on time, one of them at
       758 CPU-minutes, against 244 on the machine that made the README's figures. The top
       cost 109 s of CPU a simulated microsecond on that machine.
     - fatal (landing)
     - Partly fixed. pce climbs the codes on one run and the model check sweeps the power on one
       run a load, each point held until the settling test accepts it. The drawn blocks are
       simulated from Magic's extraction with parallel devices merged, the RF benches use KLU,
       and every time-out is at least three times the bench's wall time in CI. CI needed
       173.8 CPU-minutes against 160 (CI run of 28da69a, against 244.4 before), and 194.7 on the
       honest port of D2 and D4 (CI run of 1d171c5). Calibration can't leave the model bench while the
       locked rows read ``model.cal_hits``, so the hold-swap fault reruns the whole model
       bench, and the bank's schematic takes two thirds of every top run.
     - CI's CPU-minutes from ``/usr/bin/time -v`` and each bench's CPU in the README;
       tests/test_spice.py; signoff/pending, ci_cpu and calibration_bench
