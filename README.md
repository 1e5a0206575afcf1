# Linearised 2.35 GHz LNA on IHP SG13G2

This IP is a cascode low-noise amplifier with inductive source degeneration for a 2.3 to 2.4 GHz
receiver, built from sg13_lv transistors on one 1.2 V supply. A post-IM3 compensator (M2, M3 and Rd)
samples the LNA output, makes third-order terms of the opposite sign, and returns them to the output
so that part of the LNA's own IM3 cancels. A 3-bit trim scales the compensator current by
0.75 + code/14, an enable pin switches it off, a bias mirror takes a PTAT reference current, and a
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
the core, as do the 200 fF mixer load and, until signoff/lna.toml simulates the extracted core, the
estimated wire loads of 30 fF on OUT and 15 fF on G and S.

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

Every figure below comes from the schematic netlists (signoff/lna.toml does not simulate the drawn
core yet), from one run of `signoff run signoff/lna.toml` over the five corners (tt; ss at 1.08 V
and 105 C or -40 C; ff at 1.32 V and 105 C or -40 C, with the matching passive corners). The worst value over the corners is
given, with the corner where it fell. The trim code is 3 bits, and code 7 was chosen at tt.

| Row | Specification's limit | Worst | Corner | Status |
|---|---|---|---|---|
| IIP3 at tt, compensator on | at least -7 dBm | +8.50 dBm | tt | met |
| IIP3 at every corner, compensator on | at least -7 dBm | no figure at ff_cold and ff_hot | | open: IM3 slope outside 2.5 to 3.5 there |
| IIP3 rise, compensator on less off | at least 6 dB | 5.82 dB | tt | open |
| IIP3 at tt (stretch) | at least +3 dBm | +8.50 dBm | tt | met |
| S21, 2.3 to 2.4 GHz | at least 10 dB | 11.08 dB | ss_hot | met |
| S11, 2.3 to 2.4 GHz | at most -6 dB | -10.08 dB | ss_cold | met |
| NF at 2.35 GHz | at most 5 dB | 4.29 dB | ss_hot | met |
| Rollett K, 0.1 to 10 GHz, both EN states, every code | above 1 | 172 | ff_hot | met |
| b, 0.1 to 10 GHz, both EN states, every code | above 0 | 0.048 | ff_hot | met |
| Supply power at tt | at most 20 mW | 17.65 mW | tt | met |
| Ring-down time constant, on over off | at most 1.5 | 1.07 | ff_cold | met |
| Compensator current, sigma over mean, 30 samples | at most 0.0833 | 0.0218 | tt | met |
| M2 threshold, sigma, 30 samples | reported | 2.27 mV | tt | reported |
| Headroom at code 7 (own row) | at least 50 mV | 54 mV | ss_hot | met |
| Model against transistors | within 3 dB | | | open: no model yet |
| Model IIP3 over the grid | at least -7 dBm | | | open: no model yet |

The last line of that run reads SIGNOFF OPEN, because the open rows are on signoff/pending. The noise
figure is taken at OUT with the buffer and mixer load attached, and S21 at RFOUT through the
buffer.

## Getting started

The project needs ngspice 45, xschem, the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk), Python
3.11 with venv, and the `signoff` command, which judges every row of the specification at every corner.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending.

On a fresh machine two commands do all the set-up and the work:

```
make          # netlists the leaves, installs the Python package in .venv, runs every bench at tt
make test     # runs the Python tests, then signoff run on each configuration in signoff/
```

| Target | What it does | Time |
|---|---|---|
| `make` | the netlists and every bench at tt, with the results table | about 1 minute |
| `make test` | pytest on tests/, then `signoff run` on signoff/lna.toml and signoff/lna_core.toml | about 3 minutes |
| `make layout` | draws lna_core in Magic into build/layout/lna_core.gds | seconds |
| `make layout-image` | redraws doc/img/lna_core_layout.png from that GDS | seconds |
| `make trim` | sweeps the 8 codes at tt, writes doc/trim_search.csv and netlist/trim_code.spice | about 2 minutes |
| `make datasheet` | redraws the plots in doc/img from the last `make test` | seconds |
| `make help` | lists the targets | |

While you design, run one bench at one corner with
`signoff sim signoff/lna.toml BENCH --corner tt` (BENCH is iip3, sparam, noise, power, stab or
mismatch).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the leaf schematics lna_amp, lna_comp, lna_bias and lna_buf |
| netlist/ | lna_core, lna_top, the inductor model and the trim code |
| layout/ | the Magic script that draws lna_core, and the EXTBlock step for its rppd and rhigh resistors |
| bench/ | one ngspice testbench per measurement, with its post-processing script |
| python/ | the measurement package lna_measure (IIP3 extractor, K and b calculator, ring-down fitter) |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the LNA and of the drawn core, the locked limits and the list of open items |
| scripts/ | the generator of the lna_bias sheet, of the datasheet plots and of the layout image |
| doc/ | the datasheet, design notes, the review table, failure notes, the trim search and the CI time |
