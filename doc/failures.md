# Design failures

Each note gives what failed, the cause and the fix. Figures come from the schematic netlists unless a
note says otherwise, and each names the run that showed it.

## IM3 slope of the amplifier alone above 3.4

The first amplifier had a 420 ohm Rp across the tank and 20 dB from RFIN to OUT. Its IM3 slope with no
compensator was 3.39 and 3.33 in a plain-SPICE prototype at tt, and 3.51 on the upper product in
`signoff sim signoff/lna.toml iip3 --corner tt`. The output swing of 0.4 V at the two-tone peak of
-24 dBm left M1c close to triode, so fifth-order terms added to the third. A 290 ohm Rp (gain 18.4 dB
to OUT) brought the prototype to 3.21 and 3.17 and raised its IIP3 from 0 to +3 dBm. The lost S21 was
recovered with a 5.4 pF Cout, since the 2.4 pF one put 28 ohm in series with the 50 ohm load.

## Buffer loss of about 4.6 dB

The buffer loses about 4.6 dB (18.4 dB at OUT against 13.8 dB of S21 at tt) against the budget of 3 dB,
because the body effect of M4 and its 7 mA limit its gm. More buffer current would break the 20 mW
limit, so the amplifier keeps its 18.4 dB at OUT instead of the 16 dB that was planned. S21 keeps 1.6 dB
of margin at ss_hot.

## The compensator distorted with EN low

With EN low, VG2 sits at VSS, but CC1 and CDIV still put 92 % of OUT on M2's gate, so the two-tone peak
of about 0.6 V at -24 dBm turned M2 on in class C. The off state then read 3.47 and 3.52 for its slopes
at ff_cold and 2.5 dB less IIP3 than the amplifier without the block (runs of `signoff sim ... iip3`
with and without xcomp, at ff_cold, tt and ss_cold). An NMOS switch MOFF2 (40 um) in M2's source now
opens with EN low. The off-state slopes came back to 3.1 to 3.3 at every corner.

## IIP3 rise under 6 dB

Mending the off state raised the off IIP3 at tt from +1.2 to +1.9 dBm, and with the code of the trim
search (code 3) the rise fell to 5.3 dB against the specification's 6 dB. Three sweeps at tt were run
with `signoff sim signoff/lna.toml iip3 --corner tt` on copies of the project: RL2 of 13 to 17 um, RD
of 25 to 60 um with CC2 of 7 to 8.5 um, and RL2 of 17 to 20 um against RD of 25 to 35 um. None kept
both IM3 slopes within 2.7 to 3.3 with more than 7.5 dBm. The upper product (2.5 GHz) is cancelled
more than the lower one, so the slope rule stops the code before the lower product is cancelled
enough. After the buffer change below the trim search chose code 6 with a rise of 6.9 dB, but that
figure rested on the slow gate bias of the next note.

## M2's gate bias did not settle within the record

RG2 was a 65 kohm rhigh, so M2's gate bias settled in about 60 ns, while the iip3 bench records 5 to
15 ns. The two-tone swing on M2's nonlinear gate capacitance pulled the gate's mean 25 to 42 mV below
VG2 during the record, by an amount that grows with the input power, which acted as an extra
higher-order term and also degraded the off state. RG2 is now a 2 kohm rppd, which settles in about
2 ns, and RD went from 284 to 213 ohm to rebalance the two products. The trim search then chose
code 7, with +8.50 dBm on and +2.69 dBm off at tt, so the rise is 5.82 dB, under the specification's
6 dB (`signoff run signoff/lna.toml`). The on state is set by the lower product at -30 dBm and the off
state by the upper product at -24 dBm. IIP3 still rises with every code step, and code 7 is the top of
the range, so the compensator is weaker at tt than the trim range was meant to centre on.

## M5 out of saturation at ss_hot

The headroom bench (`signoff sim signoff/lna.toml headroom`) found M5 at 17 mV above Vdsat at ss_hot
with code 7, because the PTAT reference raises its current to about 8.8 mA while the 1.08 V supply
lowers M4's source. M5 went from 160 um to 320 um with its replica ratio doubled, so its overdrive fell
and the margin rose to 54 mV. The compensator's own sink keeps 103 mV there.

## IM3 slope outside 2.5 to 3.5 at some corners

With code 7 the iip3 bench stops on its slope rule at two corners of `signoff run signoff/lna.toml`,
so the iip3 row has no figure there. The compensator-on slopes are 3.74 and 4.03 at ff_cold and 3.52
and 3.52 at ff_hot, for the lower and upper products. The IIP3 read at -24 dBm is +8.7 and +4.5 dBm
there, well above the specification's -7 dBm, but a slope outside 2.5 to 3.5 makes the figure invalid.
The off state stays within 3.06 to 3.24 at every corner.

The amplifier's own fifth-order term is 25 to 38 % of its third-order term at -24 dBm at tt, ff_hot
and ff_cold, and the compensator does not follow it over the corners. Relative to tt, the ratio of
injected to own IM3 is about 0.6 at ss_hot, 1.07 at ss_cold, 0.45 at ff_hot and 0.78 at ff_cold,
because M2's third-order term, with its overdrive copied from the replica, falls with temperature.
ff_cold therefore lands near a null, where the fifth-order term sets the slope, and ff_hot is left
with too little cancellation and the fifth-order term in phase. Every code from 2 to 7 was run at the
failing corners with the earlier RG2, and a sweep of CDIV (5, 7 and 9 um) against RL2 (15, 18 and
21 um) at code 5 over tt and the failing corners found no point that held all of them. With the 2 kohm
RG2, RD of 142, 213, 284 and 710 ohm were run, and 213 ohm failed the fewest corners. Closing the
corners needs an M2 bias whose third-order term tracks the amplifier's over temperature, or a smaller
fifth-order term in the amplifier, which is the next step of the design.

## Budgets missed at typical

Three budgets of the plan are missed at tt (`signoff run signoff/lna.toml`). The noise figure is
3.13 dB against a budget of 2.6 dB, because the 1.35 pF Cex that brings wT,eff/w0 near 3 also raises
M1's share of the noise, and the 290 ohm load and the compensator add their own. The limit of 5 dB
holds with 0.7 dB to spare at ss_hot. S21 is 12.76 dB at the band edge against a budget of 13 dB,
after the compensator's 2 kohm RG2 loaded OUT a little more. The gain also moves more over the corners
than the ±0.7 dB that the plan allows: S21 runs from 11.08 dB at ss_hot to 13.42 dB at ff_cold. The
PTAT reference holds M1's gm, but the 290 ohm rppd load and the buffer's gain move with the corner,
and that drift is part of why the cancellation moves over the corners.

## Bench failures

- ngspice 45's `wrs2p` stops with "No Rbase vector given" after `sp`, and writes no file. The sparam
  deck sets `let Rbase = 50` before each `wrs2p`.
- The stab deck stopped with "Timestep too small" at the flow node of an rsil resistor under
  `method=gear`. It uses the default trapezoidal method with reltol of 1e-6.
- `compose` in an ngspice control block evaluates its list as one expression, so `95.9 -35.4` became
  60.5, and a negative margin read as positive. The headroom deck compares the margins one by one.
- A `save` of a device's operating-point value in the control block, placed before `reset`, gives
  one scalar after a transient, so the first try at a swing-wide Vdsat read zero. A `.save` line in
  the netlist part keeps the whole waveform. The drawn core renumbers its devices, so the headroom
  bench reads unloaded twins of the signal-path devices (bench/probes.spice), driven by the real
  devices' terminal voltages.
- Those twins take the flat net names of the extracted core (xtop.xcore.xcomp_drain2), so with
  `--schematic` they float and the headroom bench stops at its operating point. The first run of the
  crossings, on the schematic, gave no headroom figure for that reason, and bench/crossings.toml now
  simulates the extracted core as signoff/lna.toml does.

## Layout of the core

Each was found by `signoff run signoff/lna_core.toml` or by a scratch extraction with
`signoff extract signoff/lna_core.toml lna_core`, except where a note names another check, and
fixed in layout/lna_core.tcl.

- Tcl's integer division truncated w/ng, so a 180 um device in 24 fingers was drawn with 7 um fingers
  instead of 7.5 um. Sizes are now divided as doubles.
- Magic writes its rppd and rhigh cells without EXTBlock (and rhigh without nSD), so RBIAS, RP and RG2
  vanished when the GDS was read back. layout/extblock.py adds the missing layers after Magic.
- Magic puts a tap's cuts on a fixed grid with no border, which broke Cnt.c and Cnt.g2 at the strip
  ends. Taps are drawn with 0.1 um of diffusion around the contact area.
- The trim switch row reached VDD only through its well, which LVS reports as an open. The VDD
  collector was extended to the row's rail.
- Tap vias on every track shorted every trim drain to VDD. They are placed on the VDD track only.
- M3 overlapped MOFF2 (Gat.f, Cnt.j), because the row height ignored MOFF2's taller fingers.
- In the redraw for the reworked circuit: EN shorted to VB1 where MSOURCEB1's drop crossed the
  inverter column; ENABLESOURCE open because its strap started on a drain strip; MSOURCEBUF's gate
  off PBIAS; TopMetal1 tabs of 1.6 um too narrow (TM1.a, TV1.d); stacked 0.3 um vias too small for
  Metal2 area (M2.d); two Metal3 lines too close (M3.b). A grown copy of every size, checked against
  a grown netlist, found four more collisions, which were moved apart so that later resizes fit.
- The hand-drawn lna_bias sheet first lost MTRIMOFF, whose name began like the trim units'. LVS of
  the drawn core found the extra PMOS on EN, and the device was restored.
- After the cascoded feeds and the flat sink reference were drawn, DRC and LVS passed but the
  icomp_ratio row read 1.3065 (ss_cold) to 1.3540 (ff_hot) against 1.19 to 1.30. The schematic core
  in the same bench gives the same figures within 0.00001. The untrimmed sink fell from 1 mA to
  0.56 mA, so the trimmed share of the compensator current, and with it the ratio, rose. The bounds
  were reset to 1.26 to 1.40, 3 to 4 % outside the new spread, and the bit-2 fault reads 1.133 to
  1.153 against them.
- After MSOURCEBUF went from 12 to 7 fingers, the second mirror row moved left by 6.9 um and a VDD
  tie of MPFLATDIODE landed 0.14 um from one of MSOURCEB1 where both cross the VDD rail (M3.b in
  `signoff run signoff/lna_core.toml --only drc,lvs`). Ties of the two rows within 0.8 um of each
  other are now bridged on Metal3 over the rail.
- The low and high Metal2 straps of the devices with 2 um fingers (the trim switches, the feeds,
  MENABLE, MFLATDIODE and MFLATFOLLOWER) were 0.77 um high and 0.21 um apart, under the 0.24 um of
  M2.e in 10 places. The kit's deck, as signoff runs it, reported none; a Metal2 space check under
  0.24 um over runs of more than 1 um found them. The strap proc now keeps wide straps 0.24 um
  apart (0.755 um high on those devices).

## Product split hidden by an off-centre tank

The first rework put the S21 peak at 2.15 GHz (Ld 3.5 nH, CTANK 0.84 pF). Retuned to a 2.32 GHz peak
(Ld 2.99 nH) with nothing else changed, the products with the compensator off lay 4.61 dB apart at tt
and IIP3 off fell from +4.19 to +3.49 dBm (probe deck made from the iip3 bench's run folder, states
off only). The low tank had balanced the split by weighting the 2.2 GHz product up.

The cause is the buffer. Replacing it by a linear load of the same admittance at 2.35 GHz (its input
fed from a copy of OUT) gave +6.79 dBm at tt and +9.06 dBm at ff_cold against +4.19 and +4.39 dBm
with M4 on OUT. Subtracting the two phasors at each product shows that M4's IM3 at OUT is as large as
the amplifier's own and lies 86 and 30 degrees from it at 2.2 and 2.5 GHz. M4's gate current is
capacitive, so its IM3 is in quadrature with the transconductance IM3 of M1, and the tank's phase at
the two tones turns the pair in opposite directions for the two products. Any output-side term of
that size parts the products once the tank is centred.

A 310 ohm rppd (RGATE) now feeds M4's gate. With M4's input capacitance it delays the buffer's drive
and its returned current by about 50 degrees in all, which brings its IM3 closer to the amplifier's.
The split at tt fell from 2.66 to 1.13 dB as the resistor went from 0 to 500 ohm on a probe design with
M4 at 60 um, and each 45 ohm costs about 0.2 dB of S21. CTANK went from 0.84 to 0.54 pF with Ld 3.55 nH, so
that the MIM and device corners move the tank less (S21 peak 2.21 to 2.30 GHz over the corners, against
2.21 to 2.33 GHz with 0.84 pF). On this design the buffer's IM3 lies 37 and -17 degrees from the
amplifier's at 2.2 and 2.5 GHz, at 0.8 of its size. Results are in the table of the last note.

## IM3 slope above 3.05

On main the slope with the compensator off was 3.053 at tt, 3.100 at ff_cold and 3.074 at ff_hot
(`signoff sim signoff/lna.toml iip3`, five corners). Two sources were found with probe decks.

- M4's gate and drain both sit at VDD, so OUT's swing takes the gate-drain overlap into
  accumulation. Driven alone by an ideal two-tone source of 145 mV a tone at its gate, the buffer's
  IM3 gate current has a slope of 3.09 at tt and 3.13 at ff_cold, and 3.00 with its drain at an ideal
  1.8 V.
- M1's own IM3 is set mostly by its drain swing at CASC. With M1c replaced by an ideal cascode that
  holds CASC at its DC level, IIP3 off rose from +6.79 to +10.67 dBm at tt (linear buffer), and with
  a linear 19 ohm cascode to +7.57 dBm.

M1c went from 240 to 360 um. Its lower Vgs raises M1's drain by 33 mV and its larger gm lowers the
CASC swing. RGATE lowers the buffer's share of the IM3 at OUT, so its steeper slope counts for less.

## AC-coupled gate for M4

M4's gate was driven through 2 pF from OUT and biased through 10 kohm from an ideal level 0.15 V below
VDD (probe deck, M1c 240 um, S21 peak at 2.27 GHz). The slope at tt fell from 3.067 to 3.035, but S21
fell by 0.7 dB (from 12.89 to 12.16 dB at 2.4 GHz) and the split at tt stayed at 3.24 dB. The lower
gate takes M5's Vds. Driven alone at ss_hot, the buffer still worked with its gate 0.1 V low, but with
0.2 V M5 left saturation at the trough of SOURCE and the slope fell to 2.61. The idea was not
kept.

## Super source follower

A drain resistor on M4 (15 or 25 ohm) with its drain coupled through 2 pF to M5's gate lets M5 carry
the load current, which raised S21 by 1.1 to 1.5 dB at tt (probe deck, M1c 480 um). The resistor drops
M4's drain below its gate, so the overlap accumulates further, and the slope with the compensator off
rose to 3.263 and 3.542. It was not kept.

## Buffer width against S21

M4's IM3 gate current is proportional to its width. Driven alone at tt, 80 um gave 6.6 dB less IM3
than 160 um and 1.0 dB less gain, and 20 % more sink current gave 1.2 dB less IM3 and 0.2 dB more gain.
Keeping the split within 2 dB at the fast corners would take M4 near 40 um, about 2 dB less S21 by
extrapolation of that sweep, which the ss_cold limit can't spare, so M4 stays at 160 um.

## Second rework at the five corners

Compensator off, the chosen code, `signoff sim signoff/lna.toml iip3`, sparam and headroom at the five
corners, with the bias as it is on this branch.

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IIP3 off (dBm) | +5.10 | +4.04 | +4.63 | +5.92 | +5.74 |
| Steepest IM3 slope off | 3.023 | 3.026 | 2.988 | 3.028 | 3.041 |
| Product split off (dB) | 1.86 | 0.73 | 0.35 | 2.86 | 2.46 |
| S21 least, 2.3 to 2.4 GHz (dB) | 11.77 | 10.55 | 10.13 | 12.05 | 11.91 |
| Least Vds less Vdsat, M1, M1c, M4, M5 (mV) | 201, 240, 249, 215 | 84, 222, 287, 65 | 144, 287, 340, 141 | 311, 280, 227, 375 | 242, 232, 177, 308 |

Two targets are still missed. The split at ff_cold and ff_hot exceeds 2 dB, because the amplifier is
at its most linear there (IIP3 off with a linear buffer +11.2 dBm at ff_cold on a probe
design), so the buffer's term dominates there. S21 is 1.2 dB under the 13 dB budget at tt, and the ss_cold figure leaves
only 0.13 dB above the specification's limit until the feed mirror of lna_bias follows IREF. With the
replica currents made ideal and PTAT in a probe deck, S21 at ss_cold is 10.55 dB, but M5's margin at
ss_hot falls to 43 mV. A VBUF replica of 5 um instead of 4 um at the same current, with M5 at 640 um,
brings it to 53 mV in the same probe.

## First amplifier rework

- The two IM3 products with the compensator off lay 3.7 dB apart at tt. Most of the split came from
  output-side distortion (the buffer's gate current) that the tank turned in opposite directions for
  the two products, which is described in the note on the off-centre tank.
- M4 in an isolated p-well first had its deep n-well at VDD. ngspice found a false operating point in
  the kit's p-well diode model, with 12 mA through it. The deep n-well is now tied to the p-well.
- SOURCE moved VBUF through M5's gate-drain capacitance, so M5 loaded SOURCE like a resistor and cost
  0.8 dB of S21. CSINK (5.4 pF) now holds M5's gate.
- The first cut of the input match put wT,eff/w0 near 1.8 instead of 3. CEX, Lg and CIN were
  resized together.
- Headroom at the output, not M1, capped the amplifier's own OIP3, because M1c's gate sat at VDD. Its
  gate now sits on a divider below VDD (CASCODEGATE).

## Weakly nonlinear compensator

The compensator was reworked so that M2 stays weakly nonlinear at every corner and code (`signoff
sim signoff/lna.toml iip3` and headroom at the five corners on copies of the project).

- M2 at 0.5 to 0.7 um had a transit frequency near 6 GHz, and its nonlinear gate capacitance carried
  about half of the injected IM3 through CC1, with its own spread over the corners. M2 is now 0.35 um.
- A lone M2 at M1's current density sits near the null of its third-order term, where the sign turns
  over the corners. M2 now runs at about 0.3 V of overdrive, which keeps the term compressive.
- With M2 at high overdrive and a narrow width, the trim units were starved of headroom at code 7.
  The width and the 1:1 replica were set together (10.4/0.35 um, 3.6 um^2 of gate each).
- The sink first took its gate from VG2 and had no headroom at ss_hot. It now has its own bias
  (MB3R) and is not trimmed.
- A trimmed sink inverted the trim, because M3's own IM3 falls as its current rises. IIP3 then fell
  with code.
- With EN low and source3 floating, M3 conducted on the troughs of the swing coupled through CC2, and
  the slope with the compensator off read 3.54 at ff_hot. MOFF3 now holds source3 at VDD.
- The amplifier's own fifth-order term capped the rise until the amplifier was reworked for its own
  linearity (row slope_off).

## Compensator tracking over the corners

With a sink that followed IREF, the follower's IM3 fell at 105 C along with M2's, and the cold
corners were overcompensated. The sink now takes a temperature-flat current. On the amplifier of the
first rework, the ratio of injected to own IM3 against tt was then 0.65 at ss_hot, 0.92 at ss_cold,
0.84 at ff_cold and 0.72 at ff_hot, and IIP3 rose 6.18 dB at tt with code 3. A sink falling as
T^-0.5 lifts the hot corners to about 0.8 but takes ff_cold to 0.59.

## Injection phase after the tank was centred

Merged with the second amplifier pass, whose tank is centred on the band, the compensator of the note
above gave a rise of only 0.66 dB at tt (`signoff sim signoff/lna.toml iip3 --corner tt
--schematic`). The injected IM3 stood at -126 and -152 degrees from the own products, with ratios of
1.23 and 1.12. Centring the tank turned the fundamental at OUT by about 40 degrees against the
amplifier's input, and the injection turns with it. Runs of the same bench on copies of the project
tried these phase levers.

| Change | Phases (degrees) | Ratios | Rise (dB) |
|---|---|---|---|
| none | -126, -152 | 1.23, 1.12 | 0.66 |
| 100 fF from drain2 to VSS | -132, -158 | 0.91, 0.82 | 1.97 |
| 1 kohm in series with CC1 | -131, -160 | 0.61, 0.56 | 2.25 |
| RG2 8 kohm | -130, -154 | 1.23, 1.12 | 0.96 |
| RD 72 um | -150, -177 | 0.61, 0.54 | 3.33 |
| RD 68 um, CC2 10.5 um, RL2 36 um | -164, +167 | 1.04, 0.91 | 6.11 |

Only RD moves the phase far enough, because its corner with CC2 lies near the band. RD went from 24
to 68 um, CC2 from 8.5 to 10.5 um to restore the strength, and RL2 from 32 to 36 um. The two products
still differ by about 29 degrees of phase and by a factor of 0.88 in amplitude, which leaves a residue
of about 0.25 on each, so the rise is near 6 dB at best. A lower tank Q (RPSIL 30 um instead of 42 um)
left that spread unchanged and raised IIP3 off, so the rise fell to 5.26 dB. With RD near the band,
the injection moves more over the corners than before (ratio 0.44 at ss_hot and 1.79 at ff_cold,
lower product), but IIP3 stays above +4.7 dBm at every corner.

## S21 at ss_cold

After the second amplifier pass, S21 at ss_cold was 10.08 dB on the extracted core against the
specification's 10 dB. The buffer's current followed the PTAT reference and fell by about 22 % at
-40 C. Fed from the temperature-flat reference at the same power at tt, the buffer gave 10.55 dB at
ss_cold against 10.15 dB from PBIAS, and 10.81 dB at ss_hot (`signoff sim signoff/lna.toml sparam
--schematic`, copies of the project). M5's margin at ss_hot was then 49 mV, so M5 went from 512 to
640 um and its replica from 4 to 5 um, which gave 56 mV.

## IIP3 rise on the extracted core

The extracted core lags the injection by a further 10 to 13 degrees against the schematic (wiring
capacitance on source3, inject and OUT), so RD 68 um with CC2 10.5 um left the lower product near a
null (-176 degrees) and the upper one at +153 degrees, and the bench stopped on a lower slope of 2.43
(`signoff sim signoff/lna.toml iip3 --corner tt`, extracted core, code 3). These pairs of RD and CC2
were then run the same way, each on a copy of the project with the size array changed.

| RD (um) | CC2 (um) | RL2 (um) | Phases, lower and upper (degrees) | Ratios | Rise (dB) |
|---|---|---|---|---|---|
| 48 | 9.0 | 36 | -157, +172 | 1.03, 0.95 | 4.52 |
| 52 | 9.5 | 36 | -163, +166 | 1.08, 0.99 | 5.36 |
| 54 | 9.3 | 36 | -162, +167 | 1.00, 0.91 | 5.77 |
| 56 | 9.5 | 36 | -165, +165 | 1.01, 0.91 | 5.51 |
| 56 | 9.3 | 38 | -164, +165 | 1.01, 0.92 | 5.66 |
| 56 | 10.0 | 36 | -168, +161 | 1.10, 0.99 | 4.41 |
| 58 | 9.6 | 36 | -166, +163 | 0.99, 0.90 | 5.10 |
| 60 | 10.0 | 36 | -170, +159 | 1.02, 0.92 | 4.27 |

RD 54 um with CC2 9.3 um was kept. The trim search on the extracted core then chose code 2 with
+11.27 dBm, and `signoff run signoff/lna.toml` gave a rise of 5.86 dB at tt against the
specification's 6 dB. The limit comes from the spread between the products, not from the strength or
the mean phase. At the best points the injected products lie about 30 degrees apart and the upper
one is 0.91 of the lower against the own products, so the best common scale and phase leave a
residue of about 0.26 of the own IM3 on each, which is 11.7 dB less IM3. Switching the compensator
on also costs 0.35 dB of gain, so the rise in IIP3 is near (11.7 - 0.35)/2 = 5.7 dB, close to the
5.86 dB measured. A lower tank Q did not narrow the spread on the schematic (see the note on the
injection phase). With the notes on the first cut, the gate bias and the tracking over the corners,
this is the fourth recorded attempt at the rise.

The buffer's own IM3 is part of the own products, so RGATE was also run at both sides of its 306 ohm
(the same bench on the extracted core, RD 54 um and CC2 9.3 um, code 2). At 204 ohm the rise was
4.62 dB, with the split at tt 2.12 dB, and at 408 ohm it was 4.19 dB, with the split 1.24 dB and IIP3
off +6.02 dBm. RGATE stays at 306 ohm.

## Model fit of the first cut

The first fits of the power-series model failed in four ways, each seen in
`signoff sim signoff/lna.toml model --corner tt` on the extracted core.

- Fingers whose bulk or gate is tied to their source were swept with that pin driven as well, which
  gave the fitter columns that the circuit never moves. A pin tied to the source now adds no variable.
- The cascode M1c was fitted from the wrong end of its channel, because its extracted fingers are drawn
  either way round. The drain of a fitted device is now the end away from the bulk at the operating
  point, and each finger is copied onto the bench with its own orientation.
- Devices switched off with EN low carry picoamperes, so a residual relative to their span has no
  meaning there. A fit passes at 0.2 % of its span or a floor, whichever is larger. The floor was
  first 10 nA, and the first whole `signoff run signoff/lna.toml` stopped the model bench at ff_hot,
  where M2 with EN low leaks 2.7 uA along an exponential tail and its series missed the sweep by
  19 nA. The floor is now 50 nA, which is 1e-5 of M1's current, and the model bench's comparison of
  IIP3 with the compensator off judges what is left.
- ngspice prints a singular-matrix warning in some operating points and then recovers, and the first
  run_ngspice took the warning for a failure. Map points at 1.32 V and 105 C (codes 3 and 5) stopped
  for that reason only. A run now fails on an error or an abort line and on its exit code.

## Mismatch samples off the transistors' operating point

The mismatch samples were first carried into the fit as each device's threshold shift alone, read
from the fingers in the circuit's operating point. The model's gain at OUT then missed the
transistors' by about 0.14 dB, over the 0.1 dB that the fit must hold, so every code of a sample
failed the gain check. Two effects were missing. The mismatch of each device's current factor is not in
its threshold, and the kit's resistors draw their own mismatch, which a second run on the mismatch
models draws again in another order. With the current factor added (each fitted device scaled by the
circuit's current over the nominal device's at the shifted bias), sample 1 of
`signoff sim signoff/lna.toml mismatch --corner tt --samples 30` at code 2, fitted by
`lna_measure.model.record` in a scratch run, still sat 4.9 mV off in the bias block and 0.101 dB off at
OUT. Each kit resistor that carries current now also gets the circuit's resistance through its m, and
the model runs on the nominal models. The same sample then gave an operating point within 0.003 mV and
a gain within 0.010 dB and 0.11 degrees.

## Upper-product slope at tt and -40 C

The first model_grid run at tt with code 2 stopped at 1.08 V and -40 C, where the model's upper product
(2.5 GHz) rose with a slope of 2.03 between -30 and -24 dBm. `make map` showed the same point out of
the window for codes 2, 4, 5 and 6, and 1.2 V and -40 C out for codes 0 and 1. The trim search run on
the transistors at the three supplies at -40 C (`signoff sim signoff/lna.toml trim --corner tt --at
vdd=V --at temp=-40`, extracted core) disagreed at 1.08 V. There the transistors' upper slope is 2.73
at code 0 and 4.45, 4.41, 4.11, 3.92, 3.80, 3.73 and 3.67 at codes 1 to 7, so the partial null of the
upper product lies near codes 1 and 2 on the transistors and between codes 3 and 4 on the model. At
1.2 V and 1.32 V the two agree within 0.15. The compensator's injected upper product comes close to
the amplifier's own at cold, so the small residue is set by terms that the fifth-order fit over the
-24 dBm swing does not hold, with M1c and M5 near the edge of saturation at 1.08 V. A fit box of 2.0
times the swing moved the model's slope at code 2 to 3.80, but M5 and M1c then missed the 0.2 %
residual, so the box stays at 1.3 times the swing.

The trim search now keeps only codes that hold the slope rule over the model's grid, and takes code 3
(+11.20 dBm at tt against +11.27 dBm at code 2). The transistors still break the rule on the upper
product at tt, 1.08 V and -40 C with every code but 0, where IIP3 from the lower product is near
+8.5 dBm, and this stands on signoff/pending.

## Planted fault for the model's grid

No single slip in the compensator (CC1 and CDIV swapped, RD or RL2 at a tenth or ten times, CC2, the
fingers of M2 or M3) took the model's least IIP3 over the grid at tt below +2 dBm, because the LNA
alone gives about +5 dBm. The fault must therefore starve or misbias M1. Most size slips in the
layout's size array break the drawing, and a model run on a broken drawing proves nothing. The first
candidate, MSOURCEB1 drawn with MSOURCEB3's size (24 um in 6 fingers), gave -12.26 dBm at tt and
-13.38 dBm at ss in `signoff sim signoff/lna.toml model_grid`, but its layout shorts VB1 to the
reference gate (`signoff extract signoff/lna.toml lna_core` fails LVS), so it was dropped. Slips that
keep LVS, such as MSOURCEB1 at ten times its length (-4.28 dBm) or MPDIODE and MSOURCEB1 swapped
(-5.13 dBm), did not reach -7 dBm. M1's gate-bias stub tied to VB3 keeps LVS and gives -16.78 dBm at
tt, -17.37 dBm at ss and -16.79 dBm at ff, so it is the planted fault (tests/faults/bias_stub_rail.patch).
Each candidate was run on a scratch copy of the project with trim code 3.

## Trim span of the compensator current

The trim used to scale only M2's bias replica MG2R, by 0.75 + code/14. The follower's sink MSINK
carried about 0.58 mA, more than M2, and was not trimmed, so the compensator current (the rise of
the supply current over its EN-low value) moved by 1.306 to 1.353 from code 0 to code 7 over the
corners, against the specification's plus or minus 25 %, which is 1.667 (`signoff run
signoff/lna_core.toml`, trim_span, extracted core of commit 4bbd639). An earlier change drew a sink
trim and left it out, because its variants cost the IIP3 rise at tt or the product split at ff_cold.
That change held every variant to a tenth of each listed miss's figure, which is tighter than the
test that applies: every row must stay met at each corner where it holds, and no listed miss may
worsen by more than a tenth of its figure (rise above 5.22 dB at tt, split under 2.64 dB at ff_cold
and 2.40 dB at ff_hot, upper slope at tt, 1.08 V and -40 C under 4.52 at the chosen code).

The sink now has a trim of its own, and M2's base units fall from 21 to 17. Each attempt below was
drawn, DRC and LVS clean, and run on the extracted core: the span with `signoff sim
signoff/lna_core.toml trim_span` at the five corners, the headroom bench at the five corners, and
IIP3 at tt from the trim search or from the iip3 deck's two compensator-on transients at single
codes (marked probe).

| Attempt | Change | Result | Verdict |
|---|---|---|---|
| 1 | The earlier sink trim as recorded: 16 base units of 3/1 um from PFLAT into MB3R 24/0.5 um (sink 0.61 mA at code 3), MOFF2R, CC2 8.5 um, RD 58 um | span 1.665 (ss_hot) to 1.722 (ss_cold); headroom 16.2 mV at ss_hot and code 7 (MSINK), where the design holds 55.4 mV; trim search IIP3 falls from +10.60 dBm at code 0 to +8.54 dBm at code 7, +9.53 dBm at code 3, a rise of about 4.2 dB | failed: headroom at ss_hot, rise, span over 1.71 at ss_cold |
| 2 | MB3R 32 um, so the sink carries 0.47 mA at code 3, CC2 and RD as in attempt 1 | probe +11.06 dBm at code 3 (rise 5.82 dB), +10.45 and +10.46 dBm at codes 1 and 5; span 1.660 to 1.7175 | failed: span over 1.71 at ss_cold |
| 3 | 18 base units (32 in all), MB3R 32 um, CC2 9 um, RD 56 um | span 1.634 (ss_hot) to 1.683 (ss_cold); `make map` and `make trim` choose code 4; `signoff run signoff/lna.toml` at code 4 meets every row that the design met, with headroom 53.4 mV at ss_hot, rise 5.87 dB at tt, split 2.47 dB at ff_cold and 2.23 dB at ff_hot; upper slope 4.10 at tt, 1.08 V, -40 C and code 4 | kept |

Between attempts 1 and 2, RL2 of 30 and 27.5 um with attempt 1's sink raised the least headroom at
ss_hot to 52.6 and 52.5 mV, and with RL2 at 30 um, CC2 at 9.3 um and RD at 48 um IIP3 still fell with
the code (probe: +10.14, +9.92 and +9.42 dBm at codes 1, 3 and 5). In attempt 2 the sink share of
the compensator current is the part with the smallest span, so a smaller sink raised the ratio
(MB3R 35 um in seven fingers gave 1.649 to 1.711). Two more base units narrow the sink's own span
to 32/18 and bring the ratio to 1.634 to 1.683, but they raise the sink by 9 % at every code, and
with attempt 2's CC2 and RD the peak fell to code 1 (+11.16 dBm). CC2 of 9 um and RD of 56 um
restore the strength and put the peak back at code 3 (probe: +11.26 dBm, rise 5.92 dB; 9.3 um and
54 um with 16 base units had put it above code 5).

A first `signoff run signoff/lna.toml` of attempt 3 at code 3, the probe's peak, found the upper
product's slope at ff_cold at 3.51 with the compensator on, so the iip3 bench gave no figure there,
and the model's grid at tt broke the slope rule at 1.08 V and -40 C (3.535). The map rules code 3 out
at tt, and at code 4 the injection is a little weaker, so both hold. The trim search on the
transistors hit signoff's 30-minute limit twice while other runs loaded the machine, and it was run
again alone.
