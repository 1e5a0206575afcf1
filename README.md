# Linearised 2.35 GHz LNA on IHP SG13G2

This IP is a cascode low-noise amplifier with inductive source degeneration for a 2.3 to 2.4 GHz
receiver, built from sg13_lv transistors on one 1.2 V supply. A post-IM3 compensator (M2, M3 and Rd)
samples the LNA output, makes third-order terms of the opposite sign, and returns them to the output
so that part of the LNA's own IM3 cancels. A 3-bit trim scales the bias replicas of M2 and of M3's
sink together, so that the compensator current spans the specification's plus or minus 25 %. An
enable pin switches the compensator off, a bias mirror takes a PTAT reference current, and a
50 ohm source-follower buffer serves the S-parameter measurements. The technique is that of "Improving
the Linearity of CMOS LNA Using the Post IM3 Compensator" (sections II and III).

## Block diagram

```
              Lg (4.65 nH)       lna_core                                           Ld (3.55 nH)
RFIN ───LLLL─── G ──┬── Cin ─┬─ M1 ── M1c ──────────────────── OUT ──┬──── LLLL ──── VDD
                    │       Cex │ lna_amp            Rp to VDD ────────┤
              Ls (1.1 nH)      S                                     ├── 200 fF (mixer)
VSS ────LLLL─── S ──┘                                                │
                      lna_comp  OUT ─ Cc1 ┬ M2 ── M3 ── Rd ── Cc2 ─ OUT
                                         Cdiv  RL2
                      lna_bias  IREF ─► VB1  VG2  VB3  VBUF, trim T2..T0, EN
                                                                     │
                      lna_buf   OUT ── Rgate ── M4 (follower) ── Cout ── RFOUT (50 ohm)
```

Lg, Ls and Ld are lumped models with a Q of 10 at 2.35 GHz (netlist/ind_q10.spice) and sit outside
the core, as does the 200 fF mixer load. lna_core is drawn in Magic (199 by 199 um), and every
row of signoff/lna.toml simulates its extraction.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input from a 50 ohm source |
| OUT | output | LNA output, which drives the mixer, the buffer and the compensator |
| RFOUT | output | buffer output into 50 ohm, for S-parameter measurements only |
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 50 uA at 27 C, proportional to absolute temperature, sunk into a diode |
| EN | input | 1 turns the compensator on, 0 turns M2 and M3 off |
| T2, T1, T0 | input | trim code, static CMOS levels |

The trim code chosen at typical is the constant `trim_code` in netlist/trim_code.spice, and every
testbench applies it at every corner.

## Results

Every figure below comes from one run of `signoff run signoff/lna.toml` (the run of `make test`) on
the extracted lna_core (capacitances only) with the lna_buf netlist, over the five corners (tt; ss
at 1.08 V and 105 C or -40 C; ff at 1.32 V and 105 C or -40 C, with the matching passive corners).
signoff's own table calls this "on the schematic" because lna_buf has no layout. The worst value
over the corners is given, with the corner where it fell. Code 4 was chosen at tt by `make trim` on
the extracted core, among the codes that keep the IM3 slope rule over the model's grid.
Every figure uses the kit's MOSFET models in their default mode (rfmode 0). With the kit's RF mode
(rfmode 1) S21 fails 10 dB at the slow corners and at ff_cold.

| Row | Specification's limit | Worst | Corner | Status |
|---|---|---|---|---|
| IIP3 at tt, compensator on | at least -7 dBm | +11.21 dBm | tt | met |
| IIP3 at every corner, compensator on | at least -7 dBm | +4.77 dBm | ss_hot | met |
| IIP3 rise, compensator on less off | at least 6 dB | 5.87 dB | tt | open: missed after four recorded attempts |
| IIP3 at tt (stretch) | at least +3 dBm | +11.21 dBm | tt | met |
| S21, 2.3 to 2.4 GHz | at least 10 dB | 10.73 dB | ss_cold | met |
| S11, 2.3 to 2.4 GHz | at most -6 dB | -14.76 dB | ss_cold | met |
| NF at 2.35 GHz | at most 5 dB | 3.43 dB | ss_hot | met |
| Rollett K, 0.1 to 10 GHz, both EN states, every code | above 1 | 191 | ff_hot | met |
| b, 0.1 to 10 GHz, both EN states, every code | above 0 | 0.209 | ff_hot | met |
| Supply power at tt | at most 20 mW | 18.57 mW | tt | met |
| Ring-down time constant, on over off | at most 1.5 | 0.976 | ss_hot | met |
| Compensator current, sigma over mean, 30 samples | at most 0.0833 | 0.0174 | tt | met |
| M2 threshold, sigma, 30 samples | reported | 1.93 mV | tt | reported |
| Headroom over the -24 dBm swing (own row) | at least 50 mV | 53.4 mV | ss_hot | met |
| M2's overdrive at the trough (own row) | at least 50 mV | 71.7 mV | ss_cold | met |
| IM3 slope, compensator off (own row) | at most 3.05 | 3.033 | ff_hot | met |
| Product split, compensator off (own row) | at most 2 dB | 2.47 dB | ff_cold | open |
| Gain lost to the compensator (own row) | at most 1.5 dB | 0.38 dB | ss_cold | met |
| Least S11 and greatest S21 at tt (own rows) | 2.25 to 2.45 GHz | 2.34 and 2.27 GHz | tt | met |
| Model against transistors, compensator on and off | within 3 dB | 1.05 dB | ss_cold | met |
| Model IIP3 at code 4 over the supply and temperature grid | at least -7 dBm | +4.69 dBm | ss | met |
| Trim span, compensator current at code 7 over code 0 (own row, lna_core) | 1.62 to 1.71, for the specification's plus or minus 25 % | 1.6336 and 1.6830 | ss_hot and ss_cold | met |

The last line of that run reads SIGNOFF OPEN, because the open rows are on signoff/pending. That list
also holds one finding of the project's own: at tt and -40 C the transistors' upper IM3
product leaves the slope window with code 4 at 1.08 V (4.10) and at 1.2 V, while IIP3 there stays
near +8.4 dBm and the model does not show it (doc/datasheet.md, under the grid). The noise
figure is taken at OUT with the buffer and mixer load attached, and S21 at RFOUT through the
buffer. `signoff run signoff/lna_core.toml` checks the drawn core on its own (DRC, LVS, its
extraction and the ratio of its compensator current at code 7 to code 0, with the planted fault that
the ratio and LVS must catch) and ends SIGNOFF PASS.
doc/datasheet.md gives every figure at tt and at its worst corner, and doc/crossings.md the same
benches at the crossings of the ranges, run on the design before the sink was trimmed.

## Getting started

The project needs ngspice 45, OpenVAF, xschem, Magic, KLayout and netgen, the IHP SG13G2 PDK under `PDK_ROOT`
(default /opt/pdk), Python 3.11 with venv, and the `signoff` command, which judges every row of the
specification at every corner and extracts the drawn core.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending.

On a fresh machine two commands do all the set-up and the work:

```
make          # netlists the leaves, draws the core, installs the Python package in .venv, runs every bench at tt
make test     # runs the Python tests, then signoff run on each configuration in signoff/
```

| Target | What it does | Time |
|---|---|---|
| `make` | the netlists, the layout, the model, and every bench at tt on the extracted core, with the results table | not timed since the model benches were added, whose tt runs took 9 minutes in `make test` |
| `make test` | pytest on tests/, then `signoff run` on signoff/lna.toml and signoff/lna_core.toml | 25 minutes |
| `make layout` | draws lna_core in Magic into build/layout/lna_core.gds | seconds |
| `make layout-image` | redraws doc/img/lna_core_layout.png from that GDS | seconds |
| `make model` | compiles model/lna.va into build/model/lna.osdi with OpenVAF | seconds |
| `make trim` | sweeps the 8 codes at tt on the extracted core and keeps those that hold the slope rule in doc/iip3_map.csv (so run `make map` first), writes doc/trim_search.csv and netlist/trim_code.spice | 13 minutes with TRIM_WORKERS=4 (the default is 2) |
| `make map` | fits the model at the 8 codes over the supply and temperature grid at the five corners, writes doc/iip3_map.csv | 25 minutes with 5 jobs |
| `make mismatch-iip3` | carries the 30 mismatch samples to model IIP3 at every code, writes doc/mismatch_iip3.csv | 12 minutes with 8 jobs |
| `make sweep` | sweeps the model's tones and IM3 from -40 to -10 dBm at tt, writes doc/iip3_sweep.csv | 5 minutes |
| `make crossings` | runs the benches at the six crossings of the ranges on the extracted core | 34 minutes when run with 4 jobs (the target runs 2) |
| `make datasheet` | redraws the plots in doc/img from the last `make test` | seconds |
| `make help` | lists the targets | |

While you design, run one bench at one corner with
`signoff sim signoff/lna.toml BENCH --corner tt` (BENCH is iip3, sparam, noise, power, stab,
mismatch, headroom, model or model_grid).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the leaf schematics lna_amp, lna_comp, lna_bias and lna_buf |
| netlist/ | lna_core, lna_top, the inductor model and the trim code |
| layout/ | the Magic script that draws lna_core, and the EXTBlock step for its rppd and rhigh resistors |
| bench/ | one ngspice testbench per measurement, with its post-processing script |
| model/ | the Verilog-A power-series device of the behavioural model |
| python/ | the measurement package lna_measure (IIP3 extractor, K and b calculator, ring-down fitter, the model's coefficient fitter) |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the LNA and of the drawn core, the locked limits and the list of open items |
| scripts/ | the generators of the datasheet plots and of the layout image |
| doc/ | the datasheet, the block notes, the review table, failure notes, the crossings, the trim search and the CI time |
