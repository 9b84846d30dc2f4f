abbrect datasheet
=================

abbrect is the RF power front end of a passive UHF RFID tag on SKY130. A gate cross-connected
complementary bridge rectifies the 900 MHz carrier onto a 20 pF on-chip reservoir, which is the
rail of the tag logic. A shunt limiter holds the rail near 1.82 V and a power-on reset releases
the tag near 1.14 V. After release a hill-climb search steps a 5-bit capacitor bank across the
RF input, compares held rail samples with a StrongARM comparator and keeps each step that
raises the rail, so the tag keeps its read range when the antenna is detuned.

Block diagram
-------------

::

   50 Ohm differential   coil halves (outside the core)
   source ----/\/\---------UUUU----- rf_p --+------------+------------+
                                            | tuning_bank| rectifier  |
   source return ----------UUUU----- rf_n --+------------+            |
                                              ^ b4..b0                +-- vrail --> tag logic
                                              |                       +-- reservoir (20 pF)
                                              |                       +-- limiter (vref, nbias)
                                              |                       +-- por (vref, nbias) --> rst_n
                                              |                       +-- sample_hold (A, B) --> comparator
                                              |                                                      | cmp
                                              +------------------ tune_search (clk, rst_n) <---------+

The fixed part of the tank (``tank_capacitor``) and the RF shunt of the limiter sit across
rf_p and rf_n beside the bank.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rf_p, rf_n
     - RF input
     - Differential antenna port, behind the external L-match coil
   * - vrail
     - output
     - Rectified rail, 1.3 to 1.95 V in operation, on a 20 pF reservoir
   * - vss
     - ground
     -
   * - ibias
     - input
     - 100 nA bias current, drawn from vrail
   * - vref
     - input
     - 0.6 V reference
   * - clk_in, clk
     - input, output
     - 1 MHz clock in, buffered clock to the search logic
   * - rst_n
     - output
     - Power-on reset, low until the rail passes the release point
   * - cmp
     - output
     - Comparator decision, high when hold_b is above hold_a
   * - b4 to b0
     - input
     - Tuning code from the search logic, rail levels; code 16 while rst_n is low
   * - track_a, track_b, strobe
     - input
     - Sample-and-hold phases and comparator strobe from the search logic

``tune_search`` (``rtl/tune_search.sv``) is the search logic, with ports clk, rst_n, cmp,
code[4:0], track_a, track_b, strobe and done. It leaves reset at code 16, waits INIT_WAIT = 4
cycles, and takes SETTLE = 3 cycles after each code change.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Available input power
     - -12 to -6 dBm from a 50 Ohm differential source
   * - Carrier
     - 900 MHz
   * - Coil
     - 284 nH in all, Q = 30, nominal; the search covers about 5% of detuning
   * - Load
     - 60 to 200 kOhm
   * - Rail
     - 1.3 to 1.95 V
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 1 MHz

Absolute maximum ratings
------------------------

The port is characterised up to -6 dBm of available power. The table gives the highest
voltage across each group of devices at -6 dBm into 200 kOhm at code 16, over the whole 8 us
run from a discharged rail, surge included (rail_high bench, CI run of 815ea7b, extracted
rectifier and fixed tank, schematic bank with its MIM plates). The clamps' figures are the
node's peak less the 0.6 V reference on their gate and drain. The 1.8 V devices are held to
1.95 V by the project's rows. The open bank plates still rise at the end of the run, so their
figure is a lower bound.

.. list-table::
   :header-rows: 1

   * - Node
     - Devices
     - Across
     - Rating
     - tt
     - ss_cold
     - ff_hot
   * - rf_p, rf_n
     - bridge, 1.8 V
     - gate to drain
     - 1.95 V
     - 2.331 V
     - 2.302 V
     - 2.338 V
   * - vrail
     - every block on the rail, 1.8 V
     - rail to vss
     - 1.95 V
     - 1.816 V
     - 1.811 V
     - 1.800 V
   * - bank bus
     - unit gates, 3.3 V native
     - bus to plate
     - 3.3 V
     - 2.223 V
     - 2.133 V
     - 2.312 V
   * - bank bus
     - bus clamp, 1.8 V low-VT
     - bus to reference
     - 1.95 V
     - 1.629 V
     - 1.540 V
     - 1.719 V
   * - bank plates
     - switches, ties and clamps, 1.8 V
     - plate to vss
     - 1.95 V
     - 1.838 V
     - 1.586 V
     - 2.079 V
   * - fixed tank gate node
     - gate, 3.3 V native
     - node to vss
     - 3.3 V
     - 2.111 V
     - 2.026 V
     - 2.201 V
   * - fixed tank gate node
     - clamp, 1.8 V low-VT
     - node to reference
     - 1.95 V
     - 1.511 V
     - 1.426 V
     - 1.601 V

Two groups are over their rating. The bridge sees more than 1.95 V at every corner
(input_peak, pending), and the open plates pass it at ff_hot on the drains of the switches and
ties, which waits on the bank's redesign with a defined plate level.

Characteristics
---------------

Every figure is from the CI run of 815ea7b (``signoff run`` on a clean clone, 2026-12-26) at
the three corners that CI runs: tt (typical, 27 C), ss_cold (slow transistors, high resistance
and capacitance, 0 C) and ff_hot (fast transistors, low resistance and capacitance, 70 C).
Blocks on a fixed supply see 1.5, 1.3 and 1.95 V there, except the comparator offset, taken at a
1.4 V rail that is also its common mode. The RF rows make their own rail. The source column says
what was simulated:

- extracted rectifier and fixed tank, schematic bank: the top with the rectifier and the fixed
  tank from their extracted layouts, and the bank from its schematic with each MIM's plate
  capacitance to the substrate from a one-device extraction. Every wiring and plate capacitance
  follows the kit's capacitance corner (x 1.19 at ss_cold, x 0.81 at ff_hot). The drawn bank is
  not in the top yet (see the README). With the drawn bank in the top the port is far off
  resonance at code 16. The rows taken at code 16 then fail at every corner (rail at -8 dBm into
  60 kOhm, rail at -12 dBm into 200 kOhm, rail at -6 dBm into 200 kOhm), and the tag does not
  leave reset from a discharged rail at -12 dBm, nor at -8 dBm into 60 kOhm with the nominal
  coil or the coil 5% high, so the search never runs there;
- extracted rectifier, extracted bank or extracted fixed tank: the block's own bench on its
  extraction, with Magic's values at every corner;
- schematic: the block's schematic alone;
- model: the rail model, fitted at that corner by the model bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - PCE at -8 dBm into 60 kOhm, best code
     - at least 20%
     - 25.12%
     - 26.08%
     - 23.60%
     - extracted rectifier and fixed tank, schematic bank
   * - PCE at typical (stretch)
     - at least 30%
     - 25.12% (not met)
     -
     -
     - extracted rectifier and fixed tank, schematic bank
   * - Rail at -8 dBm into 60 kOhm, code 16
     - at least 1.3 V
     - 1.544 V
     - 1.442 V
     - 1.396 V
     - extracted rectifier and fixed tank, schematic bank, met on the schematic bank, fails on the
       drawn bank
   * - Best code at -8 dBm into 60 kOhm (project)
     - 14 to 18
     - 15
     - 12
     - 19
     - extracted rectifier and fixed tank, schematic bank, not met at ss_cold and ff_hot
   * - Peak input at -8 dBm, best code (project)
     - at most 1.95 V
     - 2.101 V
     - 2.134 V
     - 2.058 V
     - extracted rectifier and fixed tank, schematic bank, not met
   * - Rail at -12 dBm into 200 kOhm, code 16
     - at least 1.3 V
     - 1.379 V
     - 1.218 V
     - not settled (1.186 V at 8 us)
     - extracted rectifier and fixed tank, schematic bank, not met at ss_cold and ff_hot; fails
       on the drawn bank at every corner
   * - Mid-code resonance with the nominal coil (project)
     - 891 to 909 MHz
     - 903.3 MHz
     - 879.0 MHz
     - not measured
     - extracted rectifier and fixed tank, schematic bank, not met at ss_cold and ff_hot
   * - Rail at -6 dBm into 200 kOhm
     - 1.75 to 1.95 V
     - 1.815 V
     - 1.810 V
     - 1.798 V
     - extracted rectifier and fixed tank, schematic bank, met on the schematic bank, fails on the
       drawn bank
   * - Peak rail after carrier on at -6 dBm (project)
     - at most 1.95 V
     - 1.816 V
     - 1.811 V
     - 1.800 V
     - extracted rectifier and fixed tank, schematic bank
   * - Peak input at -6 dBm (project)
     - at most 1.95 V
     - 2.331 V
     - 2.302 V
     - 2.338 V
     - extracted rectifier and fixed tank, schematic bank, not met
   * - Start-up to reset release at -12 dBm
     - at most 20 us
     - 2.25 us
     - 4.94 us
     - 2.59 us
     - extracted rectifier and fixed tank, schematic bank, met on the schematic bank, fails on the
       drawn bank
   * - Reset release, 10 and 100 us ramps
     - 1.05 to 1.25 V
     - 1.135 to 1.157 V
     - 1.141 to 1.161 V
     - 1.128 to 1.153 V
     - schematic
   * - Reset release, 20 mismatch samples
     - 1.05 to 1.25 V
     - 1.123 to 1.176 V
     -
     -
     - schematic
   * - rst_n over the rail below release (project)
     - at most 0.2
     - 9.4e-5
     - 3.8e-4
     - 7.4e-5
     - schematic
   * - Limiter rail at 5 and 150 uA, 20 mismatch samples
     - 1.75 to 1.95 V
     - 1.809 to 1.857 V
     -
     -
     - schematic
   * - Limiter phase margin, worst over shunt current
     - at least 45 deg
     - 85.1 deg
     - 84.7 deg
     - 85.5 deg
     - schematic
   * - Reset, comparator, hold and limiter current at 1.5 V
     - at most 2 uA
     - 0.663 uA
     -
     -
     - schematic
   * - Comparator offset sigma, 30 samples
     - at most 6 mV
     - 2.63 mV
     - 2.49 mV
     - 2.85 mV
     - schematic
   * - Rail with the logic at 22 us, coil +5%
     - at least 1.3 V
     - 1.534 V
     -
     -
     - extracted rectifier and fixed tank, schematic bank, met on the schematic bank, fails on the
       drawn bank
   * - Code changes made by the search
     - at least 2
     - 4
     -
     -
     - extracted rectifier and fixed tank, schematic bank, met on the schematic bank, fails on the
       drawn bank
   * - First step up rejected (project)
     - 1
     - 1
     -
     -
     - extracted rectifier and fixed tank, schematic bank
   * - Down steps kept (project)
     - at least 2
     - 2
     -
     -
     - extracted rectifier and fixed tank, schematic bank
   * - Rectifier alone behind the coil, -12 dBm into 200 kOhm
     - at least 1.3 V
     - 1.436 V
     - 1.474 V
     - 1.408 V
     - extracted rectifier
   * - Smaller code step at mid code, bank alone
     - 1.3 to 1.8%
     - 1.521%
     - 1.399%
     - 1.676%
     - extracted bank
   * - Fixed tank conductance at 1.7 V peak, alone (project)
     - at most 2 uS
     - 0.073 uS
     - 0.085 uS
     - 0.064 uS
     - extracted fixed tank
   * - Model against transistors, -12 to -6 dBm, code 16
     - at most 5%
     - 2.34%
     - not measured
     - 13.23%
     - model and extracted rectifier and fixed tank, schematic bank; not met at ss_cold and ff_hot
   * - Calibration at -8 dBm into 60 kOhm, coil +-5%
     - at least 38 of 40
     - 40
     -
     -
     - model
   * - Cycles to a held code (stretch)
     - at most 40
     - 34
     -
     -
     - model
   * - Calibration at -12 dBm into 200 kOhm, coil +-3% (project)
     - at least 38 of 40
     - 40
     -
     -
     - model
   * - Cycles to a held code at 200 kOhm (project, stretch)
     - at most 40
     - 29
     -
     -
     - model
   * - Logic bench failures
     - 0
     - 0
     -
     -
     - RTL
   * - Logic outputs unknown after reset
     - 0
     - 0
     -
     -
     - RTL
   * - Setup slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 787.6 ns
     -
     -
     - routed netlist
   * - Hold slack
     - at least 0 ns
     - 0.228 ns
     -
     -
     - routed netlist
   * - Routing violations
     - 0
     - 0
     -
     -
     - routed netlist

Five rows of the top are not met:

- input_peak and input_peak_8dbm. The peak differential input is the rail plus the two
  conduction drops of the bridge, and no bridge sizing tried keeps it under 1.95 V while the
  rail still reaches 1.3 V at -12 dBm (design notes, "Input peak"). The bridge devices see that
  peak between gate and drain.
- rail_low_power, tank_resonance and best_code at ss_cold and ff_hot. About 21 fF of the
  106 fF port is MIM plate and wiring, which moves with the capacitance corner, so the port
  moves by +5.0% at ss_cold and -5.0% at ff_hot, about 3.3 codes. At code 16 the port is then
  off resonance. The search still finds the rail at ss_cold and ff_hot: at -12 dBm into
  200 kOhm the rail reads 1.406 V at code 13 at ss_cold and 1.331 V at code 19 at ff_hot (rail_low
  deck with the code changed, run once outside CI).
- model_agreement at ss_cold and ff_hot, with the port off resonance (design notes,
  "Parasitics that follow the corner").

Start-up at -12 dBm into 200 kOhm begins at code 16, before the search runs. At typical the
rail at code 16 reaches about 1.24 V with the coil 5% low or 5% high (1.248 V and 1.242 V
after 8 us, not yet settled), above the 1.15 V release. With the coil 5% off in the same
direction as the capacitance corner it stays under release: 0.92 V at ff_hot with the coil 5%
low and 0.59 V at ss_cold with the coil 5% high, both still moving after 8 us (rail_low deck
with the coil changed, each run once outside CI before the fixed tank was drawn). The tag
therefore starts at -12 dBm on the bank's schematic over a coil range of about 5% either way at
typical, and less at the capacitance corners.

Curves
------

The curves below are drawn by ``scripts/plot_datasheet.py`` from the model bench's tables of
the same CI run.

Rail and PCE against available power at code 16 with the nominal coil, into 60 kOhm (circles,
solid) and 200 kOhm (squares, dashed). Lines are the model at tt and ff_hot, markers the
transistors of the RF blocks behind the source and coil (extracted rectifier and fixed tank,
schematic bank).
The model bench stopped at ss_cold before its tables, so that corner is left out. At ff_hot the
model reads 7 to 13% under the transistors up to -8 dBm (model_agreement, pending).
Above about -8 dBm into 200 kOhm the limiter holds the rail near 1.82 V.

.. image:: rail_power.png

Rail against code at -8 dBm into 60 kOhm at typical, on the model, with the coil at nominal
and 5% off. The model's best code lies above the transistors': at -8 dBm into 60 kOhm with the
nominal coil it is 17 at tt and 20 at ff_hot, against the transistors' 15 and 19 (model.best_code
and pce.best_code, CI run of 815ea7b; the model bench gave no figure at ss_cold). Calibration
hits are counted against the model's own swept optimum, not the transistors' best code.

.. image:: rail_code.png

Calibration outcomes on the model at typical: the held code less the swept optimum for each of
the 40 offsets (6 mV sigma, fixed seeds) at each coil.

.. image:: calibration.png

Power-up with the search logic at typical, -8 dBm into 60 kOhm, coil 5% high (system bench,
extracted rectifier, schematic bank and fixed tank, CI run of 3923ad8). rst_n releases at
1.148 V and the search then rejects code 17 and climbs down to 13. The CI run of 815ea7b, with
the fixed tank drawn, made the same code steps and released at 1.1475 V.

.. image:: system_tt.png

Layouts
-------

The rectifier (76.8 um2) is drawn with its cross-coupled pairs placed A B B A, and the fixed
tank (16.9 x 7.8 um) as two mirrored sides, each a native gate and its loss resistor under a
6 x 6 um MIM. Both run in the top from their extractions. The bank (141.3 x 86.0 um) is drawn
and passes DRC and LVS, but its extraction adds about 34 fF across the port, more than the tank
has room for, so the top still runs on its schematic. On the drawn bank the tag does not leave
reset at -12 dBm (design notes, "Bank on a shared bus").

.. image:: rectifier_layout.png

.. image:: tank_capacitor_layout.png

.. image:: tuning_bank_layout.png

Crossings
---------

The shortest benches were run once outside CI at slow transistors with low capacitance
(0 C), fast transistors with high capacitance (70 C), and fast at 70 C with a 1.3 V rail for
the blocks on the rail. These runs predate the drawn rectifier and the shared-bus bank and were
not repeated. Every row held at the crossings but input_peak, and they cost the following:

- The mid-code resonance moves to 914.7 MHz at slow transistors with low capacitance, outside
  the 891 to 909 MHz held at the locked corners, while the rail at -12 dBm into 200 kOhm still
  reads 1.403 V.
- At fast transistors with high capacitance the rail at -6 dBm into 200 kOhm is 1.767 V and
  still rising at the end of the 8 us run, and start-up takes 2.76 us.
- The limiter holds 1.818 to 1.831 V and the reset releases at 1.126 to 1.165 V at every
  crossing.
