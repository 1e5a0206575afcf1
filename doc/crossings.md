# Crossings of the ranges

The five corners of signoff/lna.toml pair the slow process with the low supply and the fast process
with the high supply. The crossings below take the other pairs that the specification's ranges allow,
and set the passives against the transistors. Every figure on this page comes from one run of

```
signoff sim bench/crossings.toml iip3 sparam noise power stab headroom -j 4
```

on the extracted lna_core (capacitances only) with the lna_buf netlist, trim code 2, on the design
before the sink was trimmed (commit 4bbd639; bench/crossings.toml, the same benches as `make
crossings`). It has not been rerun on the circuit as built, whose trim also scales the sink and takes
code 4. The run took 34 minutes on 8 shared cores. CI does not run it.

| Crossing | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | worst case |
| ss_hot_hv | ss | 1.32 V | 105 C | worst case |
| ff_hot_lv | ff | 1.08 V | 105 C | best case |
| ff_cold_lv | ff | 1.08 V | -40 C | best case |
| ss_hot_bcs | ss | 1.08 V | 105 C | best case |
| ff_cold_wcs | ff | 1.32 V | -40 C | worst case |

## Results

| Row (limit) | ss_cold_hv | ss_hot_hv | ff_hot_lv | ff_cold_lv | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| IIP3 on, dBm (at least -7) | +8.35 | +7.56 | +5.13 | +8.05 | +4.70 | +7.99 |
| IIP3 off, dBm | +6.30 | +5.85 | +3.69 | +5.36 | +3.42 | +7.71 |
| Steepest slope on | 3.21 | 3.03 | 3.05 | 3.07 | 3.01 | 3.22 |
| Steepest slope off (at most 3.05) | 3.011 | 3.018 | 3.041 | 3.017 | 3.023 | 3.005 |
| Product split off, dB (at most 2) | 0.67 | 1.14 | 1.72 | 1.91 | 1.68 | 0.27 |
| Gain lost to the compensator, dB (at most 1.5) | 0.44 | 0.30 | 0.21 | 0.24 | 0.20 | 0.47 |
| Injected over own IM3, lower product | 1.45 | 0.72 | 0.34 | 0.90 | 0.30 | 1.73 |
| S21 least, dB (at least 10) | 11.49 | 11.65 | 10.82 | 10.74 | 10.26 | 11.64 |
| S11 greatest, dB (at most -6) | -16.1 | -17.1 | -18.5 | -18.9 | -18.0 | -16.6 |
| NF, dB (at most 5) | 2.43 | 3.31 | 2.94 | 2.19 | 3.08 | 2.38 |
| Rollett K least (above 1) | 284 | 213 | 192 | 244 | 222 | 250 |
| b least (above 0) | 0.30 | 0.31 | 0.23 | 0.24 | 0.27 | 0.27 |
| Ring-down, on over off (at most 1.5) | 0.94 | 0.95 | 0.96 | 0.97 | 0.97 | 0.94 |
| Headroom, mV (at least 50) | 272 | 219 | 91 | 164 | 66 | 247 |
| M2 trough overdrive, mV (at least 50) | 93 | 247 | 256 | 102 | 258 | 90 |
| Supply power, mW | 18.3 | 24.9 | 18.5 | 12.8 | 16.1 | 20.6 |

Every row holds at every crossing, so no crossing was added to the corners of signoff/lna.toml.
The specification sets the power at tt alone. At the high supply with a slow, hot process the LNA
draws 24.9 mW, because IREF is PTAT and the supply is 10 % high.

The crossings bear out two things that the five corners show. The compensator is strongest at
the cold, high-supply crossings, where the ratio of injected to own IM3 reaches 1.73 (ff_cold_wcs),
and there the rise falls to 0.3 dB and the steepest slope with the compensator on reaches 3.22. IIP3
with the compensator on is still +8.0 dBm there. The weakest crossing is ss_hot_bcs, where the
compensator gives 0.30 of the own IM3 and IIP3 is +4.70 dBm, with S21 at 10.26 dB and the least
headroom of the crossings (66 mV). Both lie inside the limits, but S21 there has the least margin of
any run.
