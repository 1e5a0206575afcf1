Design review
=============

The plan was reviewed by reading it against the specification, and a second reading added three more
cases (12 to 14). Findings 15 to 19 come from the review of the revised plan, and rows 20 to 28 from
the review of the first landed circuit. Each row gives the failing case, its severity, the fix, and
the test or run that covers it now. Figures name their run and say whether they come from the
schematic or the extracted core. Row 29 comes from the model's map, and row 30 from the drawn core's
span row, and row 31 from a spacing check of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M2 cubes an OUT signal that already carries IM3, so near a deep null fifth-order terms set the
       IM3 slope (4.2 in the worked case) and the bench gives no figure.
     - blocks iip3, iip3_typ, iip3_rise
     - The amplifier is linear on its own and the compensator aims at a partial rise. The trim search
       accepts only codes whose slopes lie within 2.7 to 3.3 and whose IM3 keeps its phase between the
       two powers.
     - iip3 bench (slope window 2.5 to 3.5 at every corner), ``make trim``, tests
       ``test_cascaded_cubic_slope_fails`` in tests/test_iip3.py and tests/test_iip3_phase.py
   * - 2
     - The injected-to-own IM3 ratio moves 3 dB per dB of gain, and Rd moves with temperature, so the
       correction overshoots at the cold corners.
     - blocks iip3 at cold and hot
     - IREF is PTAT and the bias feeds are cascoded so that they follow it over supply. RL2 is rsil
       drawn like Rd. The compensator's sink takes a temperature-flat current, so the follower's IM3
       rises at 105 C where M2's falls. The ratio of injected to own IM3 still moves over the corners
       (on the extracted core at code 2 the lower product's ratio is 0.44 at ss_hot, 0.96 at tt and
       1.18 at ff_cold), but no corner reaches a null.
     - iip3 bench at all five corners on the extracted core (rows iip3 and slope_off, and the injection
       figures it prints), the crossings (doc/crossings.md), and over the full supply and temperature
       grid the model_grid bench at every corner and ``make map``. The grid shows a partial null of
       the upper product at tt and -40 C (row 29).
   * - 3
     - The S21 chain summed to 11 dB, and ss_hot fell below 10 dB.
     - blocks s21
     - S21 is budgeted with the compensator on. The buffer's M4 sits in an isolated p-well with its
       body on its source, and its current comes from the temperature-flat reference, so that its gm
       holds at -40 C.
     - sparam bench on the extracted core, row s21 at every corner (10.62 dB at ss_cold)
   * - 4
     - M1 swung 7.1 mA against a 5 mA bias at the two-tone peak of -24 dBm, and clipping cannot be
       cancelled.
     - blocks iip3
     - M1 runs in strong inversion with Cex from gate to source.
     - headroom bench over the -24 dBm two-tone swing (row headroom), row slope_off
   * - 5
     - M2's gate saw the whole OUT swing, far past its weakly nonlinear range. As first built, CC1 and
       CDIV still passed 92 % of OUT, so the divider did not cut the swing.
     - blocks iip3_rise
     - CC1 (130 fF) against CDIV (75 fF) and M2's gate now pass about 54 % of OUT, sized so that M2
       keeps 50 mV of overdrive at the trough at ff_cold and code 0.
     - headroom bench on the extracted core, row m2_trough at codes 0 and 7 and every corner (93.7 mV
       at ss_cold)
   * - 6
     - A small M2 with a 1:10 replica gives sigma(I)/I near 10 %, over the 8.33 % limit.
     - blocks trim_cover
     - M2 and its VG2 replica are 1:1, each with 3.6 um^2 of gate.
     - mismatch bench, 30 fixed-seed samples at tt on the extracted core (rows trim_cover and vth_m2,
       sigma over mean 0.0170, M2 threshold sigma 2.06 mV), and ``make mismatch-iip3``
       (doc/mismatch_iip3.csv, model): at code 3 the 30 samples give +10.60 dBm at least and a sigma of
       0.13 dB, and every sample's best code lies between 0 and 5.
   * - 7
     - CI needed about 190 full transients.
     - costs the 30-minute aim
     - The trim search, the crossings and the grid map are make targets, and the stab bench runs codes
       0, the chosen code and 7 only.
     - doc/ci_time.md
   * - 8
     - IM3 at -30 dBm lay under the solver's error, which lifts the low point and the slope.
     - false figures
     - reltol of 1e-6 and a 1 ps step in the iip3 deck, and a one-tone run that measures the floor in
       the IM3 bins.
     - iip3 bench (floor margin of 20 dB), test ``test_im3_near_floor_fails``
   * - 9
     - A ring-down limit and K cannot see a weakly damped compensator loop.
     - stability unshown
     - The stability row is the ratio of OUT's decay time constant with the compensator on to that with
       it off.
     - stab bench at every corner, tests/test_ringdown.py
   * - 10
     - A 9 dB rise leaves a model no room to match within 3 dB near the null.
     - blocks model_match
     - The 7 dB aim relaxes it, and the model keeps every device to fifth order with every capacitor.
       Each fit must hold the model's gain at OUT within 0.1 dB and 2 degrees of the transistors
       before its IIP3 counts. Near the upper product's partial null at tt, 1.08 V and -40 C the model
       still misplaces the null by about two codes (see row 29), though its IIP3 there is within
       0.45 dB of the transistors'.
     - model bench at every corner (row model_match, compensator on at the chosen code and off),
       model_grid bench at every corner, ``make map`` (doc/iip3_map.csv) against the trim search run
       on the transistors at -40 C and 1.08, 1.2 and 1.32 V, tests/test_model.py and tests/test_fit.py
   * - 11
     - VDD times the mean of I(VDD) is negative in ngspice, so any power passes "at most 20 mW".
     - power unchecked
     - The power bench prints minus VDD times the mean current and stops with an error when that is not
       positive.
     - power bench, and the planted fault buffer_sink_width
   * - 12
     - A 7 dB rise leaves a residue of 0.2, and a gain drift of +0.7 dB moves the correction ratio by
       2.1 dB into the deep null, where the slope leaves its window at a corner.
     - blocks iip3 at corners
     - The compensator aims at a partial rise, the amplifier is linear on its own (row slope_off), and
       the trim search rejects codes whose slopes leave 2.7 to 3.3 or whose IM3 phase turns by more
       than 30 degrees between the two powers. On the extracted core with code 3 the slopes with the
       compensator on lie within 3.01 to 3.19 at the five corners, and with code 2 within 3.01 to
       3.22 at the six crossings (doc/crossings.md), so no corner reaches the deep null. The cost is a
       rise of 5.80 dB at tt with code 3 (5.86 dB with code 2), under the 6 dB limit
       (signoff/pending). Off the corners, at tt and -40 C, the upper product does come near a null
       (row 29).
     - iip3 bench at every corner
   * - 13
     - A compensator loop that oscillates fits a negative decay time, which is smaller than the off
       value, so tau_ratio passes.
     - stability unshown
     - The ring-down fitter fails when the envelope grows, never decays to 0.1 % of its peak, or is
       still above 1 % of it at the end of the record.
     - stab bench, tests ``test_no_decay_fails`` in tests/test_ringdown.py
   * - 14
     - M3's gate drop I*RL2 grows with a PTAT current and rsil, so M3's sink loses its headroom at
       ss_hot rather than at ss_cold, and the upper codes stop trimming.
     - blocks the trim range
     - RL2's drop was chosen from the hot case, and the sink takes its own bias (MB3R). The
       same bench found the buffer sink M5 short at ss_hot twice, and M5 is now 640 um on a 5 um
       replica.
     - headroom bench over the two-tone swing on the extracted core, row headroom at codes 0 and 7 and
       every corner (55.4 mV at ss_hot)
   * - 15
     - With M2's two-tone peak at half its overdrive and a 1 dB gain cost, only about 21 % of the LNA's
       IM3 cancels, a 1 dB rise.
     - blocks iip3_rise, or s21
     - The compensator is sized from share = f rhoL/rhoM (1 + 1/Ac) first, M2's swing is as large as a
       50 mV trough allows, and the amplifier is made more linear so that it needs less injected IM3.
     - iip3 bench, rows gain_loss (at most 1.5 dB) and iip3_rise
   * - 16
     - With the LNA's fifth-order term at a quarter of its third, a 6 dB rise and a slope within 3.3
       exclude each other.
     - blocks iip3 at the corners
     - Every amplifier device stays saturated over the whole swing (cascode gate below VDD, isolated
       follower), and the project keeps the amplifier's own slope as a row.
     - headroom bench over the swing, row slope_off (at most 3.05), trim search phase check
   * - 17
     - S21 still counted a 3 dB buffer that measured 4.6 dB, leaving about 9.3 dB at ss_hot.
     - blocks s21 at ss_hot
     - M4 is wider and sits in an isolated p-well with its body on its source, and COUT and M5's gate
       decoupling were enlarged.
     - sparam bench on the extracted core, row s21 at ss_hot and ss_cold
   * - 18
     - A PTAT bias shrinks M2's trough overdrive at the cold corners (45 mV at ff_cold in the worked
       case).
     - blocks iip3 at ff_cold
     - The divider is sized at ff_cold with code 0.
     - headroom bench, row m2_trough at every corner
   * - 19
     - The trim sums assumed an exact 35/21 ratio and the first cut's mismatch, so a layout row near
       35/21 fails the healthy core and a one-unit fault moves it only 2.9 %.
     - a layout row that always fails; trim margin
     - The core's own row (icomp_ratio) is bounded at the specification's 1.667 within 5 %, and the
       planted fault (bit-2 drain via) takes it below that bound at every corner.
     - signoff/lna_core.toml, row icomp_ratio and its two faults (LVS and the row)
   * - 20
     - Cc1 and Cdiv passed 92 % of OUT, so M2's gate swung from 30 to 620 mV of overdrive at tt and
       below threshold at ff_cold.
     - blocks iip3 at ff_cold, iip3_rise
     - As row 5.
     - headroom bench, row m2_trough
   * - 21
     - The amplifier's own fifth-order term was 25 to 38 % of its third at -24 dBm, because M1c and M4
       left saturation at the swing extremes, which the operating-point headroom row could not see.
     - blocks iip3 at the corners
     - As row 16, with the headroom read over the -24 dBm two-tone swing through unloaded twins of each
       device.
     - headroom bench (row headroom), row slope_off
   * - 22
     - The two IM3 products with the compensator off lay 3.7 dB apart, which caps a memoryless
       compensator's rise.
     - blocks iip3_rise
     - The output tank was centred with the compensator in place, and a gate resistor (RGATE) delays
       the buffer's own IM3 towards the amplifier's. On the extracted core the split is 1.61 dB at tt,
       and 2.40 and 2.18 dB at ff_cold and ff_hot, where the buffer's own IM3 dominates. The row stays
       open on signoff/pending after the attempts recorded in doc/failures.md.
     - iip3 bench, row im3_split (at most 2 dB, every corner)
   * - 23
     - The trim search chose code 7, the top of the range, with IIP3 still rising.
     - blocks trim cover upward
     - The compensator was resized (RD 54 um, CC2 9.3 um) so that the trim search on the extracted core
       peaks inside the range, at code 2, with codes 1 and 3 within 0.07 dB. Three sigma of mismatch is
       1.3 code steps. The search now also needs the slope rule over the model's grid, and takes code
       3 (0.06 dB under code 2 at tt), which leaves three codes below and four above.
     - ``make trim`` (doc/trim_search.csv), mismatch bench
   * - 24
     - The S11 minimum sat at 2.62 GHz and the S21 peak at 2.25 GHz.
     - off-centre band
     - The input match was rebuilt (Cex, Lg, CIN) and the tank retuned (Ld, CTANK) with the compensator
       in place.
     - sparam bench, rows s11_centre and s21_centre at tt
   * - 25
     - lna_bias was drawn by a Python schematic writer.
     - maintenance
     - The sheet is drawn by hand in xschem, each trim group one vectored instance, and the writer is
       gone.
     - ``make netlists`` (35 separate unit instances, none with m above 1), LVS of the drawn core
   * - 26
     - ``make`` ended with an error when a row missed, after printing its table.
     - usability
     - ``make`` prints each missed row and exits 0 when every bench gave its figures. ``make test``
       stays the gate.
     - ``make``
   * - 27
     - ind_q10 was defined twice in every deck.
     - warning in every run
     - lna_top.spice no longer includes it, and signoff's spice.include gives it once.
     - every bench's run.log
   * - 28
     - The buffer lost 4.6 dB against its budget of 3 dB.
     - blocks s21 at ss_hot
     - As row 17, and the buffer's current comes from the temperature-flat reference.
     - sparam bench, S21 at ss_hot
   * - 29
     - At tt, 1.08 V and -40 C the upper IM3 product is partly cancelled, and on the transistors its
       slope is 3.70, 3.81 and 4.10 for codes 2, 3 and 4, and code 4 fails at 1.2 V too. The
       model's grid puts code 4 at 3.11 there, so its map passes code 4.
     - the slope rule off the corners, on the transistors; IIP3 there is near +8.4 dBm
     - None yet. Code 4 is chosen because it keeps the slope rule over the model's grid, and the
       transistor figures are printed in the datasheet. The fix lies in the compensator's tracking at
       cold, where its injected upper product comes close to the amplifier's own.
     - the iip3 deck's compensator-on runs at tt, 1.08 V and -40 C (extracted layout), and
       ``make map``; open on signoff/pending
   * - 30
     - Only M2's replica was trimmed, so the compensator current spanned 1.31 to 1.35 times, not 1.667.
     - the icomp_ratio row
     - The sink is trimmed too, from 32 units into MB3R.
     - ``signoff run signoff/lna_core.toml``: 1.634 to 1.683, and the span fault
   * - 31
     - Wide Metal2 straps of one device sat 0.21 um apart, under the kit's M2.e, in 10 places.
     - kit rule M2.e
     - The strap proc keeps straps wider than 0.39 um 0.24 um apart.
     - a KLayout Metal2 space check under 0.24 um over runs of more than 1 um (none, run once on
       the layout of commit c0590d5); signoff's deck does not report M2.e here, so no gate covers it
