# lna_comp

The compensator puts about 54 % of OUT on the gate of M2 through CC1, against CDIV and M2's own gate
capacitance. M2 is a common-source stage with RL2 to VDD, and M3 follows M2's drain. M3 returns the
third-order current to OUT through RD and CC2. The return path is mostly capacitive because the
amplifier's own IM3 at OUT lags the cube of the tones by 110 to 130 degrees, so CC2 carries the
injection and RD sets its phase.

Two sources make the injected IM3, and they add in phase. M2's third-order term is compressive, which
is the sign that cancels the amplifier's own. The follower M3 adds its own, because its Vgs is the
square root of its current and it drives CC2's current from a small bias. At tt and code 3 the
follower carries about 70 % of the IM3 at source3 and M2 about 30 %. M2's part falls with mobility at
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
| M2 | sg13_lv_nmos 10.4/0.35 um, 4 fingers | 3.6 um^2, 1:1 with MG2R, 0.53 mA at code 3 |
| RL2 | rsil 1/32 um | about 225 ohm, the largest drop that leaves the sink 50 mV at ss_hot and code 7 |
| M3 | sg13_lv_nmos 60/0.5 um, 12 fingers | narrow, so that its own IM3 is large, and a small gate load on RL2 |
| MSINK | sg13_lv_nmos 80/0.5 um, 16 fingers | 0.59 mA, 8 times MB3R, flat over temperature |
| RD | rsil 1/24 um | about 172 ohm, same width and orientation as RL2 |
| CC1, CDIV, CC2 | cap_cmim 9.3, 7 and 8.5 um square | 130, 75 and 108 fF |
| RG2 | rppd 0.5/4 um | 2 kohm, so that M2's gate bias settles in about 1 ns |
| MOFF2 | sg13_lv_nmos 40/0.13 um, 8 fingers | opens M2's source with EN low |
| MOFF3 | sg13_lv_pmos 20/0.13 um, 4 fingers | holds source3 at VDD with EN low |

M2 does not have M1's length. A lone device at M1's current density sits near the null of its
third-order term, where the sign of that term changes over the corners, and the two-tone swing makes
it expansive there. At 0.35 um M2 needs 0.53 mA for a compressive term at every corner and a 50 mV
trough. M2's current is a weak lever on the injection in this circuit: scaling it by 1.67 (code 0 to
code 7) raises the injected IM3 by only 18 % at every corner.

The sink is not trimmed. M3's own distortion falls as its current rises, so a trimmed sink would
undo the trim. Its current comes from the temperature-flat reference in lna_bias (see that block's
notes). With a sink that followed IREF, the follower's IM3 fell at 105 C along with M2's, and the
cold corners were overcompensated.

With EN low, VG2 and VB3 are clamped to VSS, MOFF2 opens M2's source and MOFF3 holds source3 at VDD,
so M3 has no gate drive whatever the swing on OUT. With source3 left floating, M3 conducted on the
troughs of the swing coupled through CC2, and the slope with the compensator off read 3.54 at ff_hot.

## Tracking over the corners

The iip3 bench prints the injected against the own IM3 of each product at -30 dBm
(inject_ratio_lower, inject_ratio_upper and their phases), taken as V(OUT) with the compensator on,
less off, over off. The table gives them at code 3 from `signoff sim signoff/lna.toml iip3` at the
five corners, with each ratio also relative to its value at tt.

| Corner | Lower ratio | Upper ratio | Relative to tt | Phases (degrees) | IIP3 on, off (dBm) | Slopes on |
|---|---|---|---|---|---|---|
| tt | 1.032 | 0.845 | 1, 1 | -167, +169 | +10.26, +4.09 | 2.99, 2.95 |
| ss_hot | 0.669 | 0.581 | 0.65, 0.69 | -179, +143 | +5.39, +2.79 | 2.99, 3.03 |
| ss_cold | 0.945 | 0.804 | 0.92, 0.95 | -171, +168 | +9.24, +3.03 | 2.91, 2.86 |
| ff_cold | 0.870 | 0.694 | 0.84, 0.82 | -161, -174 | +9.37, +4.33 | 3.00, 2.95 |
| ff_hot | 0.739 | 0.598 | 0.72, 0.71 | -157, +173 | +8.19, +4.53 | 3.00, 3.06 |

Every corner is less compensated than tt, so none approaches a null, and every slope with the
compensator on lies within 2.86 to 3.06. The hot corners fall under 0.8 of tt (see Known limits).

## Mismatch

The mismatch bench takes the compensator current as the step in supply current that EN makes, in one
sample, at code 5. That step holds M2, the sink, the VG2 replica and the PTRIM feed, and it needs no
device name, so the bench runs unchanged on the extracted core. The threshold of M2 is read from the
device, which it finds by its nets.

| Quantity, 30 samples at tt and code 5 | Mean | Sigma |
|---|---|---|
| Supply step (icomp_ua) | 1838 uA | 1.47 % of the mean |
| M2 threshold (vth_m2_mv) | | 2.20 mV |

## Currents against code

From `signoff sim signoff/lna.toml trim_currents --corner tt` (schematic, tt, 1.2 V, 27 C).

| Code | M2 (uA) | MSINK (uA) | VG2 replica (uA) | Sink replica (uA) | Supply (mA) |
|---|---|---|---|---|---|
| 0 | 421 | 590 | 395 | 57.8 | 13.94 |
| 1 | 456 | 589 | 432 | 57.8 | 14.01 |
| 2 | 491 | 587 | 469 | 57.8 | 14.08 |
| 3 | 525 | 585 | 507 | 57.8 | 14.15 |
| 4 | 559 | 584 | 544 | 57.8 | 14.22 |
| 5 | 593 | 582 | 581 | 57.8 | 14.29 |
| 6 | 626 | 580 | 618 | 57.8 | 14.36 |
| 7 | 660 | 579 | 655 | 57.8 | 14.43 |

The block draws 1.11 mA at code 3, under the 1.5 mA first budgeted, because the sink was lowered to
make the follower's IM3 large. With EN low the supply current is 12.46 mA and M2 and MSINK carry under
0.1 uA.

## Tuning

You tune the compensator at tt with `signoff sim signoff/lna.toml iip3 --corner tt`, and check the
headroom bench at every corner, with the code held at 3.

1. Set CC1 so that the headroom bench reads m2_trough_mv near 60 to 80 mV at ff_cold. The trough
   falls with the swing at OUT, and IM3 from M2 grows with the cube of the divider ratio.
2. Set RL2 to the largest length that keeps MSINK at 50 mV or more at ss_hot and code 7.
3. Set the phase with RD, so that the mean of inject_phase_lower_deg and inject_phase_upper_deg
   (taken between 0 and 360 degrees) sits at 180.
4. Set the strength with CC2, then run `make trim`. CC2 is the steepest part, because the follower's
   IM3 grows with the cube of the current it drives into CC2. Aim for inject_ratio_lower near 1.05,
   which leaves both products with the same residue while the upper ratio is 0.82 of the lower.
5. Use the sink current (MSOURCEB3 in lna_bias) only after CC2, since it moves the corners as well.

The table gives the change of each figure at tt and code 3 for one step of each part, from the
schematic with the present amplifier, each from a run of the iip3 deck at tt.

| Part and step | IIP3 on | Ratio, lower and upper | Phase, lower and upper | gain_loss_db | Slopes on |
|---|---|---|---|---|---|
| CC2 8.8 um (+7 %) | -0.93 dB | +13 %, +13 % | -2, -2 degrees | +0.02 dB | 3.15, 3.10 |
| CC2 8.2 um (-7 %) | -0.99 dB | -12 %, -12 % | +1, +2 degrees | -0.02 dB | 2.92, 2.95 |
| CC2 9.5 um (+25 %) | -4.12 dB | +48 %, +47 % | -5, -7 degrees | +0.05 dB | 3.26, 3.28 |
| CC2 7.6 um (-20 %) | -2.96 dB | -33 %, -32 % | +4, +5 degrees | -0.06 dB | 3.01, 3.01 |
| RD 29 um (+21 %) | -1.07 dB | -6 %, -6 % | -3, -3 degrees | -0.02 dB | 2.87, 2.98 |
| RD 19 um (-21 %) | -1.22 dB | +6 %, +6 % | +3, +3 degrees | +0.03 dB | 3.05, 2.91 |
| RL2 38 um (+19 %) | -0.99 dB | +15 %, +16 % | -3, -3 degrees | +0.09 dB | 3.17, 3.13 |
| RL2 26 um (-19 %) | -1.21 dB | -16 %, -16 % | +3, +3 degrees | -0.09 dB | 2.94, 2.94 |
| CDIV 6 um (-27 %) | -0.77 dB | +11 %, +10 % | -1, 0 degrees | +0.04 dB | 3.12, 3.04 |
| CC1 10.3 um (+23 %) | -0.38 dB | +10 %, +10 % | -2, -1 degrees | +0.05 dB | 3.11, 3.04 |
| Sink +17 % (MSOURCEB3 28 um) | -1.20 dB | -16 %, -15 % | +2, +2 degrees | +0.02 dB | 2.95, 2.97 |
| Sink -17 % (MSOURCEB3 20 um) | -2.34 dB | +23 %, +22 % | -3, -3 degrees | -0.02 dB | 3.28, 3.24 |

The nominal point reads +10.26 dBm on and +4.09 dBm off, a rise of 6.18 dB, ratios 1.032 and 0.845
at -167 and +169 degrees, gain_loss_db 0.48, and slopes 2.99 and 2.95. Every step lowers IIP3 because
the nominal point sits at the optimum. CC2 also loads OUT with the compensator off, so it moves IIP3
off as well (+0.34 dB for the larger step). The limits of the other parts come from the headroom
bench: RL2 at 38 um leaves MSINK 25 mV at ss_hot and code 7 (67 mV nominal), and CC1 at 10.3 um or
CDIV at 6 um leaves a trough of 68 mV at ff_cold and code 0 (81 mV nominal).

The trim search (doc/trim_search.csv) peaks at code 3 with +10.26 dBm, and code 4 reads +10.23 dBm.
Codes 0 and 7 read +9.54 and +9.46 dBm, since the trim scales M2 alone.

## Known limits

The rise at tt is held near 6.2 dB by the amplifier's own products, not by the strength of the
injection. With the compensator off, the two products at OUT lie 0.17 dB apart, but the injected
ones differ from them by 24 degrees of phase and by a factor of 0.82 in amplitude (upper against
lower). The output tank resonates near 2.17 GHz, so the tone at 2.4 GHz is 0.9 of the one at 2.3 GHz
at OUT and the tones' phases turn by about 13 degrees per 100 MHz, which enters M2 three times over.
The best common scale and phase then leave a residue of 0.24 of the own IM3 on both products, which
is what the nominal point reaches. A 7 dB rise needs the tank centred on the band, which equalises
the tones, and a smaller turn of the tones' phase between 2.3 and 2.4 GHz. A smaller RD leads both
injected products by the same angle and leaves the 24 degrees unchanged.

The hot corners are undercompensated. Against tt the ratio is 0.65 and 0.69 at ss_hot and 0.72 and
0.71 at ff_hot. A sink falling as T^-0.5 lifts them to 0.77 and 0.83, but takes ff_cold to 0.59. The
flat sink is the balance between the two ends. At ss_hot the injected phase also turns by 12 to 26
degrees, from RL2 and RD rising 41 % at that corner.

The compensator loads OUT, so the output tank must be tuned with it in place. Switching it on costs
0.48 dB of gain at tt (gain_loss_db).
