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

Figures are from the schematic (no layout is drawn yet) with estimated wire loads, run by
`signoff run signoff/abbrect.toml` on 2026-12-24 (the run that CI repeats), except where a
`signoff sim` run is named. No figure comes from the model, which is not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| pce (-8 dBm, 60 kOhm, best code) | >= 20% | 25.3% (code 15) | rail collapses, run does not settle | rail collapses, run does not settle | pending |
| pce_typical (stretch) | >= 30% | 25.3% | | | stretch, not met |
| rail_mid_code | >= 1.3 V | 1.539 V | not measured | not measured | pending |
| best_code (project) | 14 to 18 | 15 | not measured | not measured | pending |
| rail_low_power (-12 dBm, 200 kOhm) | >= 1.3 V | 1.336 V | 0.228 V | 0.147 V | pending |
| rail_high_power (-6 dBm, 200 kOhm) | 1.75 to 1.95 V | 1.824 V | 1.120 V | 1.253 V | pending |
| surge_peak (project) | <= 1.95 V | 1.838 V | 1.121 V | 1.254 V | met |
| input_peak (project) | <= 1.95 V | 2.586 V | 1.472 V | 1.621 V | pending |
| startup | <= 20 us | 2.35 us | no release | no release | pending |
| reset_release | 1.05 to 1.25 V | 1.133 to 1.154 V | 1.140 to 1.160 V | 1.126 to 1.148 V | met |
| reset_release_mismatch (20 samples, both ramps) | 1.05 to 1.25 V | 1.120 to 1.173 V | | | met |
| clamp_mismatch (20 samples) | 1.75 to 1.95 V | 1.808 to 1.847 V | | | met |
| limiter_stability (worst over shunt current) | >= 45 deg | 84.2 deg | 83.5 deg | 84.9 deg | met |
| idle_current | <= 2 uA | 0.663 uA | | | met |
| comparator_offset (sigma, 30 samples) | <= 6 mV | 2.63 mV | 2.49 mV | 2.85 mV | met |
| system_rail (with logic, coil +5%, at 22 us) | >= 1.3 V | 1.483 V | | | met |
| system_search | >= 2 steps | 4 | | | met |
| search_first_step (project) | 1 | 1 | | | met |
| search_gains (project) | >= 2 | 2 | | | met |
| model, calibration, logic and flow rows | | | | | not built, pending |

In that run the search rejected code 17 (1.300 V against 1.359 V at code 16), then kept 15
(1.380 V) and 14 (1.441 V), and reset released at 1.155 V. The plot below is from an earlier
`signoff sim signoff/abbrect.toml system --corner tt` with the stop time at 45 us, which shows
the whole climb from 16 down to 9 with the rail higher at every kept step. Part of each early
gain is the rail still charging after release. The bench now stops
at 22 us, after the second kept down step.

At ss_cold and ff_hot the mid-code tank moves by +18% and -19%. The finger capacitor that holds
the fixed tank capacitance moves by +26% and -19% with the cap corner, more than MIM, and the
bank's MIM moves the same way, so nothing cancels. The chip does not start at -12 dBm at those
corners. This is the next piece of work, and every row that it fails is in `signoff/pending`.

![Power-up and search at typical](doc/system_tt.png)

## Commands

The whole circuit at typical, with the search logic, from a discharged rail at -8 dBm into
60 kOhm with the coil 5% high. It writes `doc/system_tt.png` (rail, rst_n and code against
time):

    make system-plot

Everything that CI runs (the tests, then `signoff run signoff/abbrect.toml` whole):

    make check

The project needs `signoff`, the sign-off tool installed on the design machine, besides
ngspice 45, Icarus Verilog 13 and Python 3.11 with spicelib, NumPy, SciPy, Matplotlib and
pytest (`.ci/run` installs the Python packages). The last line of `signoff run` is its verdict.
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
through two coil halves with Q = 30 (`benches/source.inc`). The nominal coil is 288 nH in all.
The tank is the bridge, `tank_capacitor` (native gate capacitance behind MIM, about 30 fF) and
the bank (about 62 fF at code 16). Below code 16 the bank counts with gate units (MIM in
series with native gate capacitance), from 16 up with MIM units, so at mid code no MIM carries
the swing on its own and the tank moves by about 1% at ss_cold and ff_hot.

## Benches

Each bench runs at tt, ss_cold and ff_hot unless its row names fewer corners. CPU times
are for one run on one thread of this machine.

| Bench | Kind | Conditions | Figures | CPU a run |
|---|---|---|---|---|
| pce | command (`python3 -m abbrect.pce`) | top, -8 dBm, 60 kOhm, code 16 then a climb over codes, 3 us a run | pce_pct, rail_mid_v, best_code, absorbed_uw | about 4 min a code, 20 min at tt |
| rail_low | deck | -12 dBm, 200 kOhm, code 16, rail started at 1.35 V, 6 us | rail_v | 5 min |
| rail_high | deck | -6 dBm, 200 kOhm, code 16, from 0 V, 8 us | rail_v, vdiff_peak_v, peak_v | 7.5 min |
| startup | deck | -12 dBm, 200 kOhm, from 0 V, stops at release (20 us at most) | release_us | 2.5 min at tt, 18 min without release |
| system | deck with d_cosim and post (`python3 -m abbrect.system`) | top with the logic, -8 dBm, 60 kOhm, coil +5%, from 0 V, 22 us | rail_v, release_v, code_steps, first_up_rejected, down_steps_gained | 27 min (45 us took 55 min) |
| clamp | deck | limiter, bias, reservoir at 5 and 150 uA | rail_v | 1.5 s |
| loop | deck | limiter loop broken at the OTA input, .ac | pm_deg | under 1 s |
| por | deck | rail ramps of 10 and 100 us | release_v | 6 s |
| offset | deck | hold and comparator at 1.4 V, ramped step | offset_mv | 8 s |
| iq | deck | por, comparator, hold, limiter and bias at 1.5 V, clock running | iq_ua | 7.5 s |

The whole top simulates at 50 to 75 s of CPU a microsecond at a 50 ps step, against 4 s for
the bridge alone. The CI wall time is in the closing section below.

## CI

`.ci/run` installs make, patch and the Python packages, checks that ngspice, Icarus and
signoff are on the PATH, and runs `make check`. The CI run of this landing took 33 min 15 s of wall time on 8 cores
(133 min of CPU), ending SIGNOFF OPEN with every failure on the pending list. The planted POR
fault (`tests/faults/por_tap_low.patch`) was caught: reset_release fails with the tap one
segment low (1.27 to 1.29 V at typical in a `signoff sim` of a patched copy).

## Notes

- `doc/design_review.rst` holds the review findings and the runs that cover them.
- `doc/design_notes.rst` keeps each design failure with its cause and fix.
- The power measurement (`abbrect.power`) averages v times i over whole carrier periods on the
  simulator's own time points, and accepts a run only when an exponential fitted to the
  per-period rail means puts the last 50-period window within 0.5% of its final value.
