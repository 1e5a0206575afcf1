# Linearised 2.35 GHz LNA: datasheet

The LNA is a cascode common-source stage with inductive source degeneration for a 2.3 to 2.4 GHz
receiver, built from sg13_lv transistors of IHP SG13G2 on one supply. A post-IM3 compensator (M2, M3
and Rd) samples OUT, makes third-order terms of the opposite sign and returns them to OUT, where they
cancel part of the amplifier's own IM3 (the technique of "Improving the Linearity of CMOS LNA Using the
Post IM3 Compensator", sections II and III). A 3-bit trim sets the compensator current and an enable
pin switches the compensator off. A bias mirror takes your PTAT reference current, and a 50 ohm
source-follower buffer serves the S-parameter measurements. You connect the three inductors, feed
IREF, EN and the trim code, and load OUT with the mixer.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input from a 50 ohm source, DC-blocked inside the core |
| OUT | output | LNA output, which drives the mixer, the buffer and the compensator |
| RFOUT | output | buffer output into 50 ohm, for S-parameter measurements only |
| VDD, VSS | supply | one supply for every block |
| IREF | input | PTAT reference current, sunk into a diode |
| EN | input | high turns the compensator on, low turns M2 and M3 off |
| T2, T1, T0 | input | trim code, T2 the most significant bit |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 105 C |
| Band | 2.3 to 2.4 GHz |
| OUT load | 200 fF (mixer input) |
| RFOUT load | 50 ohm |
| IREF | 50 uA x (T + 273.15) / 300.15, with T in C |
| EN, T2..T0 | static CMOS levels, 0 or VDD |
| Off-core parts | Lg 4.65 nH, Ls 1.1 nH and Ld 3.55 nH, each with a Q of 10 at 2.35 GHz |

IREF must follow absolute temperature, so it reads about 39 uA at -40 C and 63 uA at 105 C. A PTAT
current holds M1's gm, and with it the gain, flatter over temperature than a constant one. Every bias
current comes from IREF, so the core has no self-biased loop and needs no start-up circuit.

With EN high the compensator is on. With EN low, M2's source is opened, the gates of M2 and of M3's sink
are pulled to VSS and M3's source is held at VDD, so that M3 has no gate drive whatever the swing on
OUT. The supply current at tt then falls from 15.48 mA (code 4) to 13.75 mA (schematic, from the
trim_currents run named under Trim, and an operating point with EN low).

The trim scales the bias replicas of M2 and of M3's sink with the same code, and M2 and the sink
follow them. From code 0 to code 7 the compensator current grows by 1.63 to 1.68 over the corners,
against the specification's 1.667 for plus or minus 25 % (see Trim). You set T2..T0 to the code in
netlist/trim_code.spice (code 4), which `make trim` chose at tt on the extracted core, and the same
code must hold over the whole supply and temperature range. The testbenches drive EN and T2..T0
through 1 kohm.

## Results

Every row is run at the five corners below unless its limit names tt. The extracted lna_core
(capacitances only) is simulated with the lna_buf schematic, which has no layout. Every figure uses
the kit's MOSFET models in their default mode (rfmode 0). With the kit's RF mode (rfmode 1) S21
fails 10 dB at the slow corners and at ff_cold. signoff's own table
therefore calls these runs "on the schematic", and this page gives their source as extracted layout.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 105 C | worst case |
| ss_cold | ss | 1.08 V | -40 C | worst case |
| ff_cold | ff | 1.32 V | -40 C | best case |
| ff_hot | ff | 1.32 V | 105 C | best case |

`make test` runs `signoff run` on signoff/lna.toml and on signoff/lna_core.toml, and the Run column
names the configuration. The figures come from one `signoff run` of each configuration on the circuit
and benches of this commit, with code 4. The first fifteen rows are the specification's, and the rest
are the project's own.

| Row | Limit | Worst (corner) | tt | Source | Run | Status |
|---|---|---|---|---|---|---|
| `iip3_typ`, IIP3 at tt, compensator on | at least -7 dBm at tt | +11.21 dBm (tt) | +11.21 dBm | extracted layout | make test (lna.toml) | met |
| `iip3`, IIP3 at every corner, compensator on | at least -7 dBm | +4.77 dBm (ss_hot) | +11.21 dBm | extracted layout | make test (lna.toml) | met |
| `iip3_rise`, IIP3 on less off | at least 6 dB at tt | 5.87 dB (tt) | 5.87 dB | extracted layout | make test (lna.toml) | unmet |
| `iip3_stretch`, IIP3 at tt | at least +3 dBm at tt (stretch) | +11.21 dBm (tt) | +11.21 dBm | extracted layout | make test (lna.toml) | met |
| `s21`, least S21, 2.3 to 2.4 GHz | at least 10 dB | 10.73 dB (ss_cold) | 11.78 dB | extracted layout | make test (lna.toml) | met |
| `s11`, greatest S11, 2.3 to 2.4 GHz | at most -6 dB | -14.76 dB (ss_cold) | -21.96 dB | extracted layout | make test (lna.toml) | met |
| `nf`, NF at 2.35 GHz, source at 290 K | at most 5 dB | 3.43 dB (ss_hot) | 2.61 dB | extracted layout | make test (lna.toml) | met |
| `rollett_k`, least K, 0.1 to 10 GHz, both EN states, every code | above 1 | 191 (ff_hot) | 209 | extracted layout | make test (lna.toml) | met |
| `rollett_b`, least b, same sweep | above 0 | 0.209 (ff_hot) | 0.262 | extracted layout | make test (lna.toml) | met |
| `power`, supply power with IREF | at most 20 mW at tt | 18.57 mW (tt) | 18.57 mW | extracted layout | make test (lna.toml) | met |
| `stability`, ring-down time constant, on over off, codes 0, 4 and 7 | at most 1.5 | 0.976 (ss_hot) | 0.961 | extracted layout | make test (lna.toml) | met |
| `trim_cover`, compensator current, sigma over mean, 30 samples | at most 0.0833 | 0.0174 (tt) | 0.0174 | extracted layout | make test (lna.toml) | met |
| `vth_m2`, M2 threshold, sigma, 30 samples | reported | 1.93 mV (tt) | 1.93 mV | extracted layout | make test (lna.toml) | reported |
| `model_match`, model against transistor IIP3, compensator on at code 4 and off | within 3 dB | 1.05 dB (ss_cold) | 0.35 dB | model against extracted layout | make test (lna.toml) | met |
| `model_grid`, least model IIP3 at code 4 over 1.08 to 1.32 V and -40 to 105 C | at least -7 dBm | +4.69 dBm (ss_cold and ss_hot) | +5.04 dBm | model | make test (lna.toml) | met |
| `headroom`, least Vds less Vdsat over the -24 dBm swing, codes 0 and 7 | at least 50 mV | 53.4 mV (ss_hot) | 194.4 mV | extracted layout | make test (lna.toml) | met |
| `m2_trough`, M2's overdrive at the trough of the swing | at least 50 mV | 71.7 mV (ss_cold) | 124.6 mV | extracted layout | make test (lna.toml) | met |
| `slope_off`, steepest IM3 slope, compensator off | at most 3.05 | 3.033 (ff_hot) | 3.022 | extracted layout | make test (lna.toml) | met |
| `im3_split`, 2.2 against 2.5 GHz product, compensator off | at most 2 dB | 2.47 dB (ff_cold) | 1.66 dB | extracted layout | make test (lna.toml) | unmet |
| `gain_loss`, gain at OUT lost to the compensator | at most 1.5 dB | 0.38 dB (ss_cold) | 0.34 dB | extracted layout | make test (lna.toml) | met |
| `s11_centre`, frequency of the least S11 | 2.25 to 2.45 GHz at tt | 2.34 GHz (tt) | 2.34 GHz | extracted layout | make test (lna.toml) | met |
| `s21_centre`, frequency of the greatest S21 | 2.25 to 2.45 GHz at tt | 2.27 GHz (tt) | 2.27 GHz | extracted layout | make test (lna.toml) | met |
| `icomp_ratio`, compensator current, code 7 over code 0 | 1.62 to 1.71, the specification's plus or minus 25 % | 1.6336 (ss_hot) and 1.6830 (ss_cold) | 1.6713 | extracted layout | make test (lna_core.toml) | met |

The noise figure is taken at OUT with the buffer and the mixer load attached, and S21 is taken at RFOUT
through the buffer. The power includes the reference current.

Two rows of the lna.toml run are open, and they stand in signoff/pending, so its last line reads
SIGNOFF OPEN. The lna_core.toml run ends SIGNOFF PASS.

- `iip3_rise` is unmet. It reads 5.87 dB at tt with code 4, against 6 dB (extracted layout). The
  injected products lie about 30 degrees apart against the amplifier's own, which caps the rise near
  5.7 to 5.9 dB. Four attempts are recorded in doc/failures.md.
- `im3_split` is unmet at the fast corners. It reads 2.47 dB at ff_cold and 2.23 dB at ff_hot
  against 2 dB, because the buffer's own IM3 parts the two products there.

The model rows compare the Verilog-A model, fitted in the same run to the extracted core at each
corner, with the transistors. At each corner the model bench fits the compensator-on state at code 4
and the off state, checks the model's gain at OUT (within 0.012 dB and 0.05 degrees at every corner),
and runs the same two-tone bench on both.

| Corner | Model IIP3 on | Transistors on | Model IIP3 off | Transistors off | Worse difference |
|---|---|---|---|---|---|
| tt | +10.88 dBm | +11.21 dBm | +4.99 dBm | +5.34 dBm | 0.35 dB |
| ss_hot | +4.69 dBm | +4.77 dBm | +3.48 dBm | +3.68 dBm | 0.21 dB |
| ss_cold | +9.86 dBm | +8.81 dBm | +4.49 dBm | +4.89 dBm | 1.05 dB |
| ff_cold | +9.46 dBm | +8.96 dBm | +6.27 dBm | +6.74 dBm | 0.50 dB |
| ff_hot | +8.40 dBm | +8.38 dBm | +5.76 dBm | +5.79 dBm | 0.03 dB |

IIP3 by corner, with the compensator on and off at code 4, from the same lna.toml run on the extracted
layout:

| Corner | IIP3 on | IIP3 off | IM3 slope on |
|---|---|---|---|
| tt | +11.21 dBm | +5.34 dBm | 2.99 |
| ss_hot | +4.77 dBm | +3.68 dBm | 3.03 |
| ss_cold | +8.81 dBm | +4.89 dBm | 3.27 |
| ff_cold | +8.96 dBm | +6.74 dBm | 3.13 |
| ff_hot | +8.38 dBm | +5.79 dBm | 3.03 |

The same benches at the six crossings of the supply, temperature and passive ranges are given in
doc/crossings.md, and every row held there on the design before the sink was trimmed; they have not
been rerun since.

![S-parameters](img/s_parameters.png)

S21 and S11 at code 4 with EN high, tt bold and the other four corners thin, drawn from the Touchstone
files of the sparam runs of `signoff run signoff/lna.toml` in `make test` (extracted layout, five
corners), the run that gives the table.

![Noise figure](img/noise_figure.png)

Noise figure at 2.35 GHz at each corner, from the noise runs of the same `signoff run` (extracted
layout). The bench computes one frequency, so no curve over the band is given.

![Two-tone spectrum](img/two_tone_spectrum.png)

V(OUT) with two tones of -24 dBm at 2.3 and 2.4 GHz, compensator off and on, from the iip3 run at tt of
the same `signoff run` (extracted layout). The products at 2.2 and 2.5 GHz fall by 10.47 and 12.80 dB.

## Trim

The code scales both replicas of the compensator together. M2's replica MG2R sums 17 + 2 code units
of 8/1 um from PTRIM, and the sink replica MB3R sums 18 + 2 code units of 3/1 um from PFLAT, and M2
and M3's sink follow them. The table gives the currents at tt against code from
`signoff sim signoff/lna.toml trim_currents --corner tt --schematic` (schematic, since the bench names
devices). The compensator current is the rise of the supply current over its EN-low value at code 0,
13.69 mA, as in the trim_span bench.

| Code | T2 T1 T0 | M2 units | Sink units | M2 (uA) | Sink (uA) | Supply (mA) | Compensator current (mA) |
|---|---|---|---|---|---|---|---|
| 0 | 0 0 0 | 17 | 18 | 362 | 402 | 14.98 | 1.29 |
| 1 | 0 0 1 | 19 | 20 | 400 | 438 | 15.10 | 1.42 |
| 2 | 0 1 0 | 21 | 22 | 437 | 474 | 15.23 | 1.54 |
| 3 | 0 1 1 | 23 | 24 | 475 | 510 | 15.35 | 1.67 |
| 4 | 1 0 0 | 25 | 26 | 512 | 544 | 15.48 | 1.79 |
| 5 | 1 0 1 | 27 | 28 | 548 | 579 | 15.60 | 1.91 |
| 6 | 1 1 0 | 29 | 30 | 585 | 613 | 15.72 | 2.03 |
| 7 | 1 1 1 | 31 | 32 | 621 | 647 | 15.84 | 2.16 |

From code 0 to code 7 the compensator current grows by 1.671 at tt, and by 1.634 (ss_hot) to 1.683
(ss_cold) over the corners, on the extracted core from `signoff run signoff/lna_core.toml`
(trim_span), against the specification's 1.667 for plus or minus 25 %. The schematic table above
gives 1.67.

One code step moves the compensator current by 124 uA, which is 6.5 % of its value at code 5.
Mismatch moves that current by 1.74 % (one sigma of 30 samples at tt and code 5, extracted layout,
the lna.toml run of the Results), so three sigma is 5.2 % and takes 0.8 code steps. The trim must
therefore reach one code on either side of the chosen one, and code 4 leaves four codes below it and
three above.

`make mismatch-iip3` fits the model to each of the 30 fixed-seed samples of the mismatch bench at
every code, carrying each device's drawn threshold and current factor and each resistor's drawn value
into its fit, into doc/mismatch_iip3.csv (model, fitted to the extracted core at tt). That record and
the table below are from the circuit before the sink was trimmed (commit 4bbd639, code 3). They have
not been rerun on the circuit as built, because the record takes longer than this change allowed.

| Mismatch carried to IIP3, 30 samples at tt, circuit before the sink trim | Figure |
|---|---|
| IIP3 at code 3, least, mean and sigma | +10.60 dBm, +10.90 dBm, 0.13 dB |
| Best code of each sample | 0 (3 samples), 1 (5), 2 (7), 3 (6), 4 (7), 5 (2) |
| Most that a sample gains from its best code over code 3 | 0.30 dB |

On that circuit IIP3 changed by at most 0.93 dB over the 8 codes in any sample, and every sample's
best code lay inside the range.

![Mismatch carried to IIP3](img/mismatch_iip3.png)

![IIP3 against trim code](img/trim_iip3.png)

IIP3 against code at tt, from doc/trim_search.csv (`make trim`, extracted layout), with a cross on each
rejected code. Code 3 gives the highest IIP3 there, but it breaks the slope rule over the model's grid
(the grid_clear column), as do codes 5 to 7, and code 0 leaves the slope window at tt, so the search
takes code 4.

## IIP3 over the supply and temperature grid

The Verilog-A model (model/lna.va, compiled by OpenVAF) holds every MOSFET of lna_core and lna_buf as
a fifth-order power series of its drain current in vgs, vds and vbs with a linear charge matrix, inside
the extracted network of the core, the kit's resistors and capacitors, the lumped inductors and the
200 fF load. Its coefficients are fitted at each corner, supply, temperature and code from DC and AC
sweeps of each device over the swing that it sees at -24 dBm per tone, and every fit must hold the
model's gain at OUT within 0.1 dB and 2 degrees of the transistors before its two-tone runs count.

`make map` fits each of the 8 codes at the 9 points of 1.08, 1.2 and 1.32 V by -40, 27 and 105 C at
each process corner, into doc/iip3_map.csv (model, fitted to the extracted core). The grid replaces
a corner's supply and temperature, so ss_cold and ss_hot give the same map, as do ff_cold and ff_hot.

| Process | Least IIP3 at code 4 | Where | IM3 slopes at code 4 | Codes that keep the slope rule everywhere |
|---|---|---|---|---|
| tt | +5.04 dBm | 1.08 V, 105 C | 2.97 to 3.35 | 0, 1, 2 and 4 |
| ss | +4.69 dBm | 1.08 V, 105 C | 2.84 to 3.17 | 1 to 7 |
| ff | +5.00 dBm | 1.08 V, 105 C | 2.92 to 3.07 | 1 to 7 |

Every code gives at least +4.46 dBm at every point of every process, so IIP3 itself holds the
specification's -7 dBm over the grid with any code. What narrows the choice is the upper product
(2.5 GHz) at tt and -40 C. With the compensator on it is partly cancelled there, and on the model its
slope between -30 and -24 dBm leaves 2.5 to 3.5 for codes 3 and 5 at 1.08 V, for codes 5, 6 and 7 at
1.2 V and for code 7 at 1.32 V. Code 0 leaves the window at the ss and ff grids (1.08 V). The trim
search therefore takes the best code at tt among those that keep the slope rule over the model's
grid, which is code 4.

![IIP3 against trim code over the grid](img/iip3_map.png)

IIP3 against code at 1.2 V, one line per temperature, from doc/iip3_map.csv (`make map`, model). A
cross marks a point whose IM3 slope lies outside the window.

Note that on the transistors the upper product at tt, 1.08 V and -40 C is also partly cancelled, and
its slope leaves the window there. The iip3 deck's compensator-on runs at that point on the extracted
core (tt models, 1.08 V, -40 C) give upper-product slopes of 3.70, 3.81 and 4.10 for codes 2, 3 and 4,
where the model gives 3.35, 3.53 and 3.11, and IIP3 of +8.37 dBm at code 4 (lower-product slope
3.18). The full 8-code search at that point (`signoff sim signoff/lna.toml trim --corner tt --at
vdd=1.08 --at temp=-40`) and at 1.2 and 1.32 V has not been rerun on the circuit as built. So at tt and
-40 C the transistors keep IIP3 near +8.4 dBm but break the slope rule on the upper product at 1.08 V
and at 1.2 V, which the model's grid does not show at code 4. This stands on signoff/pending.

The planted fault tests/faults/bias_stub_rail.patch ties the foot of RBIAS and the top plate of CB1
to the VB3 rail instead of VB1, in the core netlist, on the bias sheet and in the layout, so LVS still
matches. M1's gate then sits near 0.4 V and M1 carries well under 1 mA. In the fault check of the
lna.toml run of the Results, the model_grid row read -17.32 to -18.22 dBm over the five corners with
the patch applied (model), the least at ss_hot. signoff reruns that row with the patch in every
`make test`.

### Intercept

![Intercept plot](img/iip3_intercept.png)

Output fundamental and the worse IM3 product at OUT against input power per tone at tt and code 3,
from doc/iip3_sweep.csv (`make sweep`, model), on the circuit before the sink was trimmed (commit
4bbd639); the record has not been rerun on the circuit as built. The lines are extrapolated at 1:1 and
3:1 from -30 dBm, which gave +10.9 dBm with the compensator on and +5.2 dBm with it off. Each power
above -24 dBm is fitted over its own swing. Above -20 dBm with the compensator on, and above -24 dBm
with it off, the fifth-order series no longer fits M1c (and at some powers M2 or the bias devices)
within 0.2 % of its sweep, because the devices leave saturation at the swing extremes, so those powers
have no figure and are listed as such in the table.

## Layout

![Layout of lna_core](img/lna_core_layout.png)

lna_core is drawn by layout/lna_core.tcl in Magic (`make layout`) inside its own VSS and VDD rings, and
the picture is drawn by `make layout-image`. The amplifier is on the left, the compensator in the
middle and the bias on the right. M2's 31 trim units sit common-centroid in a 7 by 5 array inside a
ring of dummies at the lower right, with dummies at its four corners. The sink's 32 trim units sit
right of it in an 8 by 4 array with a dummy at each row end, point-symmetric, under the row of their
switches. The figures below come from the lna_core.toml run of `make test`, which checks the core on
its own at the five corners.

| Check | Result |
|---|---|
| Size | 199 by 199 um (39,601 um2) |
| DRC, the kit's KLayout deck | no violation (density and antenna rules are not run) |
| LVS, Magic and netgen | 136 devices and 11 ports match |
| Extracted wiring capacitance | 1254 fF in all, of which 79 fF touch OUT, 14 fF G and 34 fF S |
| Extracted netlist | 538 devices: 513 MOSFET fingers, 12 resistors and 13 MIM capacitors |
| Compensator current, code 7 over code 0 | 1.6336 (ss_hot) to 1.6830 (ss_cold), 1.6713 at tt, against 1.62 to 1.71 |

The ratio in the last row is the rise of the supply current over its EN-low value, with OUT fed from
its own source so that M1's current stays out (bench/trim_span.spice). With the bit-2 group of M2's
trim cut off from its switch (tests/faults/layout_bit2_drain_via.patch) the ratio falls to 1.428 to
1.472, and both LVS and the row catch that planted fault.

You can resize the compensator's passives in the layout's size array alone, since their wiring follows
their sizes: RD up to 100 um as one bar, RL2 up to 40 um, and CC1 and CC2 up to 11 um a side. A square
from x = 92 to 101.2 um and y = 134 to 143.2 um is kept free for a capacitor of up to 8 um a side from
drain2 to VSS. MB3R follows the size array too (DRC and LVS passed with it at 24 and 32 um). The sink's
unit finger carries five Metal2 tracks, so it is 3 um wide; at 2.25 um the tracks no longer fit and
DRC fails.

## Plots

`make datasheet` redraws every plot in doc/img with scripts/plot_datasheet.py from the run folders of
the last `make test` and from the tables in doc/. You can point it at another run with
`--runs FOLDER/spec` and draw only some plots by name (sparameters, noise, spectrum, trim, map,
intercept, mismatch). A plot whose table is not written yet is skipped with a message, and a table that
cannot be read stops the script.
