# Linearised 2.35 GHz LNA: datasheet

The LNA is a cascode common-source stage with inductive source degeneration, on sg13_lv transistors of
IHP SG13G2 and one supply. A post-IM3 compensator at its output cancels part of its third-order
intermodulation, and a 3-bit trim sets the compensator current. You feed it a PTAT reference current,
an enable and the trim code, and you load OUT with the mixer.

The electrical figures on this page come from the extracted lna_core (capacitances only, from the
drawn layout) with the lna_buf netlist, in the run named beside them. No figure comes from the model
yet.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 105 C |
| Band | 2.3 to 2.4 GHz |
| Source and buffer load | 50 ohm |
| OUT load | 200 fF (mixer input) |
| IREF | 50 uA x (T + 273.15)/300.15, sunk into the IREF diode |
| EN, T2..T0 | static CMOS levels, 0 or VDD |
| Off-core parts | Lg 4.65 nH, Ls 1.1 nH, Ld 3.55 nH, each with a Q of 10 at 2.35 GHz |

## Electrical characteristics

Over the five corners of `signoff run signoff/lna.toml` (the run of `make test`): tt at 1.2 V and
27 C; ss with worst-case passives at 1.08 V and 105 C (ss_hot) or -40 C (ss_cold); ff with best-case
passives at 1.32 V and 105 C (ff_hot) or -40 C (ff_cold). The trim code is 2, chosen at tt by
`make trim` on the extracted core.

| Parameter | Specification's limit | Least (corner) | tt | Greatest (corner) | Note |
|---|---|---|---|---|---|
| IIP3, compensator on | at least -7 dBm | +4.81 dBm (ss_hot) | +11.26 dBm | | |
| IIP3, compensator off | | +3.73 dBm (ss_hot) | +5.40 dBm | +6.80 dBm (ff_cold) | |
| IIP3 rise | at least 6 dB at tt | | 5.86 dB | | under the limit, see doc/failures.md |
| S21, 2.3 to 2.4 GHz | at least 10 dB | 10.62 dB (ss_cold) | 11.70 dB | | RFIN to RFOUT through the buffer |
| S11, 2.3 to 2.4 GHz | at most -6 dB | | -21.99 dB | -14.77 dB (ss_cold) | |
| NF at 2.35 GHz | at most 5 dB | 2.12 dB (ff_cold) | 2.62 dB | 3.44 dB (ss_hot) | at OUT, source at 290 K |
| Rollett K, 0.1 to 10 GHz | above 1 | 193 (ff_hot) | 212 | | both EN states, every code |
| b, 0.1 to 10 GHz | above 0 | 0.209 (ff_hot) | 0.262 | | both EN states, every code |
| Supply power | at most 20 mW at tt | | 18.44 mW | | reference current included |
| Ring-down, on over off | at most 1.5 | | 0.950 | 0.967 (ff_cold) | codes 0, 2 and 7 |
| Compensator current, sigma over mean | at most 0.0833 | | 0.0170 | | 30 mismatch samples at tt |
| M2 threshold, sigma | reported | | 2.06 mV | | 30 mismatch samples at tt |

The project's own rows, from the same run:

| Row | Limit | Worst (corner) | tt |
|---|---|---|---|
| Headroom over the -24 dBm swing, codes 0 and 7 | at least 50 mV | 55.4 mV (ss_hot) | 196.6 mV |
| M2's overdrive at the trough | at least 50 mV | 93.7 mV (ss_cold) | 151.6 mV |
| Steepest IM3 slope, compensator off | at most 3.05 | 3.032 (ff_hot) | 3.022 |
| Product split, compensator off | at most 2 dB | 2.40 dB (ff_cold), missed | 1.61 dB |
| Gain lost to the compensator | at most 1.5 dB | 0.41 dB (ss_cold) | 0.35 dB |
| Least S11 and greatest S21 | 2.25 to 2.45 GHz at tt | | 2.34 and 2.27 GHz |

The same benches at the six crossings of the supply, temperature and passive ranges are in
doc/crossings.md. Every row holds there.

![S-parameters at tt](img/s_parameters.png)

S21 and S11 at tt with the chosen code, from the Touchstone file of the sparam bench in the same run.

![Two-tone spectrum at tt](img/two_tone_spectrum.png)

V(OUT) with two tones of -24 dBm at 2.3 and 2.4 GHz, compensator off and on, from the iip3 bench at tt
in the same run. The products at 2.2 and 2.5 GHz fall by 10.6 and 12.8 dB.

## Trim

The compensator current follows I_nom (0.75 + code/14). At tt the supply current rises by 69 uA a
code, from 15.22 mA at code 0 to 15.71 mA at code 7, and M2 carries 420 to 658 uA
(`signoff sim signoff/lna.toml trim_currents --corner tt --schematic`). The trim search runs the
two-tone bench at tt on the extracted core for every code, keeps the codes whose IM3 slopes lie
within 2.7 to 3.3 for both products and whose IM3 phase turns by less than 30 degrees between the two
powers, and takes the highest IIP3 among them.

Mismatch moves the compensator current by 1.70 % (one sigma of 30 samples at tt, extracted core), and
one code step is 3.8 % of it, so three sigma is 1.3 code steps. The trim must keep two codes on either
side of the chosen one, and code 2 leaves codes 0 to 4. The figures of IIP3 over those samples wait
for the model.

![IIP3 against trim code](img/trim_iip3.png)

IIP3 against code at tt on the extracted core, from doc/trim_search.csv (`make trim`).

## Layout

![Layout of lna_core](img/lna_core_layout.png)

The core is drawn by layout/lna_core.tcl in Magic (`make layout`) inside its own VSS and VDD rings. The
amplifier is on the left, with CIN at the foot, CEX and M1 under M1C in the middle and CCASCODE with
its divider at the top. The compensator stands in the middle, with CC1, CDIV and CTANK over RL2, CC2
right of CTANK, and RD alone in a column right of the compensator row. The bias is on the right. Its
feed row carries the cascodes over their feed devices and RREF at its left end, the two PMOS mirror
rows stand over it, and the NMOS half of the temperature-flat reference sits over the second row.
MSOURCEBUF, at the left end of the second row, takes PFLAT on a Metal4 line under the row, past
MSOURCEFLAT, which stays on PBIAS.
The trim array is at the lower right, where the 35 trim units sit common-centroid in a 7 by 5 array
inside a ring of dummies. The figures below come from `signoff run signoff/lna_core.toml`, which
checks the core on its own at the five corners.

| Check | Result |
|---|---|
| Size | 199 by 199 um (39,601 um2) |
| DRC, the kit's KLayout deck | no violation (density and antenna rules are not run) |
| LVS, Magic and netgen | 84 devices (parallel ones merged) and 44 nets match |
| Extracted wiring capacitance | 1071 fF in all, of which 80 fF touch OUT, 14 fF G and 34 fF S |
| Extracted netlist | 472 devices: 447 MOSFET fingers, 12 resistors and 13 MIM capacitors |
| Compensator current, code 7 over code 0 | 1.3057 (ss_cold) to 1.3530 (ff_hot), 1.3277 at tt, against 1.26 to 1.40 |

The compensator current in the last row is the rise of the supply current over its value with EN low,
with OUT fed from its own source, so that M1's current stays out (bench/trim_span.spice). M3's sink
is not trimmed, so the code moves only M2's share and the ratio sits well under the 35/21 of the
units. Its bounds lie 3.5 % outside the schematic's spread over the corners on either side, and the
layout gives the schematic's figures to four places. With the bit-2 group cut off from its switch
the ratio falls to 1.132 to 1.153, and tests/faults/layout_bit2_drain_via.patch checks that the row
and LVS both catch that.

The compensator's passives that are still being tuned can be resized in the size array alone, since
their wiring follows their sizes: RD up to 100 um as one bar, RL2 up to 40 um, and CC1 and CC2 up to
11 um a side. The square from x = 92 to 101.2 um and y = 134 to 143.2 um is kept free for a capacitor
of up to 8 um a side from drain2 to VSS. DRC and LVS pass with RD at 60 and 76 um and CC2 at 10 and
11 um.

## Not yet covered

The Verilog-A model and its map of IIP3 over the supply and temperature grid are not built, so the
model rows and the mismatch carried to IIP3 are missing. The IIP3 rise at tt and the product split at
ff_cold and ff_hot miss their limits (signoff/pending). The plots are drawn by
scripts/plot_datasheet.py (`make datasheet`) from the files of the last `make test`.
