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
     - The bank drivers run from an auxiliary bridge on rf_p and rf_n with 0.5 pF of storage
       and a three-diode clamp, and force code 16 while rst_n is low.
     - startup at every corner; system
   * - R2
     - MIM and junction corners move the mid-code tank several percent, so rail_low_power fails
       at ss_cold and ff_hot.
     - fatal
     - The fixed tank capacitance is a finger (vpp) capacitor, the bank's 16 units are the only
       MIM at mid code. The kit moves the finger capacitor with the cap corner in the same
       direction as MIM, so the shifts add rather than cancel (see case S1).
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
       within 0.5% of the fitted final value; pce restarts a run from the fitted value.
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
     - not built yet, listed as pending with the model bench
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
     - Held. The whole tank at code 16 moves by +18% at ss_cold and -19% at ff_hot, because
       the finger capacitor (+26%, -19%) moves with the bank's MIM. Still open, and every row
       it fails is listed in the pending list with its figures.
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
     - Not built yet. The logic has INIT_WAIT and SETTLE parameters; calibration at -12 dBm into
       200 kOhm belongs to the model bench.
     - listed in the pending list with the model bench
