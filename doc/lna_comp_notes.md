# lna_comp

The compensator puts about 54 % of OUT on the gate of M2 through CC1, against CDIV and M2's own gate
capacitance. M2 is a common-source stage with RL2 to VDD, and M3 follows M2's drain. M3 returns the
third-order current to OUT through RD and CC2. CC2 sets the strength of the injection and RD its
phase. RD's corner with CC2 lies near the band (385 ohm against 560 ohm of CC2's reactance at
2.2 GHz), so RD turns the injection by tens of degrees, which the centred output tank needs.

Two sources make the injected IM3, and they add in phase. M2's third-order term is compressive, which
is the sign that cancels the amplifier's own. The follower M3 adds its own, because its Vgs is the
square root of its current and it drives CC2's current from a small bias. On the first design with
a flat sink, at tt and code 3, the follower carried about 70 % of the IM3 at source3 and M2 about
30 %. M2's part falls with mobility at
105 C. The follower's part rises there, because its sink current is held flat over temperature
instead of following IREF, so the two temperature laws partly cancel.

M2 is kept weakly nonlinear. Its overdrive is about 0.32 V at tt, and its gate swing at -24 dBm per
tone leaves at least 50 mV of overdrive at the trough at every corner and code, so its IM3 grows at
3 dB/dB and no part of the cycle rectifies.

## Ports

| Port | Direction | Description |
|---|---|---|
| OUT | inout | LNA output |
| VG2 | input | gate bias of M2, from the VG2 replica MG2R through RG2 |
| VB3 | input | gate of MSINK, from the sink replica MB3R through the RB3 and CB3 filter |
| EN | input | 1 closes MOFF2 and opens MOFF3 |
| VDD, VSS | supply | |

## Sizes

| Device | Size | Value and reason |
|---|---|---|
| M2 | sg13_lv_nmos 10.4/0.35 um, 4 fingers | 3.6 um^2, 1:1 with MG2R, 0.51 mA at code 4 |
| RL2 | rsil 1/36 um | about 253 ohm, a drop that leaves every device 50 mV at ss_hot and code 7 |
| M3 | sg13_lv_nmos 60/0.5 um, 12 fingers | narrow, so that its own IM3 is large, and a small gate load on RL2 |
| MSINK | sg13_lv_nmos 80/0.5 um, 16 fingers | 0.54 mA at code 4, 2.5 times MB3R, trimmed with M2, flat over temperature |
| RD | rsil 1/56 um | about 400 ohm, same width and orientation as RL2 |
| CC1, CDIV, CC2 | cap_cmim 9.3, 7 and 9 um square | 130, 75 and 122 fF |
| RG2 | rppd 0.5/4 um | 2 kohm, so that M2's gate bias settles in about 1 ns |
| MOFF2 | sg13_lv_nmos 40/0.13 um, 8 fingers | opens M2's source with EN low |
| MOFF3 | sg13_lv_pmos 20/0.13 um, 4 fingers | holds source3 at VDD with EN low |

M2 does not have M1's length. A lone device at M1's current density sits near the null of its
third-order term, where the sign of that term changes over the corners, and the two-tone swing makes
it expansive there. At 0.35 um M2 needs about 0.5 mA for a compressive term at every corner and a
50 mV trough. M2's current is a weak lever on the injection in this circuit: scaling it by 1.67 (code 0 to
code 7) raises the injected IM3 by only 18 % at every corner.

The sink is trimmed with M2, from its own replica in lna_bias, so that the compensator current spans
the specification's plus or minus 25 %. M3's own distortion falls as its current rises, so the
sink's trim pulls the injection against M2's, and IIP3 peaks where the two balance, at codes 3
and 4 on the extracted core at tt. The sink's current comes from the temperature-flat reference in lna_bias
(see that block's notes). With a sink that followed IREF, the follower's IM3 fell at 105 C along
with M2's, and the cold corners were overcompensated.

With EN low, VG2 and VB3 are clamped to VSS, MOFF2 opens M2's source and MOFF3 holds source3 at VDD,
so M3 has no gate drive whatever the swing on OUT. With source3 left floating, M3 conducted on the
troughs of the swing coupled through CC2, and the slope with the compensator off read 3.54 at ff_hot.

## Tracking over the corners

The iip3 bench prints the injected against the own IM3 of each product at -30 dBm
(inject_ratio_lower, inject_ratio_upper and their phases), taken as V(OUT) with the compensator on,
less off, over off. The table gives them at code 4 from `signoff run signoff/lna.toml` (`make test`)
on the extracted core.

| Corner | Ratios, lower and upper | Phases (degrees) | IIP3 on, off (dBm) | Steepest slope on |
|---|---|---|---|---|
| tt | 0.97, 0.88 | -162, +167 | +11.21, +5.34 | 2.99 |
| ss_hot | 0.45, 0.42 | +173, +137 | +4.77, +3.68 | 3.03 |
| ss_cold | 1.19, 1.15 | -165, +165 | +8.81, +4.89 | 3.27 |
| ff_cold | 1.17, 1.04 | -143, -169 | +8.96, +6.74 | 3.13 |
| ff_hot | 0.54, 0.48 | -159, +168 | +8.38, +5.79 | 3.03 |

The hot corners are undercompensated and the cold ones slightly over, and no corner reaches a null:
every slope with the compensator on lies within 2.99 to 3.27. The phase at ff_cold leads by about
20 degrees, because RD and CC2 are at their best-case values there and RD's corner moves up in
frequency. At code 3 the cold corners are over further, and the upper product's slope at ff_cold
reached 3.51.

## Mismatch

The mismatch bench takes the compensator current as the step in supply current that EN makes, in one
sample, at code 5. That step holds M2, the sink, both replicas and the PTRIM feed, and it needs no
device name, so the bench runs unchanged on the extracted core. The threshold of M2 is read from the
device, which it finds by its nets.

| Quantity, 30 samples at tt and code 5, extracted core | Mean | Sigma |
|---|---|---|
| Supply step (icomp_ua) | 1847 uA | 1.74 % of the mean |
| M2 threshold (vth_m2_mv) | | 1.93 mV |

One code step moves the compensator current by 124 uA, 6.5 % of its value at code 5, so three sigma
of mismatch (5.2 %) is 0.8 code steps. The trim therefore keeps at least one code on either side of
the code chosen at tt, and code 4 leaves four codes below it and three above.

## Currents against code

From `signoff sim signoff/lna.toml trim_currents --corner tt --schematic` (tt, 1.2 V, 27 C). The bench
names devices, so it runs on the schematic only.

| Code | M2 (uA) | MSINK (uA) | VG2 replica (uA) | Sink replica (uA) | Supply (mA) |
|---|---|---|---|---|---|
| 0 | 362 | 402 | 320 | 130 | 14.98 |
| 1 | 400 | 438 | 357 | 145 | 15.10 |
| 2 | 437 | 474 | 395 | 159 | 15.23 |
| 3 | 475 | 510 | 432 | 174 | 15.35 |
| 4 | 512 | 544 | 469 | 188 | 15.48 |
| 5 | 548 | 579 | 506 | 203 | 15.60 |
| 6 | 585 | 613 | 543 | 217 | 15.72 |
| 7 | 621 | 647 | 580 | 232 | 15.84 |

With EN low at code 7 the supply current is 13.79 mA, and M2 and MSINK carry under 0.1 uA.

## Tuning

You tune the compensator at tt on the extracted core with `signoff sim signoff/lna.toml iip3 --corner
tt`, and check the headroom bench at every corner, with the code held at the middle of the range.
RD, RL2, CC1 and CC2 can be resized in the layout's size array and on the sheet alone.

1. Set CC1 so that the headroom bench reads m2_trough_mv near 60 to 100 mV at the cold corners.
2. Set RL2 to the largest length that keeps every device 50 mV from Vdsat at ss_hot and code 7.
3. Set the phase with RD, so that the two inject_phase figures lie about equally far either side of
   180 degrees. RD turns the injection by about 1 degree per um near 54 um.
4. Set the strength with CC2 so that inject_ratio_lower is near 1, then run `make trim`. CC2 is the
   steepest part, since the follower's IM3 grows with the cube of the current that it drives into
   CC2. RD and CC2 move together, so step both (doc/failures.md gives the pairs that were run).
5. Use the sink current (MB3R's width in lna_bias) only after CC2, since it moves the corners, the
   headroom at ss_hot and code 7 and the trim's span as well. A higher sink current puts IIP3's peak
   at a lower code.

The trim search (doc/trim_search.csv, extracted core) peaks at code 3 with +11.26 dBm, and code 4
reads +11.21 dBm. The search also needs the slope rule to hold over the model's supply and temperature
grid (doc/iip3_map.csv), which at tt codes 0, 1, 2 and 4 do, so the chosen code is 4. At code 4,
`make test` gives +11.21 dBm at tt and a rise of 5.87 dB (doc/datasheet.md).

## Known limits

The rise at tt is 5.87 dB at code 4 on the extracted core, under the specification's 6 dB. It is held there by
the spread between the products, not by the strength or the mean phase of the injection. The injected
products lie about 30 degrees apart against the own ones, and the upper one is 0.91 of the lower
(at code 4), so
the best common scale and phase leave a residue of about a quarter of the own IM3 on each.

The injection moves over the corners more than on the first design with a flat sink, because RD's
corner with CC2 lies near the band and the passive corners move it. The ratio against tt is 0.46 at
ss_hot and 1.20 at ff_cold on the lower product.

The compensator loads OUT, so the output tank must be tuned with it in place. Switching it on costs
0.34 dB of gain at tt (gain_loss_db).
