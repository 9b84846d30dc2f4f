# abbrect

abbrect is the RF power front end of a passive UHF RFID tag on SKY130. A gate cross-connected
complementary bridge rectifies the 900 MHz carrier onto a 20 pF on-chip reservoir, which is the
rail of the tag logic. A shunt limiter holds the rail near 1.82 V and a power-on reset releases
the tag near 1.15 V. After release a hill-climb search compares held rail samples with a
StrongARM comparator and steps a 5-bit MIM bank across the RF input until a step shows no gain,
so the tag keeps its read range when the antenna is detuned.

```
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
```

## Results

The datasheet (`doc/datasheet.rst`) gives the pins, the operating conditions, the absolute
maximum ratings, every row at the three corners and the main curves. The model rows come from
the Verilog-A rail model (`model/abbrect_rail.va`), fitted at each corner by the model bench.
Every figure below is from `signoff run` in the CI run of 815ea7b on a clean clone (2026-12-26,
section CI below). The "Netlist" column says what was simulated:

- "extracted rectifier and fixed tank, schematic bank": the top, with the rectifier and the
  fixed tank from their merged extractions and the bank from its schematic, each of its MIMs
  with its plate capacitance to the substrate from a one-device extraction. Every wiring and
  plate capacitance, and the wire estimates between the blocks, follow the kit's capacitance
  corner (`sw_fox_cap`, x 1.19 at ss_cold and x 0.81 at ff_hot);
- "extracted rectifier", "extracted bank" and "extracted fixed tank": the block alone on its
  merged extraction, with Magic's values at every corner (signoff's `extracted` key can't take
  scaled values; the scaled figures are below the table);
- "schematic": the block's schematic; "model": the rail model; "RTL" and "routed": the logic.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| pce (-8 dBm, 60 kOhm, best code) | >= 20% | 25.12% | 26.08% | 23.60% | extracted rectifier and fixed tank, schematic bank | met |
| pce_typical (stretch) | >= 30% | 25.12% | | | extracted rectifier and fixed tank, schematic bank | stretch, not met |
| rail_mid_code | >= 1.3 V | 1.544 V | 1.442 V | 1.396 V | extracted rectifier and fixed tank, schematic bank | met on the schematic bank, fails on the drawn bank |
| best_code (project) | 14 to 18 | 15 | 12 | 19 | extracted rectifier and fixed tank, schematic bank | pending |
| input_peak_8dbm (project, at the best code) | <= 1.95 V | 2.101 V | 2.134 V | 2.058 V | extracted rectifier and fixed tank, schematic bank | pending |
| rail_low_power (-12 dBm, 200 kOhm) | >= 1.3 V | 1.379 V | 1.218 V | not settled (1.186 V at 8 us) | extracted rectifier and fixed tank, schematic bank | pending, fails on the drawn bank at every corner |
| tank_resonance (project) | 891 to 909 MHz | 903.3 MHz | 879.0 MHz | not measured | extracted rectifier and fixed tank, schematic bank | pending |
| rail_high_power (-6 dBm, 200 kOhm) | 1.75 to 1.95 V | 1.815 V | 1.810 V | 1.798 V | extracted rectifier and fixed tank, schematic bank | met on the schematic bank, fails on the drawn bank |
| surge_peak (project) | <= 1.95 V | 1.816 V | 1.811 V | 1.800 V | extracted rectifier and fixed tank, schematic bank | met |
| input_peak (project, -6 dBm) | <= 1.95 V | 2.331 V | 2.302 V | 2.338 V | extracted rectifier and fixed tank, schematic bank | pending |
| startup | <= 20 us | 2.25 us | 4.94 us | 2.59 us | extracted rectifier and fixed tank, schematic bank | met on the schematic bank, fails on the drawn bank |
| reset_release (10 and 100 us ramps) | 1.05 to 1.25 V | 1.135 to 1.157 V | 1.141 to 1.161 V | 1.128 to 1.153 V | schematic | met |
| reset_release_mismatch (20 samples, both ramps) | 1.05 to 1.25 V | 1.123 to 1.172 V | | | schematic | met |
| reset_low_rail (project) | <= 0.2 | 9.4e-5 | 3.8e-4 | 7.4e-5 | schematic | met |
| clamp_mismatch (20 samples) | 1.75 to 1.95 V | 1.809 to 1.857 V | | | schematic | met |
| limiter_stability (worst over shunt current) | >= 45 deg | 85.1 deg | 84.7 deg | 85.5 deg | schematic | met |
| idle_current | <= 2 uA | 0.663 uA | | | schematic | met |
| comparator_offset (sigma, 30 samples) | <= 6 mV | 2.63 mV | 2.49 mV | 2.85 mV | schematic | met |
| system_rail (with logic, coil +5%, at 22 us) | >= 1.3 V | 1.534 V | | | extracted rectifier and fixed tank, schematic bank | met on the schematic bank, fails on the drawn bank |
| system_search | >= 2 steps | 4 | | | extracted rectifier and fixed tank, schematic bank | met on the schematic bank, fails on the drawn bank |
| search_first_step (project) | 1 | 1 | | | extracted rectifier and fixed tank, schematic bank | met |
| search_gains (project) | >= 2 | 2 | | | extracted rectifier and fixed tank, schematic bank | met |
| rectifier_rail (rectifier alone) | >= 1.3 V | 1.436 V | 1.474 V | 1.408 V | extracted rectifier | met |
| bank_step (bank alone) | 1.3 to 1.8% | 1.521% | 1.399% | 1.676% | extracted bank | met |
| tank_capacitor_g (project, fixed tank alone) | <= 2 uS | 0.073 uS | 0.085 uS | 0.064 uS | extracted fixed tank | met |
| model_agreement (model against transistors, code 16) | <= 5% | 2.34% | not measured | 13.23% | model, extracted rectifier and fixed tank, schematic bank | pending |
| calibration (model, -8 dBm, coil +-5%, 40 offsets) | >= 38 of 40 | 40 | | | model | met |
| calibration_cycles (stretch) | <= 40 | 34 | | | model | met |
| calibration_200k (project, model, -12 dBm, coil +-3%) | >= 38 of 40 | 40 | | | model | met |
| calibration_200k_cycles (project, stretch) | <= 40 | 29 | | | model | met |
| logic_bench (Icarus, around the rail equations) | 0 failures | 0 | | | RTL | met |
| logic_reset (unknown outputs after reset) | 0 | 0 | | | RTL | met |
| flow_setup (slow and fast Liberty, 5% derate) | >= 0 ns | 787.6 ns | | | routed | met |
| flow_hold | >= 0 ns | 0.228 ns | | | routed | met |
| flow_routing | 0 violations | 0 | | | routed | met |

The RF rows that miss all miss at ss_cold and ff_hot, for one reason. About 23.5 fF of the
105.6 fF port at code 16 is MIM plate and wiring, which follows the capacitance corner, so the
port moves by +5.3% at ss_cold and -5.3% at ff_hot, about 3.5 codes, and code 16 is then off
resonance. The drawn fixed tank added 1.7 fF of that share. The rail is still there at the right
code: at -12 dBm into 200 kOhm it read 1.406 V at code 13 at ss_cold and 1.331 V at code 19 at
ff_hot before the fixed tank was drawn, and pce at the best code holds at every corner (design
notes, "Parasitics that follow the corner" and "The drawn port"). The bank's bus carries most
of that share, and the bank's redesign for a drawn port is the next piece of work. Before the
plates and the scaling went in, CI (28da69a) met every row but the input peaks, at 1.372, 1.392
and 1.333 V for rail_low_power.

On copies of the merged extractions scaled to the corner (`scripts/scaled_block_rows.py`, run
once outside CI on the tree of 3923ad8), rectifier_rail reads 1.474 and 1.414 V and bank_step
1.326% and 1.699% at ss_cold and ff_hot. On the drawn fixed tank of 815ea7b (run once outside
CI), tank_capacitor_g reads 0.089 and 0.062 uS.

The plot below is drawn by `scripts/plot_system.py` from the system bench's waveform of the
CI run of 3923ad8 (tt, extracted rectifier, schematic bank and fixed tank). The CI run of
815ea7b, with the fixed tank drawn, gave the same codes and a release at 1.1475 V. The reset holds rst_n low from the
first carrier cycle and releases at 1.148 V. The search rejects code 17 (6 to 11 us), then
keeps 15 and 14 on a higher rail each time and steps to 13 at 21 us,
where the run ends. The spike to 31 at 11 us is the plot reading the five code bits while they
change at slightly different times; the rail shows no dip at that carry step.

![Power-up and search at typical](doc/system_tt.png)

Checks made once outside CI at typical. The code sweep ran on the netlist of this table
(extracted rectifier and fixed tank, schematic bank with its plates, scaled wiring). The settle check and the
carry step ran on the netlist before the plates and the scaling (the settle check with that of
the CI run of 4e94a14, the carry step on 3b4e022) and were not repeated:

- Code sweep at -12 dBm into 200 kOhm, nominal coil (`benches/rail_low.sp` with the code
  changed, after the drawn fixed tank's re-trim): the rail reads 1.3736, 1.3787 and 1.3573 V at
  codes 15, 16 and 17, so code 16 is best by 5 mV (design notes, "Fixed tank drawn").
- Settle check (design review R4): pce at code 16 started 5% above and 5% below its final rail
  (1.5367 V) and held until the settling test accepted it read 24.833% and 24.832%, a spread
  of 0.006% against 1% (`scripts/settle_check.py`).
- Carry step from code 17 to 15 at -12 dBm into 200 kOhm (`benches/carry_step.sp`): the rail
  dipped by 5 mV, from 1.352 V to 1.347 V, against the reset's falling threshold of 0.99 V, and
  rst_n stayed high.

Crossings (standalone, schematic, once outside CI, on the tree before the rectifier was drawn
and before the bank moved to its shared bus, 00686d0). ss_low is slow transistors with low
capacitance at 0 C, ff_high fast with high capacitance at 70 C, ff70 fast at 70 C with the
locked ff_hot capacitance and a 1.3 V rail for the blocks on the rail:

| Bench | Figure | ss_low | ff_high | ff70, 1.3 V rail |
|---|---|---|---|---|
| rail_low | rail_v (resonance) | 1.403 V (914.7 MHz) | 1.322 V (894.8 MHz) | |
| rail_high | rail_v, peak_v, vdiff_peak_v | 1.822, 1.835, 2.324 V | 1.767, 1.768, 2.292 V | |
| clamp | rail_v at 5 and 150 uA | 1.826, 1.831 V | 1.818, 1.824 V | 1.818, 1.824 V |
| por | release_v at 10 and 100 us ramps | 1.165, 1.141 V | 1.147, 1.127 V | 1.147, 1.126 V |
| offset | offset_mv, nominal devices | -0.5 mV | 0.5 mV | -0.5 mV |

Every row holds at the crossings but input_peak, which is pending at every corner. The
mid-code resonance at ss_low is 914.7 MHz, outside the 891 to 909 MHz that tank_resonance
asks at the locked corners, and rail_low still reads 1.403 V there. At ff_high the rail at
-6 dBm is still rising at 8 us (1.767 V at the end of the run).

## Layout

The rectifier, the tuning bank and the fixed tank are drawn by short Magic scripts
(`layout/rectifier.tcl`, `layout/tuning_bank.tcl`, `layout/tank_capacitor.tcl`). The rectifier,
the fixed tank, the bank's MIMs and its decode are placed from the PDK's device generators. The bank's unit devices, resistors and ties are painted from the
kit's layers, because the generators' guard rings and contact heads would load the plates.
`make layout` builds both into `build/layout/CELL/CELL.gds`, and `make layout-plot` renders
the pictures below from those files with KLayout. Each block has its own configuration of kind analog, with DRC, LVS,
capacitance-only extraction and one row on the block alone. `make layout` also extracts each
GDS in Magic with signoff's settings and writes the netlist that every configuration
simulates (`extracted`), with parallel devices merged by `scripts/merge_extraction.py`: MOS
devices of equal model, size, terminals and junctions become one device with m, shorted
dummies are left out, and equal MIMs on the same plates are merged the same way. signoff's
LVS matches that netlist against the schematic. The bank's 398 MOS devices become 189, and
its step bench runs in half the time with the same figures (design notes, "CI over its
budget"). The same script writes a copy with every capacitor scaled by the kit's field-oxide
corner parameter, which the top includes through signoff's `netlist` key. `make layout` also
draws and extracts one lone MIM of each size that the schematic cells use
(`layout/mim_plate.tcl`), and `scripts/add_plates.py` writes the bank's schematic with those
plate capacitances for the top (`build/plates/`). The three blocks:

| Block | Size | DRC, LVS | Own row (extracted, worst corner) | In the top |
|---|---|---|---|---|
| rectifier | 76.8 um2 | pass | rectifier_rail, at least 1.3 V: 1.408 V at ff_hot | merged extraction, capacitors scaled to the corner |
| tuning_bank | 141.3 x 86.0 um | pass | bank_step, 1.3 to 1.8%: 1.399% at ss_cold | schematic with MIM plates (pending) |
| tank_capacitor | 16.9 x 7.8 um | pass | tank_capacitor_g, at most 2 uS: 0.085 uS at ss_cold | merged extraction, capacitors scaled to the corner |

The rectifier's rows are placed A B B A, NMOS below and PMOS above, each device in a guard ring
tied to its source. rf_p runs above each row and rises on the left, rf_n runs below it and
rises on the right. The extraction adds 5.10 fF from rf_p and 4.87 fF from rf_n to the
supplies and 1.79 fF between them, and the fixed tank capacitor was cut to bring the
mid-code resonance back (design notes, "Drawn rectifier in the tank").
rectifier_rail is the rail across 200 kOhm at -12 dBm behind the source and nominal coil,
with a kit MIM on each side swept over 8.6 to 11 um to stand in for the search (1.436, 1.474
and 1.408 V at tt, ss_cold and ff_hot, `signoff run signoff/rectifier.toml`). The planted
layout fault (`tests/faults/rectifier_gate_via.patch`, one gate via1 left out) fails lvs.

![Rectifier layout](doc/rectifier_layout.png)

The bank is one row of unit columns between two stacks of four 15 x 15 um MIMs, one stack a
side, each feeding the bus that carries every unit's gate. Each column holds a unit's p half
above its axis and its n half below, with the switch (and in the lower half the native start
device) on the axis, and each plate stays on li inside its column. The extraction puts 1.2 to
1.4 fF on a plate a unit, and bank_step reads 1.521, 1.399 and 1.676% at tt, ss_cold and ff_hot
(the smaller of the two steps at mid code, bank alone at 1.7 V peak, `signoff run
signoff/tuning_bank.toml`). The drawn bank still can't go into the top. On it the tag does not
leave reset at -12 dBm (design notes, "Bank on a shared bus"). Its extraction reads 98.0 fF at
code 16 against 63.7 fF on the schematic, because about 40 fF a side lies between each bus and
vss, mostly the MIMs' bottom plates over the substrate and the bus trunk.
That fills the tank before the rectifier and the RF shunt are counted, so the top is simulated
on the bank's schematic, with the plate capacitance of its bus MIMs (design notes, "Bank on a
shared bus" and "Parasitics that follow the corner").

![Tuning bank layout](doc/tuning_bank_layout.png)

The fixed tank is one side drawn as a cell and placed twice, mirrored. On each side the gate
device and its loss resistor sit under the MIM's bottom plate, so the top node is a via stack,
and rf_p and rf_n are the MIMs' top plates with no wiring. Its extraction puts about 6 fF a side
between the gate-side nodes and vss, so drawn it read 9.21 fF across the port against 7.36 fF
for its schematic with plates, and its gate went from 8.6 um in four fingers to 5.9 um in two.
In the top it reads 7.36 fF at typical, 2.67 fF of it passive, and code 16 is again the best
code at -12 dBm into 200 kOhm at typical (design notes, "Fixed tank drawn").
tank_capacitor_g is its conductance across the port at 1.7 V peak and 900 MHz, alone, on its
merged extraction (0.073, 0.085 and 0.064 uS at tt, ss_cold and ff_hot, `signoff run
signoff/tank_capacitor.toml`).

![Fixed tank layout](doc/tank_capacitor_layout.png)

## Commands

The whole circuit at typical, with the search logic, from a discharged rail at -8 dBm into
60 kOhm with the coil 5% high. It writes `doc/system_tt.png` (rail, rst_n and code against
time):

    make system-plot

The datasheet's curves (`doc/rail_power.png`, `doc/rail_code.png`, `doc/calibration.png`),
from the model bench's tables of the last `signoff run` of the top:

    make datasheet-plot

Everything that CI runs (the tests, the rail model, the layouts, then `signoff run` of
`signoff/rectifier.toml`, `signoff/tuning_bank.toml`, `signoff/tank_capacitor.toml` and
`signoff/abbrect.toml`, each whole):

    make check

Each part's capacitance, passive share and conductance on the RF port at code 16 and the
-12 dBm amplitude, at the three corners (`scripts/port_budget.py`, about 6 CPU-minutes, outside
CI; `BANK_NETLIST=build/layout/tuning_bank/tuning_bank.scaled.spice` takes the drawn bank):

    make port-budget

The project needs `signoff`, the sign-off tool installed on the design machine, besides
ngspice 45 with its shared library (pce and the model bench stop and resume one run through
it), Icarus Verilog 13, OpenVAF (`make model` compiles the rail model), Yosys and
OpenROAD with the stock flow under FLOW_HOME, Magic with sky130A under PDK_ROOT, and Python 3.11 with
spicelib, NumPy, SciPy, Matplotlib and pytest (`.ci/run` installs the Python packages). The last line of `signoff run` is its verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which `make check` prints first.

## Cells

| Cell | File | Ports |
|---|---|---|
| abbrect | circuit/abbrect.spice | rf_p rf_n vrail vss ibias vref clk_in clk rst_n cmp b4 b3 b2 b1 b0 track_a track_b strobe |
| rectifier | circuit/rectifier.spice | rf_p rf_n vrail vss |
| tuning_bank | circuit/tuning_bank.spice (typed out by scripts/gen_tuning_bank.py) | rf_p rf_n vrail vss vref rst_n b4 b3 b2 b1 b0 |
| tank_capacitor | circuit/tank_capacitor.spice | rf_p rf_n vref vss |
| sample_hold | circuit/sample_hold.spice | vrail vss track_a track_b hold_a hold_b |
| comparator | circuit/comparator.spice | vrail vss inp inn strobe out |
| limiter | circuit/limiter.spice | vrail vss vref nbias rf_p rf_n |
| por | circuit/por.spice | vrail vss vref nbias rst_n |
| bias | circuit/bias.spice | vrail vss ibias nbias |
| reservoir | circuit/reservoir.spice | vrail vss |
| tune_search | rtl/tune_search.sv | clk rst_n cmp code[4:0] track_a track_b strobe done |

The bench supplies the 1 MHz clock (1 kOhm, 1 ns edges), the 0.6 V reference (10 kOhm) and the
100 nA bias (100 MOhm). Every RF bench drives the top from a floating 50 Ohm differential sine
through two coil halves with Q = 30 (`benches/source.inc`). The nominal coil is 284 nH in all, set once in `benches/coil.inc`, which the bank's bench also reads.
The tank is the bridge (14.0 fF), `tank_capacitor` (native gate capacitance behind a MIM,
drawn, 7.4 fF), the bank (77.9 fF at code 16, 14.1 fF of it from its bus MIMs' plates), the RF
shunt (3.8 fF) and the wire estimates between the blocks (2.5 fF), at typical on the port
budget. Every unit of the bank is native gate capacitance on a bus fed through one MIM stack a
side, so no MIM carries the swing on its own. About 23.5 fF of the 105.6 fF port at code 16 is
wiring and MIM plate, which follows the capacitance corner, and the port moves by +5.3% at
ss_cold and -5.3% at ff_hot (design notes, "The drawn port").

## Benches

Each bench runs at tt, ss_cold and ff_hot unless its row names fewer corners. The CPU column is
user and system time from `/usr/bin/time -v` around `signoff sim ... BENCH --corner tt`, run
once for each bench on the tree of 28da69a, before the MIM plates and the fixed tank's re-trim,
on this machine with other runs sharing its eight cores; a bench with
mismatch samples is divided by its runs. ngspice runs on one thread. The model bench runs its
two chain sweeps at once and then four calibrations at once, and its figure is their sum.
"Simulated" is the transient time of one run at tt. "Runs" counts the runs of one CI run,
with the fault reruns.

| Bench | Kind | Conditions | Figures | Simulated | CPU a run | Runs |
|---|---|---|---|---|---|---|
| pce | command (`python3 -m abbrect.pce`) | top, -8 dBm, 60 kOhm, one run: code 16 held 3 us from a 1.65 V rail, then the climb, each code held from 2 us on until it settles | pce_pct, rail_mid_v, best_code, absorbed_uw, vdiff_peak_v | 9 us of the top (4 codes) | 6.5 min | 3 |
| rail_low | deck and post (`python3 -m abbrect.rail_low`) | -12 dBm, 200 kOhm, code 16, rail started at 1.3 V | rail_v, resonance_mhz | 8 us of the top | 5.8 min | 3 |
| rail_high | deck | -6 dBm, 200 kOhm, code 16, from 0 V | rail_v, vdiff_peak_v, peak_v; for the absolute-maximum table bus_peak_v, gate_node_peak_v, plate_peak_v, bus_plate_peak_v | 8 us of the top | 5.8 min | 3 |
| startup | deck | -12 dBm, 200 kOhm, from 0 V, stops at release (20 us at most) | release_us | 2.3 us of the top | 1.6 min | 3 |
| system | deck with d_cosim and post (`python3 -m abbrect.system`) | top with the logic, -8 dBm, 60 kOhm, coil +5%, from 0 V | rail_v, release_v, code_steps, first_up_rejected, down_steps_gained | 22 us of the top | 19.7 min | 1 |
| clamp | deck | limiter, bias, reservoir at 5 and 150 uA | rail_v | 80 us | 0.8 s | 20 |
| loop | deck | limiter loop broken at the OTA input, .ac at three shunt currents | pm_deg | none | 1.5 s | 3 |
| por | deck | rail ramps of 10 and 100 us | release_v, low_ratio | 250 us | 2.5 s | 26 |
| offset | deck | hold and comparator at 1.4 V, ramped step | offset_mv | 61 us | 7.0 s | 90 |
| iq | deck | por, comparator, hold, limiter and bias at 1.5 V, clock running | iq_ua | 30 us | 4.4 s | 1 |
| rail (rectifier.toml) | deck | merged extraction of the rectifier behind the source and coil, -12 dBm, 200 kOhm, 12 MIM tank sizes | rail_v, tank_w_um | 60 us of the bridge | 0.7 min | 3 |
| step (tuning_bank.toml) | deck | merged extraction of the bank at 1.7 V peak, rail held at 1.35 V, codes 0, 15, 16, 17 and 31, 20 periods after 1 us | step_pct, cap and Q at each code | 5.1 us of the bank | 5.1 min | 3 |
| admittance (tank_capacitor.toml) | deck | merged extraction of the fixed tank alone at 1.7 V peak, vref at 0.6 V, 20 periods after 4000, Gear at 200 points a period | g_us, cap_ff | 4.5 us of the fixed tank | 0.4 min (on the tree of 815ea7b) | 3 |
| model | command (`python3 -m abbrect.model`) | fits of the RF blocks alone with the rail held; the RF blocks behind the source and coil, one run a load (60 and 200 kOhm) from -12 to -10, -8 and -6 dBm at code 16, each power held until it settles; at tt, 160 calibrations with the RTL in d_cosim, the model, and the transistor reset, hold and comparator | rail_error_pct, best_code (the model's); at tt cal_hits, cal_cycles, cal_hits_200k, cal_cycles_200k | 26.5 us of the chain at tt (18.5 us into 200 kOhm, 8 us into 60 kOhm), and the fits | 19.7 min at tt, with the calibrations | 4 |
| logic | command (`python3 -m abbrect.logic`), no corners | Icarus bench of tune_search around the rail's L-match equations, with the reset test | failures, unknown_outputs | none | 1 s | 2 |
| flow | command (`python3 -m abbrect.flow`), no corners | stock OpenROAD flow on sky130hd, slow and fast Liberty, 1 MHz, 5% derate (`flow/run.sh`) | setup_slack_ns, hold_slack_ns, violations | none | 1.4 min | 1 |

Outside CI: `benches/carry_step.sp` and `scripts/settle_check.py`, each run once at typical.

The top costs about 43 s of CPU a simulated microsecond at typical here with the default
solver and 38 s with KLU. Half a microsecond from a discharged start has 1451 equations and
10,019 time points (the 50 ps maximum step throughout), and 72% of its time is device
evaluation. The bank's schematic takes two thirds of it: without the bank the same run has
569 equations and takes a third of the time. The RF benches of the top and the model's chain
use KLU; the block benches keep the default solver (design notes, "CI over its budget").

## CI

`.ci/run` installs make, patch and the Python packages, checks that ngspice, Icarus, OpenVAF,
Yosys, OpenROAD with the stock flow, Magic, signoff and the sky130A Magic setup are present,
and runs `make check`. The CI run of 815ea7b on a clean clone with an empty HOME (2026-12-26)
exited 0 after 49 min 52 s of wall time on 8 cores and 200.5 CPU-minutes (user and system time
of `.ci/run` and everything it started, from `/usr/bin/time -v`). It ended SIGNOFF PASS for
the rectifier, the bank and the fixed tank and SIGNOFF OPEN for the top, with every failure on
the pending list. The CI run of 43b7e58, which shares the layout scripts' paint procedures
(with byte-identical extractions), raises two time-outs and updates the documents, gave the
same figures, verdicts and caught faults in 49 min 17 s and 195.7 CPU-minutes, and the CI run
of 5e32890 (the port budget reads its wire loads from the top) did the same in 53 min 20 s and
216.2 CPU-minutes. The CI run of b550c61, which changes documents only, did the same in
43 min 8 s and 174.9 CPU-minutes, so this machine varies by about a fifth from run to run on
the same work. The failures:
input_peak and input_peak_8dbm at every corner, and rail_low_power, tank_resonance, best_code
and model_agreement at ss_cold and ff_hot. All four planted faults
were caught: the rectifier's missing gate via fails lvs, the reset's divider tap one segment
low fails reset_release, the swapped hold phases fail calibration, and the inverted decision
sense fails logic_bench.

Earlier runs, before the fixed tank was drawn: the CI run of 3923ad8 (2026-12-25) exited 0
after 57 min 40 s and 188.6 CPU-minutes with the same verdicts for the rectifier, the bank and
the top. That run let signoff start four runs at a time, against one for each core before. The
CI run of 1d171c5, which differs only in going back to signoff's default and in the documents, gave
the same figures, verdicts and caught faults, and took 194.7 CPU-minutes and 49 min 15 s. Four
runs at a time saved about 3% of the CPU (within what this machine varies from run to run)
and cost 8.5 minutes of wall time, so the default stays.
The CI run of 3da182b, after a clean-up of the two netlist scripts that leaves their outputs
byte for byte the same, gave the same figures, verdicts and caught faults in 49 min 52 s and
201.6 CPU-minutes. Its longest runs against their time-outs: model at tt 14.6 of 45 minutes,
pce at ss_cold 10.9 of 35, startup at ss_cold 3.0 of 10 and system 19.3 of 75.

Before the MIM plates and the scaled wiring, the CI run of 28da69a took 173.8 CPU-minutes and
45 min 11 s. The honest port costs more at the corners: pce climbs from code 16 to 12 at
ss_cold and to 19 at ff_hot, and the model bench's chain at ss_cold runs through its whole
hold count at -12 dBm before it gives up. Before the cost work of the last issue CI took 244.4
and 269.0 CPU-minutes (6ba87f1 and 9a63752).

Each bench's time-out (`minutes`) is at least three times its longest wall time in the CI runs
of 28da69a, 3923ad8, 1d171c5, 815ea7b, 43b7e58 and 5e32890, the longest in parentheses: system
75 minutes (20.9), pce 40 (12.5, ss_cold in the CI run of 5e32890), both rail benches 25 (6.7),
the model bench 55 (17.1, the hold-swap fault's rerun at tt in the CI run of 5e32890), the
bank's step bench 20 (4.9), startup 13 (3.7, ss_cold in the CI run of 5e32890), the flow 15
(1.2) and every other bench 5 (under 0.6). The CI runs of 815ea7b and 5e32890 each found runs
over a third of their time-outs, and those time-outs were raised after the run (pce 35 to 40,
startup 11 to 13, model 48 to 55). The CI run of b550c61, the first after that raise, ran out of
no time-out. The longest single run is the system bench.

CI is inside its wall-time limit and over its CPU budget of 160 CPU-minutes, which keeps a
2-core machine inside CI's 120 minutes (signoff/pending, ci_cpu). The model bench at tt runs
twice, once more for the hold-swap fault: the locked rows calibration and calibration_cycles
read `model.cal_hits` and `model.cal_cycles`, so calibration can't move to a bench of its own
(signoff/pending, calibration_bench). Two thirds of every top run and five sixths of every
chain run is the bank's schematic, whose slow open plates also set how long the chain's points
at -12 dBm take to settle. The redesign of the bank for the drawn port is the next lever
(design review, D1, D3 and D6).

## Notes

- `doc/datasheet.rst` is the datasheet.
- `doc/design_review.rst` holds the review findings and the runs that cover them.
- `doc/design_notes.rst` keeps each design failure with its cause and fix.
- The power measurement (`abbrect.power`) averages v times i over whole carrier periods on the
  simulator's own time points, and accepts a run only when an exponential fitted to the
  per-period rail means puts the last 50-period window within 0.5% of its final value.
