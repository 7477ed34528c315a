.. ----------------------------------------------------------------------
.. design_review.rst  -  findings against the plan and what covers them
.. ----------------------------------------------------------------------

smoothread design review
========================

1 Findings
----------

The plan was reviewed by hand calculation before any circuit was drawn, and
again by reading after the first review. Each finding below is a case that
failed on the plan as first written. The table gives its severity, the fix
that was made, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss, 3.0 V, 85 C, d = +/-300 nA. Rf is 556 kOhm, so OUT must reach
       0.165 V and 2.835 V, where output stages sized for 0.3 V from the rails
       are in triode and their open-loop gain collapses.
     - serious
     - The TIA OTA and the buffer swing from 0.15 V to VDD - 0.15 V with an
       open-loop gain of at least 200, using weak-inversion output devices.
     - nonlinearity row at ss, -20 and 85 C (transfer bench); tia_loop and
       buffer_loop benches at OUT = 0.17 and 2.83 V as well as mid-range.
   * - 2
     - Worst of ten samples at ff, trimmed at 27 C and held at 85 C. The
       offset budget mixed currents at SUM with input-referred currents and
       summed to 2.1 to 2.4 nA against the 2 nA row.
     - serious
     - The budget is restated in input-referred nA and closes at 1.66 nA. The
       offset at each hold point uses the gain fitted at that point.
     - offset_trimmed row (trim bench, ten samples at tt, ss and ff), which
       prints the residual, the DAC steps and every held offset.
   * - 3
     - A sample whose best code sits at the 15 to 16 carry. Bits matched to
       3.2 % sigma leave a two-sigma residual of 0.92 nA.
     - serious
     - Bit currents are built of unit elements matched to 1 % sigma.
     - trim bench (dac_step_carry_lsb and dac_step_largest_lsb of each
       sample) and the offset_trimmed row.
   * - 4
     - ss, -20 C, 350 nA, 1 pF of column. With a regulating-amplifier gain of
       30 the input-stage margin is about 35 degrees, and about 15 degrees
       with a plain current-source load.
     - moderate
     - A diode-stack load sets the loop gain to 8 to 12.
     - input_stage_phase_margin row at 50 and 350 nA at every corner; the
       planted fault input_load_missing removes the load and must fail it.
   * - 5
     - Centre stepping to 50 nA at ff, 85 C. The 36 um2 units load the diode
       node with about 1 pF, for a time constant of 2.0 to 2.4 us, and a
       single 23 um device is longer than the kit's model range.
     - moderate
     - The mirror keeps its matching area, gets 2.5 us of the settling budget,
       and each unit is a series stack of three 7.5 um segments.
     - settling row at every corner (window bench); extracted array not drawn
       yet.
   * - 6
     - A mirror time constant of 5 us settles in 27.6 us, but judged against
       the end of a 20 us window the row passes, and a scan window was never
       shown settled.
     - moderate
     - The full-scale step is held 60 us and judged at its end. A scan window
       must move less than 1 mV over its last 2 us, or no scan error is
       printed.
     - window bench (window_move_mv printed beside the scan errors).
   * - 7
     - ss, -20 C, the bias stuck at zero current after the supply ramp. OUT is
       constant, so it already equals its own final value and the settling
       time against that value is about zero.
     - serious
     - The startup bench applies d = +150 nA and judges OUT against the running
       channel's operating point at the same corner, which must itself show a
       running channel (OUT near 2.1 V and more than 30 uA of supply). A run
       whose OUT does not end within 4.8 mV of that point prints no figure,
       so the row fails.
     - startup row at every corner. On a copy of the bias with its start-up
       device removed, ``signoff sim signoff/smoothread.toml startup --corner
       ss`` (schematic) found no running operating point and printed
       startup_dead for both ramps, so no settle_us was printed. It is not a
       planted fault, because the operating point itself does not converge
       there and a crash does not count as a catch.
