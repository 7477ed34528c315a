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
