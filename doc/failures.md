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

## IIP3 rise of 5.3 dB after the off state was mended

Mending the off state raised the off IIP3 at tt from +1.2 to +1.9 dBm, and with the code of the trim
search (code 3) the rise fell to 5.3 dB against the specification's 6 dB. Three sweeps at tt were run
with `signoff sim signoff/lna.toml iip3 --corner tt` on copies: RL2 of 13 to 17 um, RD of 25 to 60 um
with CC2 of 7 to 8.5 um, and RL2 of 17 to 20 um against RD of 25 to 35 um. None kept both IM3 slopes
within 2.7 to 3.3 with more than 7.5 dBm. The upper product (2.5 GHz) is cancelled more than the lower
one, so the slope rule stops the code before the lower product is cancelled enough. The buffer change
of the next note moved the balance, and the trim search then chose code 6, with +8.6 dBm and a rise of 6.9 dB at tt (`signoff run signoff/lna.toml`).

## M5 out of saturation at ss_hot

The headroom bench (`signoff sim signoff/lna.toml headroom`) found M5 at 17 mV above Vdsat at ss_hot
with code 7, because the PTAT reference raises its current to about 8.8 mA while the 1.08 V supply
lowers M4's source. M5 went from 160 um to 320 um with its replica ratio doubled, so its overdrive fell
and the margin rose to 54 mV. The compensator's own sink keeps 103 mV there.

## IM3 slope outside 2.5 to 3.5 at some corners

With code 6 the iip3 bench stops on its slope rule at three corners of `signoff run signoff/lna.toml`,
so the iip3 row has no figure there. The compensator-on slopes are 3.81 and 4.92 at ff_cold, 3.67 and
3.63 at ff_hot, and 3.35 and 3.53 at ss_cold, for the lower and upper products. The IIP3 read at -24 dBm
is +9.2, +3.8 and +5.2 dBm there, well above the specification's -7 dBm, but a slope outside 2.5 to 3.5
makes the figure invalid. The off state stays within 3.04 to 3.31 at every corner.

The cause is M2's own higher-order terms. Its gate swings about 0.4 V at the two-tone peak of -24 dBm,
more than its overdrive, so the injected IM3 grows faster or slower than the cube depending on process
and temperature. At ff_cold the cancellation is deep at -30 dBm and weaker at -24 dBm, and at ff_hot
the code barely changes IIP3. Every code from 2 to 7 was run at the three corners, and none brought
all three inside 2.5 to 3.5. A sweep of CDIV (5, 7 and 9 um) against RL2 (15, 18 and 21 um) at code 5
over tt and the three corners found no point that held all four either. Closing the corners needs a
compensator whose M2 stays weakly nonlinear, with the strength restored in another way, which is the
next step of the design.

## Budgets missed at typical

The budgets of the plan are met at tt except two. The noise figure is 3.10 dB at tt against a budget of
2.6 dB (`signoff run signoff/lna.toml`, row nf), because the 1.35 pF Cex that brings wT,eff/w0 near 3
also raises M1's share of the noise, and the 290 ohm load and the compensator add their own. The limit
of 5 dB holds with 0.75 dB to spare at ss_hot. The gain moves more over the corners than the ±0.7 dB
that the plan allows: S21 runs from 11.56 dB at ss_hot to 14.00 dB at ff_cold around 13.27 dB at tt.
The PTAT reference holds M1's gm, but the 290 ohm rppd load and the buffer's gain move with the corner.
That drift is part of why the cancellation moves over the corners (previous note).

## Bench failures

- ngspice 45's `wrs2p` stops with "No Rbase vector given" after `sp`, and writes no file. The sparam
  deck sets `let Rbase = 50` before each `wrs2p`.
- The stab deck stopped with "Timestep too small" at the flow node of an rsil resistor under
  `method=gear`. It uses the default trapezoidal method with reltol of 1e-6.
- `compose` in an ngspice control block evaluates its list as one expression, so `95.9 -35.4` became
  60.5, and a negative margin read as positive. The headroom deck compares the margins one by one.
