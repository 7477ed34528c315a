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
    transient whose 10 us left OUT 11 mV short.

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
