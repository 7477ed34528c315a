.. ----------------------------------------------------------------------
.. design_review.rst  -  findings against the plan and what covers them
.. ----------------------------------------------------------------------

smoothread design review
========================

1 Findings
----------

The plan was reviewed by hand calculation before any circuit was drawn, and
again by reading after the first review. Each finding below is a case that
failed on the plan as first written. Rows 8 to 12 come from a later review
of the built channel on its schematic, by reading and by operating-point,
noise and loop runs at the corners and crossings, rows 13 to 15 from the
review of the plan for the drawn array, rows 16 to 19 from the reviews
of the landed model and of the plan for its rework, rows 20 to 29 from
the review of the drawn array, the model and the plan for power-down, and
rows 30 to 33 from the review of the plan for drawing the DAC, the
transimpedance stage and the buffer. The
table gives each finding's severity, the fix that was made, and the test or
run that now covers it.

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
   * - 8
     - ff, 85 C, 3.0 and 3.6 V, centre current 50 to 200 nA. The diode
       leg's cascode had 2 mV of Vsd against a Vdsat of 0.19 V (the
       review's operating-point runs, schematic; -0.19 V of margin in the
       array_bias bench, schematic), because its bias replica carried the
       PTAT bias current and its Vsg rose while the units' fell.
     - moderate
     - The cascode bias is two diode-connected devices in series, a 20u/2u
       in weak inversion that sets the units' Vsd and a 48u/1u replica (two
       fingers) of the 12u/1u cascodes, so both track the diode leg's own
       Vsg.
     - cascode_margin row (at least 50 mV) of signoff/array_bias.toml, an
       operating-point sweep of the schematic array from 375 down to 50 nA
       at tt, ss, ff and both passive crossings, each at 3.0 and 3.6 V and
       -20 and 85 C; least 69.2 mV at ff, 85 C, 3.6 V in the whole sign-off
       run of ``.ci/run`` (schematic).
   * - 9
     - Every corner. The start-up pull-up drew 0.63 to 1.54 uA for good
       (array_bias bench, schematic), and at ff, -20 C, 3.6 V took 1.54 uA
       of the pull-down's 2.3 uA (the review's runs, schematic).
     - minor
     - Four weaker start-ups failed first (design failures, note 10). The
       start-up of row 23, a strong kick gated off by a copy of the core
       current, draws only its leak once the core runs (note 28).
     - startup_current row (at most 100 nA) of signoff/array_bias.toml at
       every corner and crossing, met at 62.0 nA at most in the sign-off
       run at cbcbb58 (schematic); the startup and supply rows in the same
       run (extracted array).
   * - 10
     - The untrimmed offset sigma of ten samples was taken over the offsets'
       magnitudes, about 0.6 of the signed sigma for a zero-mean normal
       spread (by calculation), and it ignored the mean.
     - moderate
     - The trim bench prints the signed untrimmed offset under
       offset_untrimmed_na, so offset_untrimmed_sigma is the signed sigma.
     - offset_untrimmed_sigma row in the sign-off run (0.660 to 0.735 nA
       at the three corners, extracted array); tcltest
       report-untrimmed-signed (tests/trim.test) holds the sign.
   * - 11
     - The crossings run before were ss at 85 C and ff at -20 C, 3.0 V.
       ff at 85 C and 3.0 V, and the devices crossed against the passives
       (ss with bcs, ff with wcs), had not been run.
     - moderate
     - Each block's shortest bench and the array's bench run once at all
       five crossings with ``make crossings``, outside CI.
     - ``make crossings`` (benches/crossings.toml and
       benches/crossings_array.toml); results in the smoothread overview,
       section 2, Results.
   * - 12
     - The pending list named parts not built under keys with a colon, which
       the sign-off command reads as its own checks.
     - minor
     - A part not built is listed under a key with no colon, and a missed
       figure under its sign-off key.
     - signoff/pending, printed by every CI run.
   * - 13
     - A script that places the diode unit in a corner of the grid passes
       DRC, LVS and every simulated row, because extraction is capacitance
       only and the kit's mismatch does not depend on position. On silicon
       a 0.05 mV/um gradient would then give about 0.7 nA at 200 nA (a hand
       estimate, not simulated).
     - moderate
     - The centroid bench (layout/centroid.py) reads the GDS, finds the
       units by connectivity and prints the distance in x and y from the
       output units' gate-area centroid to the diode unit's; the
       array_centroid row holds it at 0.1 um or less.
     - array_centroid row of signoff/sr_mirror.toml; the fault
       diode_in_corner swaps the diode unit with a corner unit in a copy and
       must fail that row (caught at 10.33 um in the sign-off run); tcltest
       centroid tests (tests/centroid.test) on placements of known answer
       and a missing GDS.
   * - 14
     - The extracted array. Devices are renumbered by extraction, so a row
       that reads each cascode's Vdsat as a device quantity cannot run there.
     - moderate
     - The margin rows live in a configuration of their own,
       signoff/array_bias.toml, where sr_mirror stays schematic.
     - cascode_margin and unit_margin rows of signoff/array_bias.toml in
       every CI run.
   * - 15
     - A 4 % ratio error in the array leaves array_flat_field near its 6 nA
       limit, which passes, while the channel's flat field would exceed
       6 nA (a hand estimate from the ratio, not simulated).
     - minor
     - The array also holds its budgeted share, 1.5 nA (two sigma of a
       0.5 % ratio over 150 nA), in a row of the project's own.
     - array_flat_field_budget row of signoff/sr_mirror.toml, on the
       extracted array at tt, ss and ff with ten samples (worst 0.879 nA in
       the sign-off run).
   * - 16
     - The records that only a model can make (full linearity, long spectra,
       calibration over many samples) and any question of settling or
       noise. The first model held DC gain terms only, so it agreed with
       the transistors on gain and said nothing about the rest.
     - serious
     - The model carries the mirror pole with a transconductance that
       follows the centre current, the transimpedance and buffer dynamics,
       the swing, the DAC's current at every code, the offset of each buffer
       pair region, block noise and the supply current, from benches of
       each block and from the channel copy of the same corner and sample
       (row 20).
     - model_agreement (locked), model_offset, model_settling and
       model_noise rows of signoff/smoothread.toml in every CI run;
       tcltest model.test; the calibration record's comparison with the
       transistor trim of samples 1 to 10.
   * - 17
     - Every operating point of the channel started with a singular matrix
       at an rppd segment node of Rf and was found only by gmin stepping,
       a trim sample took about 150 s of one core, and the buffer loop bench
       converged only through the transient fallback.
     - moderate
     - The cause is in the kit. Its transistor and rppd models carry no
       Newton limiting, so steps from zero reach fields at which a
       segment's conductance vanishes (design failures, note 15), and the
       cells were left as they are. Every deck, the trim procedure and the
       model's probe start from a full-node guess of the running channel at
       their process, supply and temperature (row 21).
     - trim_newton_iterations row of signoff/smoothread.toml (at most a
       third of the 67826 iterations that a sample took before) in every CI
       run; tcltest spice.test, trim.test and guess.test on the snapshot,
       the guess, the count and their garbled inputs; the sign-off run's
       notes, which name every operating point that came through the
       transient fallback.
   * - 18
     - The calibration record at tt, seed 3. Rf came from one
       transimpedance instance and the closed loop from another, which
       draw their rppd apart, so the loop gain came out negative and the
       sample was refused. ngspice draws mismatch in instance order, so no
       separate fixture holds the channel's own sample.
     - serious
     - Every per-sample parameter is probed in one copy of the whole
       channel, in its own instance order (models/channel_probe.tcl).
     - model_offset row (at most 0.1 nA between the model's untrimmed
       offset and the transistors' of the same sample) on ten samples at
       tt, ss and ff in every CI run.
   * - 19
     - A channel whose mirror flicker noise doubles. With noise terms fitted
       to the channel's own .noise, model and transistors would move
       together and still agree.
     - moderate
     - The noise terms are fitted from block noise runs of the mirror, an
       input stage, the OTA, Rf and the DAC (models/block_noise.tcl), and
       the assembled model is compared with the channel's .noise.
     - model_noise row at tt, ss and ff in every CI run; tcltest
       noise.test on spectra of known terms and a resistor of known
       thermal noise.
   * - 20
     - The model bench at any corner. Rf, the mirror ratio and its slope
       were fitted to the voltage across the TIA's feedback in the same
       channel copy, corner and sample that the bench then compared, so
       model_agreement read 0.0006 % whatever the model's structure.
     - serious
     - What the gain, the dynamics and the noise depend on comes from
       benches of each block alone with nominal devices at the run's corner
       (models/blocks.tcl). Only the mismatch-set terms (the OTA's and the
       buffer pairs' offsets, the DAC's codes, the ratio's deviation) come
       from the channel copy, and the per-sample offset is reported as a
       fit.
     - model_agreement (locked) at tt, ss and ff and model_offset on ten
       samples at each corner in every CI run; the rf_segments fault, which
       moves the model's gain through the TIA's own bench; tcltest
       blocks.test and model.test.
   * - 21
     - The trim at ss on a mismatch draw that CI never takes. The cold
       operating point ended in a singular matrix at an Rf segment node and
       every homotopy failed, so no code was written; the calibration
       record lost 3 of 200 samples at tt and 20 of 200 at ff the same way.
     - serious
     - Every deck that is not about start-up, the trim procedure and the
       probe start from a full-node guess of the running channel, solved
       at each process, passives, supply and temperature and committed with
       its generator (benches/guess.tcl, design failures, note 25).
     - The trim bench on 30 samples in every CI run; twenty samples of
       mismatch draw 7 at ss and ff, each with a code and no fallback
       (design failures, note 25); the calibration record; tcltest
       guess.test.
   * - 22
     - The input-stage loop bench at ss, 350 nA, whose operating point came
       only through the transient fallback, was explained by a pending row
       marked as a fault of the sign-off command, although the kit's models
       caused it.
     - moderate
     - The row is gone. The kit's fault is a design failure note (note 15)
       with its workaround, the full-node guess of row 21.
     - signoff/pending, printed by every CI run; the sign-off run's notes of
       transient fallbacks.
   * - 23
     - array_bias at ff, -20 C, 3.6 V. The start-up pull-up drew 1542.5 nA
       against 100 nA, and a mirror-sensed start-up of 38 to 80 nA left the
       channel's cold operating points on the transient fallback or
       without any.
     - moderate
     - The full-node guess comes first (row 21). The start-up then senses
       the core: a copy of the core current holds a node near VDD against
       a 0.3u/720u leak, and that node gates a strong kick, so the running
       core's start-up draws the leak alone, 25.5 to 62.0 nA, while a dead
       core is kicked hard enough for gmin stepping. EN low opens the kick
       (design failures, note 28).
     - startup_current row of signoff/array_bias.toml at tt, ss, ff and
       both passive crossings, each at 3.0 and 3.6 V and -20 and 85 C, in
       every CI run; the startup bench's supply dip with EN high.
   * - 24
     - The buffer's pair handover under mismatch (the nonlinearity ran on
       nominal devices only), settling at ss and 85 C, where the mirror
       pole is slowest, and a dark flat-field step with the same 1.2 V tail
       had never been run.
     - minor
     - Ten mismatch samples of the transfer bench at ss, -20 and 85 C, as a
       row of the project's own; the window bench at ss and 85 C among the
       crossings; the dark step (all nine from 350 to 50 nA) as the second
       case of the settling figure, which takes the worse of the two.
     - nonlinearity_mismatch row of signoff/smoothread.toml and the
       settling row (settle_step_us and settle_dark_us) in every CI run;
       ``make crossings``; tcltest settle-cases tests in measure.test.
   * - 25
     - unit_margin of -11.3 mV at ff devices, wcs passives, 85 C, 3.0 V.
       The diode leg's cascode sits inside the diode loop, so a unit's Vsg
       covers its own Vsd and the cascode's, and the two margins shared
       about 70 mV.
     - minor
     - The nine cascodes are 12u/1u and the cascode replica 48u/1u (two
       fingers), which moves margin to the units (design failures, note
       24).
     - unit_margin and cascode_margin rows of signoff/array_bias.toml at
       tt, ss, ff and both passive crossings, each at 3.0 and 3.6 V and -20
       and 85 C, in every CI run; the array's DRC, LVS and centroid rows.
   * - 26
     - ff, 85 C, 3.6 V, 490 us after EN falls, with the bias forced off
       alone. The DAC's reference loop runs on VREF and its compensation
       capacitor holds its follower on (3.56 uA), and the start-up's
       pull-up draws into its hold-off switch (1.10 uA): 4.7 uA against
       50 nA.
     - serious
     - An EN-gated switch on every path that can keep a block running by
       itself: the bias core's gates to VDD and VSS, the start-up's pull-up
       opened at its foot and its node held low, the DAC's follower gate to
       VSS and unit gate to VDD, each input stage's regulating node to VSS,
       and the buffer's output and class-AB control gates off with OUT held
       at VSS. Each block's supply is a port of the core, so the
       power_down bench meters it alone. The DAC's clamps left out is the
       mode's planted fault.
     - pd_current row at tt, ss and ff with each block's current printed
       from its own tap, and the dac_clamp_missing fault on that row, in
       every CI run.
   * - 27
     - ss, -20 C, 3.0 V, every pixel at 200 nA, 490 us after EN falls. Each
       input stage's regulating node still stood at 0.98 V, so the common
       gates passed the pixel currents, and the mirror drew 1.8 uA from VDD
       into a floating SUM; at ff the nodes leaked away, so the pins' state
       depended on the corner.
     - serious
     - An EN-gated pull-down on each input stage's regulating node. The
       pixel pins are released and the columns fall to VSS.
     - pd_current at ss and the input stages' own tap (power_down bench),
       with the pixels sinking 50 and 350 nA throughout, in every CI run.
   * - 28
     - A guess on the bias nodes alone still needed gmin stepping at tt and
       ss (3044 and 3591 iterations), and with a 33 to 80 nA pull-up the ss
       corner reached its operating point only through the transient
       fallback.
     - serious
     - The full-node guess of row 21 came before the start-up changed; the
       guess is solved again from the committed one, and a condition that
       fails from it starts from a neighbour swept in supply (design
       failures, note 32). The weak start-up of that finding also left the
       TIA loop's far levels without an operating point, so the kept
       start-up is strong while the core is dead (row 23).
     - The sign-off run's notes of transient fallbacks; tcltest guess.test.
   * - 29
     - The start-up's re-arm left out. After a 2 us power-down the bias
       stays dead and OUT stays at VSS, and a settling figure taken against
       OUT's own end value reads about 0 us at ss and tt.
     - serious
     - The wake is judged against OUT settled before EN fell and against
       the running supply current, and a channel still outside either band
       10 us before the end of its window prints wake_dead and no figure,
       so the row fails as not measured.
     - wake_time row at tt, ss and ff after power-downs of 2 us and 1 ms,
       in every CI run. On a copy whose start-up never kicks (xms3's gate
       tied to VSS) the bench printed wake_dead after both power-downs and
       the row failed as not measured (``signoff sim
       signoff/smoothread.toml power_down --corner tt``, run once by hand).
   * - 30
     - The DAC's bit sources were written as five series devices a bit
       whose inner nets every unit of the bit shares (bit 4 as five
       devices of ng=16), while the drawn matrix has a separate
       five-segment stack a unit, so LVS would compare 155 devices with 25.
     - serious
     - cells/sr_dac.spice writes one instance a unit segment on private
       nets (31 units of five 1u/10u segments) and 32 dummy units with
       every terminal on VDD; the reference diode stays one device, drawn
       in two halves. At tt, nominal devices, the rewritten schematic gave
       gain, offset, LSB and carry step equal to four digits and the same
       Newton count (design failures, note 35).
     - LVS of signoff/sr_dac.toml in every CI run; dac_carry_step on the
       extracted DAC at tt, ss and ff, ten samples each.
   * - 31
     - Once a block is drawn the channel simulates its extracted layout,
       so a fault that patches only the schematic (rf_segments, the DAC's
       power-down clamps) changes nothing that is simulated and is not
       caught.
     - serious
     - rf_segments and dac_clamp_missing patch the layout script as well
       as the schematic, the same slip in both, and carry build = "make
       gds", which draws every drawn block. rf_segments has a second
       entry on the project's own row model_gain, the model's predicted
       gain held to 3.2 to 4.8 mV/nA.
     - The faults check of signoff/smoothread.toml in every CI run
       (rf_segments on gain and on model_gain, dac_clamp_missing on
       pd_current), and dac_bit_swap on dac_centroid in
       signoff/sr_dac.toml.
   * - 32
     - Listing the assembled core in the channel's configuration would
       take away the leaf cells and wire loads that the model's block
       benches, its probe and the power-down bench's supply taps use.
     - serious
     - Open: this belongs to the assembly of the macro. The channel's
       configuration keeps simulating the leaf blocks, each drawn one
       from its own layout, with the top level's wire loads.
     - Not covered yet.
   * - 33
     - The TIA's own phase-margin row could not read the SUM capacitance
       from another configuration, and a typed capacitor scales with the
       kit's cmim corner.
     - minor
     - benches/tia_alone.sp carries a kit capacitor at SUM of the largest
       SUM capacitance of the three corners plus 150 fF, typed in with
       the run that gave it and drawn 1/0.9 larger so that the bcs
       corner still leaves that value.
     - tia_alone_phase_margin in signoff/sr_tia.toml at tt, ss and ff in
       every CI run; the channel's tia_phase_margin sees the real SUM.
