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

RESULTS_TABLE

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
| tuning_bank | circuit/tuning_bank.spice (typed out by scripts/gen_tuning_bank.py) | rf_p rf_n vrail vss rst_n b4 b3 b2 b1 b0 |
| sample_hold | circuit/sample_hold.spice | vrail vss track_a track_b hold_a hold_b |
| comparator | circuit/comparator.spice | vrail vss inp inn strobe out |
| limiter | circuit/limiter.spice | vrail vss vref nbias |
| por | circuit/por.spice | vrail vss vref nbias rst_n |
| bias | circuit/bias.spice | vrail vss ibias nbias |
| reservoir | circuit/reservoir.spice | vrail vss |
| tune_search | rtl/tune_search.sv | clk rst_n cmp code[4:0] track_a track_b strobe done |

The bench supplies the 1 MHz clock (1 kOhm, 1 ns edges), the 0.6 V reference (10 kOhm) and the
100 nA bias (100 MOhm). Every RF bench drives the top from a floating 50 Ohm differential sine
through two coil halves with Q = 30 (`benches/source.inc`). The nominal coil is 226 nH in all.
The fixed tank capacitance is one finger capacitor (cap_vpp_11p5x11p7_m1m2_noshield), so the
bank's 16 units are the only MIM across the input at code 16.

## Benches

BENCH_TABLE

## Notes

- `doc/design_review.rst` holds the review findings and the runs that cover them.
- `doc/design_notes.rst` keeps each design failure with its cause and fix.
- The power measurement (`abbrect.power`) averages v times i over whole carrier periods on the
  simulator's own time points, and accepts a run only when an exponential fitted to the
  per-period rail means puts the last 50-period window within 0.5% of its final value.
