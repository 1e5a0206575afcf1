Design review
=============

The plan was reviewed by reading it against the specification, and a second reading added three more
cases (12 to 14). Each row gives the failing case, its severity, the fix, and the test or run that
covers it now. Rows 2, 6 and 10 name what is still missing.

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
     - The LNA is linear on its own and the compensator aims at a partial rise. The trim search accepts
       only codes whose slopes lie within 2.7 to 3.3.
     - iip3 bench (slope window 2.5 to 3.5 at every corner), ``make trim``, test
       ``test_cascaded_cubic_slope_fails`` in tests/test_iip3.py
   * - 2
     - The injected-to-own IM3 ratio moves 3 dB per dB of gain, and Rd moves with temperature, so the
       correction overshoots at the cold corners.
     - blocks iip3 at cold and hot
     - IREF is PTAT, the tank is low Q, and RL2 is rsil of Rd's width so that the ratio has no
       temperature or resistor-corner term.
     - Partly: the iip3 row runs at all five corners. No run yet shows the ratio itself over the grid,
       since that needs the model.
   * - 3
     - The S21 chain summed to 11 dB, and ss_hot fell below 10 dB.
     - blocks s21
     - S21 is budgeted with the compensator on. The buffer's Cout is 5.4 pF to cut its series loss,
       though the buffer still loses about 4.6 dB, so OUT keeps about 18 dB of gain.
     - sparam bench, row s21 at every corner
   * - 4
     - M1 swung 7.1 mA against a 5 mA bias at the two-tone peak of -24 dBm, and clipping cannot be
       cancelled.
     - blocks iip3
     - M1 runs in strong inversion at 5.5 mA with a 1.35 pF Cex, which sets wT,eff/w0 near 3.
     - iip3 bench, slope at both powers with the compensator off, at every corner
   * - 5
     - M2's gate saw the whole OUT swing, far past its weakly nonlinear range.
     - blocks iip3_rise
     - The Cdiv divider cuts M2's swing, M2 runs in strong inversion, and RL2 and Rd restore the
       strength of the injected IM3.
     - iip3 bench and ``make trim`` (slope at both powers)
   * - 6
     - A small M2 with a 1:10 replica gives sigma(I)/I near 10 %, over the 8.33 % limit.
     - blocks trim_cover
     - M2 and its VG2 replica are 1:2, each with at least 1.8 um^2 of gate.
     - mismatch bench, 30 samples at tt (rows trim_cover and vth_m2). Carrying the mismatch to IIP3
       waits for the model.
   * - 7
     - CI needed about 190 full transients.
     - costs the 30-minute aim
     - The trim search and the grid map are make targets, and the stab bench runs codes 0, the chosen
       code and 7 only.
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
     - The stability row is the ratio of OUT's decay time constant with the compensator on to that
       with it off.
     - stab bench at every corner, tests/test_ringdown.py
   * - 10
     - A 9 dB rise leaves a model no room to match within 3 dB near the null.
     - blocks model_match
     - The 7 dB aim relaxes it, and the model keeps every device to fifth order with every capacitor.
     - Nothing yet: the model is not built (signoff/pending).
   * - 11
     - VDD times the mean of I(VDD) is negative in ngspice, so any power passes "at most 20 mW".
     - power unchecked
     - The power bench prints minus VDD times the mean current and stops with an error when that is
       not positive.
     - power bench, and the planted fault buffer_sink_width
   * - 12
     - A 7 dB rise leaves a residue of 0.2, and a gain drift of +0.7 dB moves the correction ratio by
       2.1 dB into the deep null, where the slope leaves its window at a corner.
     - blocks iip3 at corners
     - Still open. The corners show the case: with the code chosen at tt the slope leaves its window
       at ff_cold and ff_hot, and at ff_cold the upper product sits near a null at -30 dBm.
       The fix needs a new cancellation target and is listed in signoff/pending.
     - iip3 bench at every corner (row iip3, pending)
   * - 13
     - A compensator loop that oscillates fits a negative decay time, which is smaller than the off
       value, so tau_ratio passes.
     - stability unshown
     - The ring-down fitter fails when the envelope grows, never decays to 0.1 % of its peak, or is
       still above 1 % of it at the end of the record.
     - stab bench, tests ``test_no_decay_fails`` in tests/test_ringdown.py
   * - 14
     - M3's gate drop I*RL2 grows by 1.56 at ss_hot with a PTAT current and rsil, so M3's sink loses
       its headroom there rather than at ss_cold, and the upper codes stop trimming.
     - blocks the trim range
     - RL2's drop (about 90 mV at tt, code 3) was chosen from the hot case. At code 7 the M3 sink keeps
       103 mV over Vdsat at ss_hot and 273 mV at ss_cold. The same bench found the buffer sink M5 short
       at ss_hot, which was widened.
     - headroom bench, own row headroom (at least 50 mV at every corner, code 7)
