.. ----------------------------------------------------------------------
.. failures.rst  -  design failures met, with cause and fix
.. ----------------------------------------------------------------------

smoothread design failures
==========================

Each note gives what failed, why, and what was changed.

1. **Input-stage loop gain below its range.** The first diode-stack load of the
   regulating amplifier (1u/1u over 1u/2u) gave a loop gain of 6.3 at 350 nA,
   under the 8 to 12 of the plan, because the stack carried a third of the
   amplifier current. The upper device was lengthened to 2 um, which gives 8.7
   to 13.2 over 50 to 350 nA at tt, ss, ff and both crossings, with at least
   63.5 degrees of margin (a block bench on the schematic of sr_input alone,
   1 pF of column, bias from an ideal 0.5 uA source).

2. **Pixel model lost current at its compliance edge.** A compliance knee of
   60 mV left the bench pixel 0.7 % short at 0.3 V. The knee is 40 mV, so the
   current is within 0.06 % at 0.3 V and within 4 ppm from 0.5 V up. These
   figures are the model's equation, 1 - exp(-V/knee), evaluated by hand.

3. **Loop probe called the buffer loop open.** The first probe judged the sign
   of the loop gain at its lowest frequency. The buffer's loop gain there is
   about 1e6 and its computed phase sat near -180 degrees, so no margin was
   printed although the loop is stable (a 200 s follower transient of
   sr_buffer alone on the schematic at tt held its input step to the
   microvolt). The margin is now taken from the principal phase at the
   last unity crossing, which also gives a negative margin for a loop with
   positive feedback (tested on a known two-pole loop of either sign).

4. **Scan error of 215 nA from a parsing slip.** ngspice's compose command read
   the list "25 -87.5" as one difference, so the ideal filter values were
   wrong. Negative entries are now in parentheses.

5. **Comparison read as a redirect.** In ngspice's control language "a > b"
   in a let line redirects output to a file. Comparisons use gt and lt.

6. **Trim search too slow.** Each change of trim code needs a fresh operating
   point, which ngspice reaches only by gmin stepping (about 2800 Newton
   iterations, 5 s, in an op of the whole schematic channel at tt). A search
   over all 32 codes took 150 s of one core (signoff sim of the trim bench
   at tt, schematic). The
   search now measures the nine codes about the DAC's carries, predicts the
   best code from a straight line through them and adds its neighbours. One
   sample still takes about 115 s (the same run), and about 150 s once the
   retries of note 7 are counted (make test), against the 60 s aimed at. The
   item is open.

7. **Operating points that ngspice did not find.** In the first whole sign-off
   run (signoff run on the schematic), 10 of the 30 trim samples stopped
   because the operating point at one
   trim code failed in gmin stepping, source stepping and the transient
   fallback alike. The same code solved from another start. The trim
   procedure now takes a snapshot of the code-16 operating point and runs a
   failed analysis again alone, from those node voltages. An analysis that
   fails twice still fails the bench, and a failed analysis can no longer
   leave the previous result behind, since every analysis starts with
   ``destroy all``.

8. **Model test read the wrong channel.** The first model tests passed the
   synthetic channel as the netlist, and ngspice keeps the first definition of
   a subcircuit, so the model was never simulated and every gain read 4.0
   mV/nA. The model tests use a netlist with no cells.

9. **Diode-leg cascode in triode when hot.** The cascode bias of the centre
   array was a replica stack of three 0.8u/7.5u devices carrying the PTAT bias
   current, and the diode leg's cascode sat at -0.19 V of margin at ff, 85 C
   (array_bias bench, schematic). Three biases were tried, each run with
   ``signoff sim signoff/array_bias.toml array_bias`` at tt, ss, ff and both
   passive crossings. (1) The old stack: the replica's Vsg rose with its PTAT
   current while the units' fell with their own. (2) A 1.2u/10u device in
   triode above a 12u/1u cascode replica: every cascode kept at least 97 mV,
   but the units lost their own margin, down to -106 mV at ss, -20 C,
   because the triode device's Vsd is PTAT while the units' Vsat is not.
   (3) Two diode-connected devices, a 20u/2u in weak inversion that gives the
   unit segments their Vsd and a 24u/1u cascode replica: the least cascode
   margin is 78.5 mV (ff, 85 C, 3.6 V, in the whole sign-off run of
   ``.ci/run``, schematic), and the units keep at least +14.8 mV except at
   ff devices with wcs passives, 85 C, where they stand at -11.3 mV (3.0 V)
   and -9.3 mV (3.6 V) (array_bias bench in ``make crossings``, schematic).
   That figure is a stretch row (unit_margin), and the array alone keeps a
   flat field of 0.038 nA there (``make crossings``, nominal devices,
   extracted array). The third bias is the one built.

10. **Start-up pull-up drew microamps; not mended.** The pull-up of the
    bias's start-up node is three 0.3u/10u devices with their gates at VSS,
    and draws 0.63 to 1.54 uA once the core runs (array_bias bench,
    schematic, every corner and crossing). Four cures were tried, each with
    ``signoff sim signoff/array_bias.toml array_bias`` at every corner and
    crossing and a cold operating point of the startup bench at ss.
    (1) A kick released by a node that the running core charges through a
    small mirror, held low at power-up by a capacitor: it draws nothing, but
    that node has no DC path once the supply is up, so a core stopped by a
    glitch is not kicked again until the supply dips. It was not kept.
    (2) A series stack of 24 0.3u/20u devices: 33 to 96 nA, but the
    operating point failed at -20 C in every homotopy, ending with NaN at
    every node. (3) One 0.3u/560u device: 33 to 80 nA, but the channel's
    operating point at ss failed in gmin stepping, source stepping and the
    transient fallback alike. Pull-ups of 0.3u/30u and 0.3u/100u solved
    there and 0.3u/200u did not: the homotopy needs a strong pull-up while
    gmin is large. (4) The keeper of (3) plus the old three-device kick,
    gated by a node that a second 0.3u/560u device charges to VDD with no DC
    current and a 150 fF capacitor holds low after a fast ramp: 33 to 80 nA
    for good, the startup row met at tt, ss and ff on both ramps, and the
    array's cold operating points solved by gmin stepping at all six cold
    corners. In the whole sign-off run (``.ci/run`` in a fresh clone, the
    channel with the extracted array), though, the input-stage loop and the
    model bench at ff found no operating point, the trim hold at 85 C failed
    at ss sample 1, and the array bench at ff sample 3 printed a flat field
    of 4.56 nA from an operating point of the transient fallback, where the
    old pull-up gives at most 0.65 nA over the ten samples (``signoff sim
    signoff/sr_mirror.toml array --corner ff``, extracted array, on a copy
    with each pull-up). At ff devices with wcs passives the loop benches
    failed too (``make crossings``, extracted array). The old pull-up is
    kept and the figure stands open in the pending list: the homotopy fails
    at the rppd segment nodes, and that operating-point fault has to go
    before a weak start-up can. Raising ngspice's DC iteration limit itl1
    from 100 to 500 came from this work and is kept in every configuration
    and in the operators' trim deck; with it, gmin stepping solved the
    startup bench's reference at ff for (4), which had fallen back to a
    transient whose 10 us left OUT 11 mV short. The start-up of note 28
    replaces this one.

11. **Centroid bench refused for not reading the netlist.** The first
    centroid bench read only the GDS, and the sign-off command refused a
    command bench that never reads ``$SIGNOFF_NETLIST``. The bench now also
    counts the devices gated on IN and IB in that netlist and fails unless
    the drawn counts equal it, so a unit lost from the drawing is seen there
    too.

12. **Transient fallback left operating points unsettled.** Where gmin and
    source stepping fail, ngspice runs a 10 us transient and takes its end as
    the operating point. In cold operating points of the array at -20 C
    (array_bias deck, schematic), the fallback's diode node stood 1.5 to
    3 mV from the value that gmin stepping found for the same core with the
    start-up of note 10, attempt 4, which leaves the core's DC state
    unchanged. With that start-up, the least cascode margin at ff devices
    with wcs passives, 85 C, 3.0 V read 98.6 mV from a cold point at 50 nA
    and 106.2 mV from a point solved from its neighbour. The bench now
    sweeps the input down from 375 nA, outside the range, so only that first
    point starts cold and it is not judged; every judged point is solved
    from its neighbour. The array bench (benches/array.sp) had the same
    fault: at ff devices, -20 C, 3.0 V (``make crossings``, nominal devices,
    extracted array) its cold first point at 50 nA gave a flat field of
    0.759 nA, against 0.00013 nA now that the sweep also starts at 375 nA.

13. **A trim hold sweep that ngspice aborted part way.** In a whole
    sign-off run on the extracted array (``.ci/run`` in a fresh clone), the
    hold of ff sample 3 at -20 C lost its operating point at the third
    supply of its sweep, so ngspice wrote six of the nine values and the
    sample failed, since the trim procedure retried only units whose files
    were missing. A unit now also runs again, alone and from the snapshot's
    node voltages, when a file is short of its count of values; the retry
    solved that sample (the trim bench run by hand on the same netlist and
    header). tcltest written-short, written-missing and written-pairs hold
    the count check.

14. **A trim sample cost 67826 Newton iterations.** The trim procedure now
    ends every ngspice deck with ``rusage totiter``, whose total covers the
    op, dc and tran analyses of that run, and the trim bench prints the sum
    over every run of the sample, retries included, as
    trim_newton_iterations. Before the changes of notes 16 to 18 one sample
    took 67826 iterations and 100 s of one core (``signoff sim`` of the trim
    bench at tt, nominal devices, extracted array), and 65830 iterations
    with mismatch seed 3 (the same search and hold run by hand at tt on the
    same netlist, header from the procedure's own corner header). Every
    analysis that changed the code, the supply or the temperature began
    from zero, and 22 of them went through gmin stepping in the tt run.

15. **Singular matrix at the rppd segment nodes.** An op of the whole
    channel from zero takes 3082 iterations at tt, all but 500 of them in
    gmin stepping (deck of the trim procedure, extracted array, nominal
    devices). The same op with every rppd segment replaced by an ideal
    resistor of equal value took 3093 iterations and showed no singular
    matrix, so the segments do not stop Newton but only report its failure.
    The kit's PSP 103 and r3_cmc Verilog-A sources carry no ``$limit``, so
    ngspice takes unlimited Newton steps on them, and in the logs r3_cmc
    warns that V(i1,c) exceeds vmax, which is 9.9e9 V in the kit's card. A
    poly segment has no conductance to its bn terminal and its wire load is
    open at DC, so its nodes hang on the body conductance alone, and that
    collapses once the field passes the model's ecrit of 1000 V/um. A deck
    with three segments in series fed by a current source shows it: 1 mA
    solves in 4 iterations, while 10 A and 1 kA give singular matrices at
    the segments' internal nodes and fail every homotopy. The connection of
    rppd in the cells (bn to VSS, terminals in the kit's order n1, bn, n2)
    is correct, and no cell was changed. The fault is the kit's, and every
    deck, the trim procedure and the model's probe work round it by
    starting each analysis near its answer (notes 16 to 18 and 25).

16. **Nodesets from one snapshot, first attempt.** The procedure solves the
    op at code 16, 27 C and 3.3 V once from zero, saves it, and gives every
    later deck its node voltages as nodesets. With every node set, an op at
    code 16 took 15 iterations but one at code 17 took 2709 (gmin
    stepping), because the nodesets held the DAC's trim complements at
    their old rail. Without those five nodes codes 0, 15, 17 and 31 solved
    in 18 to 33 iterations, and ops at -20 C and 85 C in 19 and 18 (ops of
    the channel deck by hand, tt, extracted array).

17. **Nodesets across a supply change, second attempt.** From the 3.3 V
    snapshot, ops at 3.6 V solved in 20 iterations but ops at 3.0 V fell
    back to gmin stepping (2692 to 3282 iterations), since the DAC's bit
    stacks and the mirror's stacks sit up to 3.29 V, above that supply.
    Nested DC runs that stepped VDD from 3.3 V to 3.0 V and d outwards at
    -20 C, code 0, failed in gmin and source stepping and took 9097
    iterations for one run. The procedure now sweeps VDD from the snapshot
    to each other supply of the hold in 0.1 V steps, saves the last point as
    that supply's snapshot (54 iterations for both), and runs the hold of
    each supply in its own deck from its own snapshot.

18. **The three points from the middle, third attempt.** A DC run that
    starts at d = -225 nA lost its first point at codes away from 16
    (3229 iterations at code 0, 3221 at code 8, tt), while one that steps
    out from d = 0 in 75 nA steps solved in 47. Each three-point
    measurement is now two half sweeps from d = 0, and the flat-field
    sweep runs out both ways from the snapshot's mean of 200 nA. One
    sample now takes 5465 iterations and 20.6 s (``signoff sim`` of the
    trim bench at tt, nominal devices, extracted array), 5418 at ss and
    5015 at ff (the same at those corners), and 5030 with mismatch seed 3
    (by hand at tt as in note 14), against the 22608 that the
    trim_newton_iterations row allows. The trim figures at tt are those of
    note 14's run to the fourth decimal, and those of seed 3 move by at
    most 0.0002 nA. Mismatch seeds 1 to 4 took 5189 to 5527 iterations at
    ss and 4656 to 10662 at ff (search and hold by hand on the netlists of
    those two bench runs). At ff, seeds 2 and 3 still fell back to gmin
    stepping twice in the hold at 3.0 V and 85 C, where the code moves from
    16 to 15 and flips every bit. Leaving every DAC node out of the
    nodesets, or taking the snapshot at 85 C by a DC sweep of the
    temperature, did not help there (3318 to 6877 iterations for that op
    or unit, seed 2). Elsewhere only the snapshot needs gmin stepping.

19. **Buffer loop on the transient fallback.** In the last whole sign-off
    run the buffer_loop bench found its operating point only through
    ngspice's transient fallback. Run alone at tt, ss and ff (``signoff
    sim`` of buffer_loop, nominal devices, extracted array, configuration
    unchanged), its log shows 11 gmin steppings at each corner and no
    transient fallback, with at least 65.3 degrees of margin. The deck
    benches still start every op from zero (note 15).

20. **Mirror pole off by two at 200 nA.** The model's first mirror took an
    exponential gate law whose slope was fitted to the diode's gate voltage
    from 50 to 350 nA (0.197 V per e-fold at tt), with the gate capacitance
    set from the pole at 50 nA. The transistors' pole rose only from 63 kHz
    at 50 nA to 127 kHz at 200 nA, as the square root of the current, while
    the exponential law made it four times. The units run in moderate to
    strong inversion, so the model now takes gm = gm200 (i/200 nA)^alpha,
    with alpha and gm200 fitted to the gate voltage against the current,
    and its pole at 200 nA comes out at 133 kHz (model bench by hand at tt,
    nominal devices, schematic).

21. **Overdriven sweep too short for the swing.** The first swing sweep ran
    d to +/-500 nA about a 300 nA mean. At ff, OUT reached only 3.32 V, so
    it never left its line and the probe failed. OUT turned out to clip
    within about 12 mV of VDD and 1 mV of VSS at DC (tt), far past the
    0.15 V of the plan, so the sweep now runs to +/-600 nA about a 350 nA mean and the
    model's clip edges are measured. Interpolating the 2 mV crossing in the
    logarithm of the deviation gave a clip edge below VSS at tt, because the
    transistors' clip is sharper than the sweep's 20 mV steps, and the model
    refused the card. The crossings are interpolated linearly, and a corner
    sharper than the steps is taken as 0.1 mV wide (model bench by hand at
    tt and ff, nominal devices, schematic).

22. **Probe of every code in one DC sweep.** Sweeping the trim code from 0
    to 31 in one DC run, with VDD as the second source, took 16 minutes for
    one temperature (calibration probe by hand, tt, seed 3, schematic),
    because every code step fell back to gmin stepping. A code staircase
    smoothed over a quarter code, swept in steps of 0.05, failed after 432
    points and 219639 iterations (the same deck at tt, nominal devices).
    Each code is now one point at d = 0 started from the snapshot of note
    16, and the whole calibration probe of one sample takes 21191
    iterations and 33 s (tt, seed 3, schematic).

23. **Operating points that no homotopy found for a few samples.** In the
    calibration record, 3 of the 200 mismatch samples at tt (seeds 30, 56
    and 58) found no cold operating point for the probe's snapshot: gmin
    stepping, source stepping and the transient fallback all failed
    (``make calibration``, extracted array). Ramping the supply up from
    0.1 V in 50 mV steps of a DC sweep, each point from the last, was tried
    on the same netlists and headers and stopped short of 3.3 V in every
    case, because the sweep's own points fell into the same failures. The
    record lists such samples with the reason, and counts them as failing
    in its yields.

24. **Wider cascodes that left the units short.** Widening the nine cascodes
    of the centre array from 4u/1u to 12u/1u, and the cascode replica with
    them from 24u/1u to 72u/1u, raised unit_margin only from -11.3 to
    -3.4 mV (ff devices, wcs passives, 85 C, 3.0 V). At 85 C the cascodes
    run near weak inversion, where their Vdsat (0.128 V at 350 nA) hardly
    falls with width, and the replica's Vsg fell with the cascodes', so the
    units' Vsd rose by only 8 mV. A 48u/1u replica raises it by 14 mV more,
    and the least margins are then 10.4 mV for the units and 69.2 mV for
    the cascodes (``signoff sim signoff/array_bias.toml array_bias`` at tt,
    ss, ff, ss_bcs and ff_wcs, schematic). Drawn as four fingers of 12 um,
    that replica widened the bias stack until the middle of the array and
    of its cascode row lay more than 20 um from the well taps, and DRC
    failed LU.a (``signoff run signoff/sr_mirror.toml --only drc,lvs``,
    drawn GDS). It is drawn as two fingers of 24 um, and the array passes
    DRC.

25. **Operating points from a full-node guess, fourth attempt.** The
    snapshots of notes 16 to 18 served only the trim procedure and the
    probe, and each began with a cold op. The deck benches started from
    zero, so the input-stage loop at ss reached one operating point only
    through ngspice's transient fallback, and the calibration record lost
    23 samples whose cold op or hold at -20 C failed. benches/guess.tcl
    (``make guess``) now solves the running channel at code 16, d = 0 and a
    200 nA mean, and the centre array's fixture at its 375 nA start, for
    tt, ss and ff devices with their own passives and the two crossed
    passive corners, at 3.0, 3.3 and 3.6 V and -20, 27 and 85 C, each from
    zero and once more from itself. The 45 channel points took 2495 to
    4155 iterations of gmin stepping each, and two of them (tt at 3.6 V,
    27 C, and ss devices with bcs passives at 3.0 V, 27 C) came only
    through the transient fallback; solved again from themselves they all
    took 17 to 29 iterations. The committed include files give every node
    a .nodeset in one block per condition, which a deck selects through
    the kit's corner parameters, its supply and guess_temp, set by its
    control block to the run's temperature before a reset. The trim
    procedure and the probe read the same blocks and run each condition of
    a hold in its own deck. The first operating point of each deck at tt
    took the following Newton iterations without and with the guess (the
    decks of ``signoff sim`` at tt, nominal devices, extracted array, run
    by hand with the guess disabled and enabled): transfer, noise and
    supply 3252 and 16, window 3108 and 16, tia_loop 9398 (through the
    transient fallback) and 16, buffer_loop 3074 and 16, input_loop 2955
    and 16, dac_loop 2844 and 16, and the start-up bench's running
    reference 4183 and 20. Without the guess each of these needed gmin
    stepping; with it none did. Over whole decks the tia_loop bench went
    from 99849 iterations with five transient fallbacks to 13706 with
    none, and the input-stage loop from 17355 with one fallback to 74.
    The loop benches of the TIA and the buffer still need gmin stepping at
    four of their ten operating points, those at OUT = 0.17 and 2.83 V,
    which lie 330 nA of d from the guess, and the transfer sweep now steps
    out from d = 0 in two halves, because a sweep that starts at -300 nA
    needed gmin stepping. A trim sample took 2114 iterations at ss with no
    gmin stepping (``signoff sim`` of the trim bench, nominal devices),
    against 5418 before. A deck bench at a condition outside the grid
    gets no nodesets and starts from zero as before, while the trim
    procedure and the probe refuse such a condition. The extracted array
    names its units' inner nets by position, so the operators' trim on the
    schematic array first ran with 24 nodes unset and took 65357
    iterations in its search, 18 of them runs of gmin stepping (``make trim
    CORNER=ss SEED=3``). A second channel guess on the schematic array
    (benches/guess_schematic.inc) now serves a netlist whose array names
    those nets, and the same trim and its verify-trim took 5 s and 10 s
    with no gmin stepping (code 15, worst held offset 0.2462 nA). Solving
    that guess, the schematic channel at tt, 3.6 V and 27 C
    found no operating point from zero by any homotopy or by a supply
    ramp, so a point that fails that way now starts from its nearest
    solved neighbour (there 3.3 V at 27 C, 3034 iterations). On a mismatch draw
    that CI never takes (``signoff sim signoff/smoothread.toml trim
    --corner ss,ff --samples 10 --seed 7``, samples 70001 to 70010,
    extracted array), every one of the twenty samples got a code (14 to
    17) with no retry and no transient fallback. The trimmed offset held
    over supply and temperature was 0.269 to 0.602 nA at ss and 0.161 to
    0.601 nA at ff, and the flat field 0.314 to 1.199 nA and 0.088 to
    0.856 nA. A sample took 1334 to 1494 iterations at ss and 1322 to 7395
    at ff, where samples 70001, 70005 and 70009 each needed gmin stepping
    twice.

26. **Nodesets refused on the resistors' thermal nodes.** The first block
    deck of the model took its .nodeset lines from every node of its own
    operating point, and ngspice warned "Nodeset on non-existent node" and
    ignored the line for each rppd's internal thermal node dt, which the
    rawfile lists but a .nodeset line cannot name. The block decks leave
    out every node that ends in ``.dt`` (models/blocks.tcl, the block deck
    by hand at tt, nominal devices).

27. **Transimpedance bench driven into the rail by a long Rf.** The model's
    transimpedance bench drives SUM from -2.4 to +2.4 uA. With Rf drawn
    with 24 segments (tests/faults/rf_segments.patch), 655 kOhm at ss took
    the output to 3.07 V against the 3.0 V supply, the OTA's gain fitted
    over the whole sweep came out as 95 instead of about 28000, and the
    model's gain fell 1.04 % below the transistors' (``signoff sim`` of the
    model bench at ss on a patched copy, nominal devices, extracted array).
    Rf and the OTA's gain are now fitted over the points 0.3 V or more
    inside the rails, and the same run gave 28417 and a gain error of
    0.0001 %.

28. **Start-up that senses the core: a weak stack, then a gated kick.**
    With every deck starting from the full-node guess, the weak pull-up of
    note 10 was tried again (sixth attempt) as a stack of eight 0.3u/90u
    PMOS devices charging the kick node, which the running core pulls low.
    It drew 26.2 to 63.6 nA once the core ran (``signoff sim
    signoff/array_bias.toml array_bias`` at tt, ss, ff, ss_bcs and ff_wcs,
    schematic), and the power-down and start-up rows were met at tt, ss and
    ff. The TIA loop bench at ss, though, found no operating point at OUT =
    0.17 and 2.83 V, 300 nA of d from the guess, in gmin stepping, source
    stepping and the transient fallback alike, where a copy with the old
    1.5 uA pull-up found it by gmin stepping at every level (``signoff sim
    signoff/smoothread.toml tia_loop --corner ss``, extracted array, on
    both copies). The homotopy needs a strong kick while gmin loads every
    node, so the seventh attempt keeps the kick strong but gates it: a
    copy of one core current holds a node (alive) near VDD against a leak
    of one 0.3u/720u PMOS, and alive drives the gate of a 1u/1u PMOS
    pull-up of the kick node. While the core runs the start-up draws the
    leak alone, 25.5 to 62.0 nA (the same array_bias runs); a dead core
    lets the leak pull alive low and the kick turns full on. EN low opens
    the kick at its foot and holds alive low, so EN rising kicks at once.
    With it the TIA loop at ss gave 78.9 deg, and the start-up bench took
    4.5 to 6.9 us on the 1 us ramp and at most 29.0 us with EN rising
    10 us after a 100 us ramp (``signoff sim`` of the tia_loop and startup
    benches at tt, ss and ff, extracted array, before the guess was made
    again).

29. **Class-AB control conducting in power-down.** The first power_down
    run read 569 nA at tt, 568.5 nA of it from the buffer's own tap. With
    the output gates clamped to the rails, each class-AB control device had
    its reference stack's two diode drops across its gate and source, so
    current ran from VDD through the gate_p clamp, both control devices and
    the gate_n clamp to VSS. The control gates ab_p and ab_n are now
    clamped too, and the buffer draws 0.38 nA with EN low (``signoff sim
    signoff/smoothread.toml power_down --corner tt``, extracted array).

30. **Floating nodes in the start-up stack.** With the EN switch at the top
    of the pull-up stack of note 28's sixth attempt, the seven inner nodes
    had no DC path in power-down. After 1 ms one of them stood at -3.76 V in the transient,
    and 0.3 us after EN rose ngspice stopped with "timestep too small" at
    the centre column, while power-downs of 20 us and 100 us woke cleanly
    (power_down deck at tt, run by hand with the nodes saved). The switch
    was moved to the foot of the stack, whose nodes then rest at VDD, and
    the 1 ms case woke in 7.9 us at tt. The leak of the start-up that was
    kept is one device, with no inner node.

31. **Bench pixel continued below ground, then put back.** To give a column
    left at ground by a stopped stage some conductance, the bench pixel's
    compliance was continued linearly below 0 V. The start-up bench's 1 us
    ramp at ff then stopped with "timestep too small" at 82 ns, at the
    centre column (``signoff sim signoff/smoothread.toml startup --corner
    ff``, and the same case by hand with each pixel model compiled). The
    original model passes that case and, with note 30 mended, the 1 ms
    power-down too, so it is kept unchanged.

32. **Guess solved again after the cells changed.** The EN switches and
    the new start-up added nodes, so ``make guess`` was run again. Solved
    from zero, as before, the first conditions took about 3000 iterations
    of gmin stepping each and many fell to the supply ramp, whose DC sweep
    with the weak start-up ran for minutes a condition. Each condition now
    starts from the block of the committed file at the same condition
    (seed). With the cells of note 28's sixth attempt, 40 of the 45
    channel points solved from it (7 with gmin stepping). The other five
    (ff with bcs passives at 3.3 V, -20 and 27 C, ss with bcs passives at
    3.0 and 3.3 V, 85 C, ff with wcs passives at 3.6 V, -20 C) failed from
    the seed, from zero and from a neighbour's point 0.3 V away, and solved
    in 41 to 71 iterations once the neighbour's point was swept in supply
    to theirs (15 min 26 s on four jobs). With the kept start-up every
    point of the four fixtures solved from its seed with no homotopy
    (1 min 46 s).

33. **Transient fallback at the loop benches' far levels.** With the
    start-up of note 28, the TIA and buffer loop benches at ss reach the
    operating points at OUT = 0.17, 0.6 and 2.83 V only through ngspice's
    transient fallback (six of their ten analyses each), where a copy
    with the old 1.5 uA pull-up reached them by gmin stepping. A kick of
    0.3u/5u or 0.3u/20u and a 0.3u/20u leak changed nothing, and an op
    started from nodesets taken at the level itself (a DC sweep out from
    d = 0, written by wrnodev) still fell back (``signoff sim
    signoff/smoothread.toml tia_loop`` and ``buffer_loop --corner ss`` on
    each copy, extracted array). The fallback's points give the margins of
    the gmin route within 0.03 deg (78.91 against 78.94 deg for the TIA,
    73.74 deg for the buffer on both), so the rows are judged on running
    channels, but the sign-off run now carries notes of the fallback and
    the cause is not found. At ff the same benches take gmin
    stepping at four analyses and no fallback. The level sweep of the
    loop benches (benches/level.inc) now steps out from d = 0, because a
    sweep that starts at d = -225 nA found no operating point at ss.

34. **Model bench's step with no operating point at ss.** The model
    bench's transistor copy of the window step began its transient at
    d = -300 nA, 300 nA from the guess, and with the start-up of note 28
    its operating point at ss failed by every homotopy and the transient
    fallback ("timestep too small" at an Rf segment node), so model
    agreement, settling and noise gave no value at ss (``.ci/run`` in a
    fresh clone at commit da14d6f). The run now starts at d = 0, where the
    guess was taken, and ramps to -300 nA over 2 us before the step at
    30 us, for the model and the transistors alike. At ss the bench then
    gave 10.824 us against the model's 10.703 us (``signoff sim
    signoff/smoothread.toml model --corner ss``, nominal devices,
    extracted array).

35. **DAC rewritten without a fresh guess.** With the bit sources written
    as 31 units of five private segments, the committed guess lacked
    every new inner net, so the transfer bench at tt and -20 C reached
    four operating points only through ngspice's transient fallback and
    the trim's hold deck at 3.0 V and -20 C was still running after
    3 min, where the old cells took 26 s for both benches (``signoff sim
    signoff/smoothread.toml transfer trim --corner tt --samples 0`` on a
    copy with only the DAC rewritten). Once the channel's guess had been
    made again on that copy, the same command gave every figure as
    before to four digits (gain 3.9983, 3.9705 and 4.0424 mV/nA at 27,
    -20 and 85 C, untrimmed offset -0.0719 nA, LSB 1.0031 nA, carry
    step 0.9994 LSB, 1385 Newton iterations).

36. **Benches of one block that needed the transient fallback.** The
    buffer alone, fed by the real bias block, reached its operating
    point at OUT = 0.17 V only through the transient fallback at tt and
    ss, and the TIA alone at ss. A .nodeset of OUT and both inputs at
    the level, or of the bias nodes at their running values, changed
    nothing, while an ideal 1 uA bias current let gmin stepping alone
    solve every level, so the bias's start-up loop is what defeats
    Newton (runs by hand on the deck of ``signoff sim
    signoff/sr_buffer.toml buffer_alone --corner tt``). These benches
    now start from full-node guesses of their own, taken by
    benches/guess.tcl at each sign-off corner and level from the bench's
    own netlist, each kept only once it solves again from itself with
    neither gmin stepping nor the fallback.

37. **Transimpedance stage alone driven by a swept current.** The first
    bench set OUT by sweeping a current into SUM and measuring the
    control at each level. A measure taken after the loop's AC analyses,
    inside the loop over levels, crashed ngspice (exit code -11, an
    ngspice fault; the workaround measures every level before the first
    AC analysis). At ff the sweep of 2.8 uA then fell short of OUT =
    0.17 and 2.83 V, because the bcs rppd lowers Rf. The current now
    comes from a drive source through a copy of Rf's twenty segments in
    one rppd, so OUT sits at 2 VREF - V(drive) at every corner and each
    level is a parameter that its guess can key on; at the loop's
    crossover the copy's 0.5 MOhm is a hundred times SUM's reactance.

38. **DAC centroid reader that counted the trim inverters.** Its first
    version took any PMOS chain from VDD to a net that a switch gated on
    a trim pin touches as a unit, so each trim inverter's PMOS became a
    one-segment unit of its bit, and it walked through bit 1's shared
    drain into the other bit 1 unit. On the drawn DAC it failed with "bit
    0 has 2 units of 1/5 segments". A unit's gate must now be an inner
    net, and a chain stops at the first net that reaches a switch; the
    test matrix dac_centroid_circuit (tests/dac_centroid.test) holds
    shared drains and inverters, and each old rule fails it.

39. **EN edge stalled on the timestep once the DAC and the buffer were
    drawn.** The power_down bench at tt stopped 1.5 ns after EN's 10 ns
    fall with "timestep too small" at the bias's rppd joint, with the
    extracted DAC and buffer both in the channel; with either one from
    its schematic the run passed, and a 100 ns EN edge stalled likewise
    (runs by hand on the deck of ``signoff sim signoff/smoothread.toml
    power_down --corner tt``). A maximum step of 100 ns or 50 ns, or a
    reltol of 1e-3, let it pass. The bench and the wake record now take a
    maximum step of 100 ns in place of 200 ns, and pass at tt, ss and ff.

40. **Trim sample over its 60 s on the extracted blocks.** With the DAC,
    the transimpedance stage and the buffer extracted, one trim sample
    at tt took 121 s of one core (1343 Newton iterations, against 27 s
    and 1385 before), because Magic's extraction gives every finger and
    every tied-off dummy as a device: 870 MOS devices, 517 of them in
    the DAC. Setting up a deck alone took 2.8 s. The trim now runs on
    the extracted netlist with the tied-off dummies dropped and the
    parallel fingers merged, as LVS merges them (lib/reduce.tcl, 330
    devices), which gave the same code, offsets, LSB, steps and flat
    field to the fourth digit (one flat-field point 0.1 pA apart) in
    54 s of one core.

41. **Start-up bench over its time-out.** The start-up bench at ss ran
    past the sign-off's 30 min on the extracted blocks (``.ci/run`` at
    commit 9d209f5), where tt took 16 min. A transient of the first
    20 us at ss took 204 s on Sparse and 10.5 s on KLU, with the same
    768 time points and 2953 iterations, while at tt KLU needed 30202
    iterations where Sparse needed 2745 and took 73 s against 41 s (runs
    by hand on the bench's deck, reduced extraction). KLU also refused
    the guess's .nodeset on the bias's rppd joints, which no other
    element touched ("KLU mode cannot create a new element"), so those
    joints now carry 2 fF of estimated wiring like the other blocks'
    resistor joints. The ramps from a dead channel now run on KLU at
    -20 C and on Sparse at 27 and 85 C, the dip always on Sparse (on KLU
    its operating point needed gmin stepping and its transient ran
    several times slower), and each window ends 150 us after its ramp,
    EN edge or dip instead of at 300 us. A maximum step of 100 ns, tried
    to shorten tt, let the late EN edge stall on "timestep too small" at
    ss, so the step stays at 50 ns. The bench then took 2 to 3 min at ss
    and ff.

42. **Transient fallback left in the model's buffer fixture.** The
    model's block bench sweeps the buffer's input 0.1 V beyond each
    rail to find where OUT clips. Some points of those sweeps, below
    about 0.1 V and above VDD - 0.1 V, are reached only through
    ngspice's transient fallback, while the zero resistors' rppd model
    warns that V(i2,c) exceeds its vmax as the output gates reach the
    rails; the same held on the schematic buffer. On the reduced
    extraction this is left at ss alone (12 analyses of buffer.log in
    the sign-off run of commit e44acc2), and tt and ff have none. A DC
    iteration limit (itl2) of 500 or 5000 left 3 and 1 such points on
    the low side, and steps of 5 mV gave more. The step's transient
    now starts at VREF, where the operating point is solved, so only
    the overdriven DC points remain. Open.

43. **Level guesses that do not solve from themselves.** At 3.0 V and
    -20 C with bcs passives (two crossings, outside CI), the channel at
    OUT = 2.83 V reaches its operating point only through the transient
    fallback even from its own node voltages, so no guess can spare the
    fallback there. The guess generator skips those two points by name.

44. **DAC clamp fault that could not be drawn.** The first layout slip
    of dac_clamp_missing deleted both clamp devices from the DAC's
    device rows, which took the unit gate's only net out of the PMOS
    row, and the script stopped with a KeyError in a copy of the
    project. The slip now ties the follower-gate clamp's drain to VSS in
    the schematic and in the layout alike; the copy draws, passes DRC
    and LVS, and drew 3076 nA with EN low at tt (``signoff sim
    signoff/smoothread.toml power_down --corner tt`` on the patched
    copy), so pd_current fails.

45. **Fault builds side by side deleting the kit's PCell modules.** In
    the sign-off run of commit 7ba2c72 the rf_segments fault's ``make
    extracted`` stopped with FileNotFoundError on
    /tmp/via_stack_code_pre.py, so the fault counted as not caught. The
    kit's PCell library writes each preprocessed module under a fixed
    name in the temporary folder and deletes it after loading, and the
    fault copies build at the same time. Each KLayout run of ``make
    gds`` now has a temporary folder of its own (TMPDIR), a workaround
    for the kit's fault.
