.. ----------------------------------------------------------------------
.. datasheet.rst  -  smoothread readout channel datasheet
.. ----------------------------------------------------------------------

smoothread readout channel
==========================

1 Description
-------------

smoothread is a hard macro for an image-sensor chip in IHP SG13G2
thick-oxide (sg13_hv) devices. It is one current-mode readout channel for
3.0 to 3.6 V and -20 to 85 C. Nine pixel columns sink 50 to 350 nA each, and
the channel forms the smooth spatial filter in current,
d = (n1 + ... + n8)/8 - c, which it drives to the chip's ADC as
OUT = VREF + 8 Rf d (4.0 mV/nA, 1.5 V +/- 1.2 V into 2 pF). A 5-bit DAC set
by static pins trims the input-referred offset in production, and the EN
pin puts the channel in power-down (Section 8).

The eight neighbour input stages pull their currents out of the summing node
SUM. The centre current is copied eight times by nine matched 1:1 PMOS units
in a 3x3 common-centroid array, so each unit carries one full pixel current.
The transimpedance stage holds SUM at VREF through Rf (500 kOhm of rppd) and
Cf, and a rail-to-rail class-AB buffer drives OUT. A beta-multiplier bias
with start-up feeds every block.

::

   PIXN1..8 --[sr_input x8]-----------------------------+
                                                         |  SUM (held at VREF)
   PIXC -----[sr_input]--> sr_mirror 1:8 (3x3 CC, drawn)+---[sr_tia: OTA, Rf, Cf]--[sr_buffer]-- OUT
                                                         |
   TRIM4..0 -[sr_dac: VREF/R_D reference, 5 bits]--------+
   sr_bias: beta multiplier with start-up --> bias currents to every block

The blocks are hand-written SPICE subcircuits in cells/, one a file. The
centre array, the trim DAC, the transimpedance stage and the buffer are
drawn with the kit's PCells (layout/, Section 9), and every figure of this
datasheet marked "extracted blocks" simulates their extracted layouts,
with the bias and the input stages from their schematics and estimated
wire loads. Figures marked "extracted array" come from earlier runs with
the centre array alone drawn, or from the array's own bench.

2 Pins
------

The following table lists the pins of the macro (cells/smoothread.spice).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Pin
     - Kind
     - Range and load
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - VREF
     - analog input
     - 1.5 V mid-scale reference shared with the ADC, gates only
   * - PIXC
     - current input
     - centre column, 50 to 350 nA sunk by the pixel, held at 0.6 to 0.8 V
   * - PIXN1 to PIXN8
     - current inputs
     - neighbour columns, as PIXC
   * - TRIM4 to TRIM0
     - static logic inputs
     - 0 or VDD, offset binary, code 16 is +0.5 nA
   * - EN
     - static logic input
     - 0 or VDD, high to run, low for power-down; above VDD/2 is high
   * - OUT
     - analog output
     - VREF + 8 Rf d into 2 pF; at DC it clips within 15 mV of either
       rail (the model bench's overdriven sweep, nominal devices); held at
       VSS in power-down

3 Operating conditions
----------------------

Every figure below is taken at the three corners of the following table
unless its row names others. The mismatch rows use the fixed seeds 1 to 10
of the kit's mismatch models at each corner.

.. list-table::
   :header-rows: 1
   :widths: 12 16 14 14 44

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Passives (rppd, cmim)
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - typical
   * - ss
     - slow
     - 3.0 V
     - -20 C
     - wcs
   * - ff
     - fast
     - 3.6 V
     - 85 C
     - bcs

The trim is taken at 27 C and 3.3 V of each corner's devices and held at
3.0, 3.3 and 3.6 V and at -20, 27 and 85 C.

4 Electrical characteristics
----------------------------

All figures of the following table come from the whole sign-off run of
``.ci/run`` at commit e44acc2 in a fresh clone beside the shared folder
(``signoff run`` on each configuration in signoff/, 1720 s on 8 cores).
Min and max are taken over the corners of Section 3 and, where a row has
samples, over the ten mismatch samples at each corner. Typ is tt with
nominal devices, or the median of the tt samples or levels where a row has
several. "Extracted blocks" is the channel with the centre array, the trim
DAC, the transimpedance stage and the buffer extracted from their drawn
layouts (Section 9) and the bias and the input stages from their
schematics; "extracted array" is the centre array alone from its
extraction.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 9 25

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - View, run
   * - Offset after trim, held over 3.0 to 3.6 V and -20 to 85 C
     - 0.027
     - 0.271
     - 0.721
     - 2
     - nA
     - extracted blocks, trim bench
   * - Flat-field error after trim, 50 to 350 nA
     - 0.155
     - 0.631
     - 1.230
     - 6
     - nA
     - extracted blocks, trim bench
   * - Untrimmed offset, one sigma of ten signed samples
     - 0.844
     - 0.871
     - 0.901
     - none
     - nA
     - extracted blocks, trim bench
   * - Transfer gain, untrimmed
     - 3.639
     - 3.998
     - 4.366
     - 3.2 to 4.8
     - mV/nA
     - extracted blocks, transfer bench
   * - Nonlinearity over +/-300 nA, ss at -20 and 85 C
     - 0.00018
     -
     - 0.00030
     - 0.3
     - % of 2.4 V
     - extracted blocks, transfer bench
   * - The same, ten mismatch samples at ss (project's own row)
     - 0.0058
     -
     - 0.0280
     - 0.3
     - % of 2.4 V
     - extracted blocks, transfer bench
   * - Settling to 0.2 %, worse of the full-scale window step and the dark
       flat-field step (all nine from 350 to 50 nA)
     - 11.07
     - 11.89
     - 13.06
     - 20
     - us
     - extracted blocks, window bench
   * - Scan error against the ideal filter, tt only
     -
     - 0.474
     -
     - 6
     - nA
     - extracted blocks, window bench
   * - Scan error after a two-point calibration
     - 0.010
     - 0.025
     - 0.072
     - 6
     - nA
     - extracted blocks, window bench
   * - Phase margin, buffer into 2 pF, OUT 0.17 to 2.83 V
     - 63.4
     - 75.1
     - 81.5
     - at least 55
     - deg
     - extracted blocks, buffer_loop bench
   * - Phase margin, transimpedance loop
     - 74.4
     - 79.1
     - 82.9
     - at least 55
     - deg
     - extracted blocks, tia_loop bench
   * - Phase margin, input stage at 50 and 350 nA
     - 63.0
     - 70.3
     - 78.6
     - at least 55
     - deg
     - extracted blocks, input_loop bench
   * - Phase margin, DAC reference
     - 70.7
     - 72.1
     - 73.5
     - at least 55
     - deg
     - extracted blocks, dac_loop bench
   * - Start-up after VDD crosses 90 %, ramps of 1 us and 100 us, EN
       10 us after a ramp, and a dip to 0.6 V
     - 26.75
     - 27.78
     - 28.94
     - 100
     - us
     - extracted blocks, startup bench
   * - Supply current at equal 200 nA inputs, tt only
     -
     - 87.9
     -
     - 200
     - uA
     - extracted blocks, supply bench
   * - Input-referred noise, 100 Hz to 100 kHz (stretch)
     - 0.042
     - 0.044
     - 0.046
     - 0.2
     - nA
     - extracted blocks, noise bench
   * - Model against transistors, transfer gain
     - 0.00003
     - 0.00006
     - 0.00012
     - 3
     - %
     - model and extracted blocks, model bench
   * - Model against transistors, untrimmed offset
     - 0.0002
     - 0.0034
     - 0.0132
     - 0.1
     - nA
     - model and extracted blocks, model bench
   * - Model against transistors, settling time
     - 1.48
     - 1.48
     - 1.61
     - 10
     - %
     - model and extracted blocks, model bench
   * - Model against transistors, noise
     - 0.26
     - 0.26
     - 1.39
     - 10
     - %
     - model and extracted blocks, model bench
   * - Newton iterations of one trim sample, nominal devices
     - 1341
     - 1343
     - 1354
     - 2686
     -
     - extracted blocks, trim bench
   * - Flat-field error of the array alone, less its error at 200 nA
     - 0.061
     - 0.263
     - 1.236
     - 6, and 1.5 of budget
     - nA
     - extracted array, array bench
   * - Cascode margin of the array, 50 to 350 nA, 3.0 and 3.6 V, -20 and 85 C
     - 69.2
     - 91.3
     - 109.0
     - at least 50
     - mV
     - schematic, array_bias bench, with the passive crossings
   * - Unit segment margin, the same (stretch)
     - 10.4
     - 176.7
     - 342.9
     - at least 0
     - mV
     - schematic, array_bias bench, with the passive crossings
   * - Start-up current once the core runs
     - 25.5
     - 40.2
     - 62.0
     - 100
     - nA
     - schematic, array_bias bench, with the passive crossings
   * - VDD current with EN low, end of a 1 ms power-down
     - 0.813
     - 1.057
     - 5.267
     - 50
     - nA
     - extracted blocks, power_down bench
   * - Wake time after 2 us and 1 ms of power-down
     - 12.58
     - 13.47
     - 14.87
     - 50
     - us
     - extracted blocks, power_down bench
   * - OUT above VSS with EN low, into 2 pF
     - 0.0000
     - 0.0000
     - 0.0018
     - 10
     - mV
     - extracted blocks, power_down bench

In the same run the trim chose codes 14 to 17, and the signed untrimmed
offsets of the thirty samples ran from -1.02 to +1.62 nA. A trim sample
took 1367 to 7895 Newton iterations, and one nominal sample at tt took
53.4 s of one core (Section 6). The offset after trim is the worst of nine
hold points with the gain fitted at each point, and the flat field is the
worst of seven levels from 50 to 350 nA at the corner's own supply and
temperature, each after trim. The rows of the drawn blocks alone are in
Section 9.

5 Typical performance curves
----------------------------

Each curve is drawn by doc/plots.py (``make plots``) from a record under
doc/records/, whose first lines give the command, the corners and the view
that made it. ``make plots`` needs matplotlib and runs outside CI.

.. figure:: img/transfer.png

   Transfer and its deviation from the best straight line over d = -300 to
   +300 nA in 1 nA steps, from the model at tt, ss and ff with cards from
   the extracted array (``make linearity``), and the 601-point transistor
   sweep at ss, 85 C against the model there.

.. figure:: img/flat_field.png

   Flat-field error against level, with the DAC at mid-scale and after
   trim, spread over 200 samples a corner, from the model with each
   sample's cards (``make calibration``).

.. figure:: img/offset_histogram.png

   Untrimmed and trimmed offsets of 200 samples a corner from the same
   record, with the 2 nA limit.

.. figure:: img/step.png

   The full-scale window step (d from -300 to +300 nA, the centre falling
   to 50 nA) at tt, ss and ff, transistors with the extracted array,
   nominal devices (``make curves``).

.. figure:: img/loops.png

   Loop gain and phase of the four loops, each at its corner and level of
   least margin, transistors with the extracted array, nominal devices
   (``make curves``).

.. figure:: img/noise.png

   Input-referred noise density from 1 Hz to 10 MHz at tt, ss and ff, from
   the transistors' .noise and from the model with its block noise terms
   (``make spectrum``).

6 Trim procedure
----------------

The trim runs ngspice on the channel at 27 C and 3.3 V. About a 200 nA mean
it applies d = -225, 0 and +225 nA, which put OUT at about 0.6, 1.5 and
2.4 V, one point in each region of the buffer's input pairs (PMOS only, both,
NMOS only). At each code it fits the gain through the three points by least
squares and takes the offset at each point as (OUT - VREF)/G - d. The code
with the least worst-case offset over the three points is chosen, so the
handover step between the buffer's pairs is trimmed with the rest. The
operators' commands are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Command
     - What it does
   * - ``make trim CORNER=ss SEED=3``
     - trims one mismatch sample of one corner and writes
       build/trim/ss-seed3.code
   * - ``make verify-trim CORNER=ss SEED=3``
     - holds the code of that record at every supply and temperature and
       writes build/trim/ss-seed3.verify
   * - ``make typical``
     - every bench once at tt with nominal devices, then the trim and its
       hold for mismatch seed 1 at tt on the trim bench's netlist, which
       carries the extracted blocks, written to build/typical/trim/

The trim and verify commands run outside the sign-off command, on the
schematic of every block unless a netlist is given with ``--cells`` (the
drawn blocks need the extraction that ``make extracted`` makes),
with the kit's models of the named corner and mismatch seed. A record is
written under a temporary name and renamed only when whole, and a stale
record is deleted first, so a file in build/trim/ is always a finished run.
A missing netlist, garbled ngspice output, an unknown corner, or a code
read back that is not a whole number from 0 to 31 ends the command with a
message and exit code 2, and a verdict of FAIL with exit code 1.

``make trim CORNER=ss SEED=3`` printed the following record (schematic, ss
devices at 27 C and 3.3 V). The residuals are the offsets at the three
points after trim, and the verdict holds the worst of them to 2 nA.

::

   trim, corner ss, seed 3, schematic channel
   code 16
   residual at d = -225 nA   -0.0318 nA
   residual at d =    0 nA   -0.1435 nA
   residual at d = +225 nA   -0.0318 nA
   fitted gain  4.3970 mV/nA
   verdict PASS: worst residual 0.1435 nA, at most 2 nA

``make verify-trim CORNER=ss SEED=3`` then holds code 16 at the nine
points of supply and temperature and prints each offset at d = 0, with the
gain fitted at that point, the same residuals and gain, and the flat field
at the corner's own supply and temperature (3.0 V, -20 C for ss). The
worst held offset was -0.1939 nA (3.6 V, -20 C) and the flat field
0.2438 nA (350 nA), so its verdict was PASS. Both records were made on the
schematic with the DAC's unit segments as separate instances, whose
mismatch draws differ from those of the earlier DAC schematic.

One trim sample (the search, the nine hold points and the flat field) at
tt with nominal devices took 53.4 s of one core and 1343 Newton
iterations on the extracted blocks (``signoff sim signoff/smoothread.toml
trim --corner tt --samples 0``, user time), against 27 s and 1385
iterations with only the centre array drawn, and its limit is 60 s. The
sign-off's trim bench runs on the reduced extraction of Section 10, on
which the sample gave the same code, offsets and flat field to the fourth
digit as on Magic's full extraction, which took 121 s.

7 Behavioural model
-------------------

models/smoothread.va is a Verilog-A model of the whole channel for OpenVAF,
in its continuous-time subset. It takes the same pins as the macro and is
instantiated by models/smoothread_model.spice with a model card written for
each corner and sample.

7.1 Equations
~~~~~~~~~~~~~

Each input stage holds its column at vpix - vslope ln(i/200 nA) for a pixel
current i. A neighbour stage conveys convn i + ioffn out of SUM, and the
centre stage conveys convc i + ioffc into the mirror's diode, where ioffn
and ioffc are the stages' leakage. The conveyed centre current charges the
gate capacitance cm of the diode, whose transconductance is
gm200 (i/200 nA)^alpha, so the mirror pole follows the centre current.
Eight units push 8 (ratio + ratio1 ln(i/200 nA)) i into SUM. The DAC adds
the current measured at each of its codes (dac0 to dac31), carries
included. SUM carries csum, Rf and Cf lead to the transimpedance output,
and the OTA is one pole of gain-bandwidth gbw with DC gain again and input
offset vostia. The buffer follows gbuf times its input less the offset of
the active pair region (vosp below vthn, vospn between, vosn above vthp,
blended over vband), with a pole at bw, a rising slew limit srise and a
falling one sfall, and a soft clip at vlow and VDD - vhigh with corner
widths clow and chigh. The supply draws idd. With EN below VDD/2 the model
releases the pixel pins, holds OUT at VSS through rpd and draws ipd from
the supply.

The noise terms are white and 1/f current noise of the mirror's output and
of each input stage at 200 nA (white scaled with the current and 1/f with
its square), voltage noise at the OTA's input, and current noise of Rf and
of the DAC at code 16. The bias and the buffer carry no noise term.

7.2 Parameters
~~~~~~~~~~~~~~

The parameters come in two kinds. What the gain, the dynamics and the noise
depend on comes from benches of each block alone (models/blocks.tcl, with
the fixtures of models/blocks.inc and models/buffer.inc), with nominal
devices at the run's corner, supply and temperature. Each block there is
biased by its own output of a real sr_bias and drives what it drives in the
channel, the bench pixels carry their 1 pF columns, and the top level's
wire loads on SUM, the transimpedance output and the mirror's gate sit on
the same nets. No parameter is fitted to the channel's OUT or
transimpedance output.

What mismatch sets in one sample comes from models/channel_probe.tcl, which
runs one copy of the whole channel in its own instance order, with 0 V
sources at the mirror's two ports and at the DAC's output. A voltage source
draws no mismatch, so the copy holds the channel's own sample. At tt with
mismatch seed 1, OUT at d = 0 agreed with that of the unaltered top level
to 0.1 nV (an operating point of each by hand, extracted array).

The following table gives the run behind each group.

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - Parameters
     - Run
     - Source
   * - rf, again, vostia
     - The transimpedance stage closed as in the channel and driven by a
       current at SUM from -2.4 to +2.4 uA, into the buffer and 2 pF. Rf is
       the slope of the voltage across the feedback, and again and vostia
       come from SUM - VREF against the output, over the points that lie
       0.3 V or more inside the rails.
     - block bench
   * - cf, gbw, csum
     - The same stage's AC response. Cf and SUM's capacitance come from the
       real and imaginary parts of the feedback current at 100 kHz, and gbw
       from the OTA's gain times frequency where that gain lies between 3
       and 30. csum adds the capacitance at 1 MHz of eight neighbour stages'
       outputs, the array's output and the DAC's output at code 16, each
       held at VREF.
     - block bench
   * - convc, ioffc, ratio, ratio1, gm200, alpha, cm
     - The centre stage with a bench pixel into the array, whose output is
       held at VREF, the pixel swept from 50 to 350 nA. cm comes from the
       pole of the array's output current against the pixel's at 50 nA.
     - block bench
   * - convn, ioffn, vpix, vslope
     - One neighbour stage with a bench pixel into VREF, swept alike.
     - block bench
   * - gbuf, vosp, vospn, vosn, vthn, vthp, vband
     - The buffer alone into 2 pF, fed through about 1 kOhm of rppd and
       swept from VREF to 0.1 V inside each rail.
     - block bench
   * - vlow, vhigh, clow, chigh
     - The same sweep carried to 0.1 V past each rail.
     - block bench
   * - bw, srise, sfall
     - The buffer's AC response, and a step of 2.4 V with 10 ns edges.
     - block bench
   * - noise terms
     - Block noise runs of the mirror, one input stage, the OTA, Rf and the
       DAC (models/block_noise.tcl), fitted as white plus 1/f in a band
       below each block's first pole.
     - block bench
   * - dac0 to dac31, idd
     - The DAC's output current at each code at d = 0, and the supply
       current at d = 0.
     - channel probe
   * - ipd, rpd
     - The supply current with EN low, typed in from the power_down bench
       at tt (1.09 nA, Section 8), and 10 kOhm for the OUT switch. Neither
       is taken at the run's corner.
     - typed in
   * - vostia, vosp, vospn, vosn and ratio, on a mismatch sample
     - SUM - VREF plus the transimpedance output over again, and gbuf times
       the transimpedance output less OUT in each pair region, both over
       the transfer sweep. The mirror's output current over eight times its
       input at 200 nA, less the array bench's law, is added to ratio.
     - channel probe

On nominal devices the model's gain, settling time and noise are therefore
predictions of the block benches, which the model bench compares once with
the transistors. The DAC's currents, read at its port in the channel, enter
the offset alone. On a mismatch sample the untrimmed offset rests on the
sample's probed offsets, ratio deviation and DAC currents, so it is a fit,
and the bench prints it as offset_untrimmed_model_fit_na. A sample runs the
block benches' DC sweeps alone and probes the DAC at codes 15 and 16 alone,
the two that its offset reads.

7.3 Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench (models/model_bench.tcl) compares the model with the
transistors of the same netlist in four rows. Gain is the locked 3 % row.
The other three are the project's own, with the tolerances below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Row
     - Tolerance
     - Reason
   * - model_offset
     - 0.1 nA
     - The untrimmed offset with the DAC at mid-scale is a fit of the
       sample's probed OTA and buffer offsets, ratio deviation and DAC
       currents on top of the block benches' gains. 0.1 nA is a tenth of
       the untrimmed sigma, so a missing or misplaced term shows.
   * - model_settling
     - 10 %
     - The model has one mirror pole whose gm follows a power law fitted to
       the array bench from 50 to 350 nA, with cm set from that bench's
       pole at 50 nA, where the step ends. The transistors add the centre
       stage's own pole and the mirror's higher-order terms, which move the
       0.2 % crossing by a few percent.
   * - model_noise
     - 10 %
     - The model leaves out the bias and the buffer, about 6 % of the noise
       power of the block runs at tt, and each block fit deviates from its
       own spectrum by up to 10 % in power, 5 % in rms.

The model bench prints each block's factor of the predicted gain, whose
product with the nominal 4.0 mV/nA gives the gain between d = -225 and
+225 nA. The conveyance is the mean of a neighbour's and the centre's, the
mirror factor is the centre path with the array's ratio against a 1:1
copy, the OTA loop is again/(1 + again), and the buffer factor is its
chord gain between the two transimpedance levels, offsets included. The
columns factor is the bench pixels' own 1 nS against the column law, which
no block of the channel sets. The following table gives these factors and
the comparison, from ``signoff sim signoff/smoothread.toml model --corner
C --samples 0`` at each corner (nominal devices, the channel and the array
bench on the extracted array, every other block from its schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, nominal devices
     - tt
     - ss
     - ff
   * - Rf from the transimpedance bench (kOhm)
     - 499.821
     - 545.830
     - 454.929
   * - Rf factor
     - 0.999643
     - 1.091660
     - 0.909857
   * - Conveyance factor
     - 0.99999887
     - 0.99999999
     - 0.99998157
   * - Mirror factor
     - 1.00000069
     - 1.00000016
     - 1.00000499
   * - OTA loop factor (again)
     - 0.99995432 (21888)
     - 0.99996324 (27203)
     - 0.99992634 (13575)
   * - Buffer factor
     - 1.00000389
     - 1.00000066
     - 1.00004195
   * - Columns factor
     - 0.99998471
     - 0.99998573
     - 0.99998322
   * - Gain from the factors, model and transistors (mV/nA)
     - 3.998341, 3.998341, 3.998338
     - 4.366419, 4.366420, 4.366415
     - 3.639204, 3.639205, 3.639206
   * - Gain error of the model (%)
     - 0.00007
     - 0.0001
     - 0.00003
   * - Untrimmed offset, transistors and model (nA)
     - -0.0719, -0.0716
     - -0.0378, -0.0376
     - -0.1512, -0.1515
   * - Mirror pole at 50 nA, array bench (kHz)
     - 59.7
     - 66.3
     - 52.8
   * - Mirror pole at 200 nA, array bench and model (kHz)
     - 121.4, 124.7
     - 134.1, 137.4
     - 107.4, 111.0
   * - Buffer slew, rising and falling (V/us)
     - 3.62, 5.84
     - 2.83, 4.49
     - 4.77, 7.76
   * - Settling, transistors and model (us)
     - 11.69, 11.52
     - 10.87, 10.70
     - 12.86, 12.66
   * - Noise from 100 Hz to 100 kHz, transistors and model (nA)
     - 0.0441, 0.0442
     - 0.0420, 0.0417
     - 0.0463, 0.0470

The factors of the table were taken on the cells before the power-down
mode; its last two rows come from the model bench of the sign-off run of
Section 4 on the extracted blocks, whose step starts at d = 0 and ramps
to -300 nA before the step (design failures, note 34). Every factor but
Rf's lies within 0.01 % of one, so at these corners the gain is Rf's, and
the block benches predict the transistors' gain to 0.0001 %. In the
sign-off run the settling errors were 1.48, 1.56 and 1.61 % and the noise
errors 0.26, 0.69 and 1.39 % at tt, ss and ff, and over its thirty
mismatch samples the model's fitted offset differed from the
transistors' by at most 0.0132 nA (ff, sample 4). The model_gain row holds
the model's own predicted gain to 3.2 to 4.8 mV/nA. With Rf drawn with 24
segments in the schematic and the layout alike (tests/faults/rf_segments.patch),
it read 5.2395 mV/nA at ss in the same run and failed, so a circuit
slip that moves the model's figure is caught in every CI run.

The settling times here are taken from the end of the 200 ns edges over
40 us, so they differ from the window bench's, which counts from
the edges' start at the end of a 60 us window. The model's transfer over
the whole range, its noise spectrum and its trim are recorded by ``make
linearity``, ``make spectrum`` and ``make calibration``, each made with the
parameters of Section 7.2 on the cells before the power-down mode, and not
made again since. The largest
difference of the model from a 601-point transistor sweep at ss, 85 C was
0.0033 mV, and the model's nonlinearity at tt, ss and ff was 0.00020,
0.00013 and 0.00107 % (doc/records/linearity.csv). From 100 Hz to 100 kHz
the spectrum record integrates to 0.0439 and 0.0440 nA at tt, 0.0419 and
0.0416 nA at ss and 0.0461 and 0.0467 nA at ff (transistors and model, a
trapezoidal sum over ten points a decade, a little below ngspice's own
total in the noise bench).
The calibration record (``make calibration``, 200 samples a corner) trims
the model of each sample over all 32 codes. Every one of the 600 samples
ran, each from the full-node guess at its hold points, and every one held
its trimmed offset within 2 nA and its flat field within 6 nA, so the
yields are 100 % at tt, ss and ff against both limits. Against the
transistor trim of samples 1 to 10 at each corner, the largest differences
were 1 code, 0.0074 nA of untrimmed offset, 0.038 nA of trimmed offset and
0.507 nA of flat field (doc/records/calibration_check.csv).

8 Power-down
------------

EN low puts the channel in power-down. Each block that could keep running
by itself is stopped by a switch on EN or on its local complement, made by
a thick-oxide inverter in the block. The bias core's gates go to VDD and
VSS, and the start-up's kick is opened at its foot while its node and its
sense node are held low. The DAC's reference follower gate goes to VSS and its unit
gate to VDD, because its reference loop would otherwise run on VREF alone.
Each input stage's regulating node goes to VSS, so its common gate stops
passing the pixel current even when cold. The buffer's output and class-AB
control gates are switched off, and a 4u/1u NMOS holds OUT at VSS. The
centre array and the transimpedance stage need no switch of their own,
because they carry no current once the input stages and the bias stop.

The pixel pins are released in power-down. The pixels keep sinking, so
each column falls to VSS. When EN rises the start-up kicks the core, the
input stages pull their columns back up, and the channel settles as after a
window step. The start-up senses the core's current through a copy of
it, so a core that stops with EN high (a supply dip) is kicked again, and
once the core runs it draws only the leak that pulls its sense node low,
25.5 to 62.0 nA (Section 4).

The following table gives the VDD current with EN low, averaged over the
last 10 us of a 1 ms power-down with the pixels sinking 50 nA at the centre
and 350 nA at the neighbours. Each block's share is read from its own
supply tap (the core's VDD ports). The figures come from the power_down
bench of the sign-off run of Section 4, extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Block
     - tt (nA)
     - ss (nA)
     - ff (nA)
     - Limit (nA)
   * - sr_bias
     - 0.0017
     - 0.0001
     - 0.162
     -
   * - sr_input, nine stages
     - 0.152
     - 0.115
     - 1.048
     -
   * - sr_mirror
     - 0.207
     - 0.167
     - 0.271
     -
   * - sr_dac
     - 0.031
     - 0.025
     - 0.187
     -
   * - sr_tia
     - 0.306
     - 0.240
     - 0.744
     -
   * - sr_buffer
     - 0.360
     - 0.264
     - 2.855
     -
   * - Total
     - 1.057
     - 0.813
     - 5.267
     - 50

OUT stood at most 1.8 uV above VSS with EN low (ff), against 10 mV. The
model draws the tt total with EN low (Section 7.1).

The wake time runs from the end of EN's 10 ns rising edge until OUT lies
within 0.2 % of full scale (4.8 mV) of its level before EN fell and the VDD
current within 5 % of its running value. The following table gives it
after each power-down length, with the pixels as above and OUT near the
top of its range. The figures come from the wake record (``make curves``,
benches/wake_record.sp, doc/records/wake.csv), extracted array, nominal
devices, made on the cells before the DAC, the transimpedance stage and
the buffer were drawn. On the extracted blocks the power_down bench of
the sign-off run of Section 4, which holds the wake to 50 us, gave 13.47,
12.58 and 14.87 us after 2 us and 10.64, 8.93 and 12.85 us after 1 ms at
tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Power-down length
     - tt (us)
     - ss (us)
     - ff (us)
     - Limit (us)
   * - 20 ns
     - 13.84
     - 12.86
     - 15.55
     -
   * - 100 ns
     - 13.78
     - 12.82
     - 15.24
     -
   * - 500 ns
     - 13.67
     - 12.68
     - 15.16
     -
   * - 2 us
     - 13.39
     - 12.50
     - 14.89
     - 50
   * - 1 ms
     - 10.57
     - 9.17
     - 12.86
     - 50

Every power-down from 20 ns up restarts the channel; 20 ns is the shortest
length run. The EN edges draw a brief peak of VDD current, visible in the
curve below. At ff it reaches
0.75 mA when EN falls, 0.50 mA of it through the EN inverters of the nine
input stages and 0.24 mA in the buffer, whose output stage meets the OUT
switch, and 0.30 mA when EN rises (the power_down deck at ff with the 2 us
power-down, each tap's peak measured by hand on the start-up of the sixth
attempt in the design failures, note 28).

.. figure:: img/wake.png

   OUT and the VDD current after EN rises, after power-downs of 2 us and
   1 ms at tt, ss and ff, transistors with the extracted array, nominal
   devices (``make curves``).

The wake is not modelled. The behavioural model switches between running
and power-down at once when EN crosses VDD/2.

9 Layout
--------

Four blocks are drawn, each by one KLayout script under layout/ with the
kit's PCells (``make gds``, shared layers and the via and label helper in
layout/kit.py). Every bench of the channel simulates their extracted
layouts; the bias and the input stages are schematics with estimated wire
loads, as are the wires between blocks. Each drawn block has a sign-off
configuration of its own (signoff/CELL.toml) with DRC, LVS, extraction
and one or two rows on the block alone.

The following table gives each drawn block as the sign-off run of
Section 4 judged it. Devices are the counts that LVS matched, as the
sign-off reports them, and the capacitances are each net's total in Magic's
extraction (``make extracted``, the same GDS).

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 10 10 42

   * - Block
     - Devices
     - Area
     - DRC
     - LVS
     - Extracted capacitance of main nets
   * - sr_mirror
     - 66
     - 3862 um2
     - clean
     - match
     - in 73.3 fF, out 16.0 fF, ib 28.5 fF
   * - sr_dac
     - 380
     - 27293 um2
     - clean
     - match
     - unit_gate 781.9 fF, drive 83.8 fF, bit4 71.9 fF, rd 56.3 fF, pull 51.6 fF, sum 37.8 fF
   * - sr_tia
     - 37
     - 9146 um2
     - clean
     - match
     - sum 6.1 fF, inn 12.7 fF, stage1 20.3 fF, zero 27.3 fF, out 48.2 fF
   * - sr_buffer
     - 56
     - 14956 um2
     - clean
     - match
     - gate_p 108.7 fF, inp 90.5 fF, inn 93.0 fF, out 79.2 fF, mirror 64.6 fF, gate_n 58.4 fF

The centre array places the diode unit in the centre of a 3x3 grid with
the eight output units around it and a ring of dummies, so the gate-area
centroid of the outputs falls on the diode's for any linear gradient.

The DAC's schematic writes every unit segment as its own instance on
private nets, and its dummy units with every terminal on VDD, so that LVS
compares it with the drawn matrix device for device. Before the DAC was
drawn, the rewritten schematic was checked against the old one at tt
(``signoff sim signoff/smoothread.toml transfer trim --corner tt``, both on
the schematic DAC with the extracted array, each with its own guess). With
nominal devices the gain (3.9983 mV/nA), untrimmed offset (-0.0719 nA),
LSB (1.0031 nA), carry step (0.9994 LSB) and Newton count (1385) agreed to
every printed digit. Over ten mismatch samples the untrimmed offset's sigma
was 0.808 nA before and 0.795 nA after, the carry step ranged 0.912 to
1.080 and 0.939 to 1.088 LSB, and the trimmed offsets 0.17 to 0.68 and
0.05 to 0.53 nA; the draws differ because the instances changed, and the
spreads agree within the sampling noise of ten samples.

The trim DAC's 31 bit units, each five 1u/10u segments in series, sit in a
5 x 7 matrix inside a ring of dummy units (9 x 7 positions, 63 units).
Bit 0 is at the centre, and bit 4's 16 units, bit 3's 8, bit 2's 4, bit
1's 2 and the four spare units are each point-symmetric about it. The
reference diode's 152 fingers lie in two halves of 76 on either side of
the matrix, on its row pitch, so that a linear gradient moves every bit by
the same share. R_D's twenty segments stand in one row between dummy
segments, and the OTA pair is interdigitated ABBA. The dac_centroid row
reads the GDS and holds each bit's gate-area centroid within 0.1 um of the
centroid of all 31 units, in x and in y.

In the transimpedance stage Rf's twenty segments stand side by side
between dummies, joined end to end by Metal1 jumpers of one length. SUM
runs from the first segment's head straight down to the plate of Cf and
the input pair, and OUT leaves from the last segment on the far side. The
input pair and the load mirror are each ABBA with a dummy finger at both
ends. The Miller and feedback capacitors need Metal4 and Metal5 at their
plates, so those layers are taken over the capacitors' column.

In the buffer the NMOS and PMOS pairs, the top mirror and the bottom
sources are each common centroid with end dummies, and the output devices
stand beside the two compensation capacitors on a 3 um OUT strap that
leaves at the block's edge.

.. figure:: img/sr_dac_layout.png

   The trim DAC, rendered from build/gds/sr_dac.gds by layout/render.py
   (``make png``).

.. figure:: img/sr_tia_layout.png

   The transimpedance stage, rendered from build/gds/sr_tia.gds.

.. figure:: img/sr_buffer_layout.png

   The buffer, rendered from build/gds/sr_buffer.gds.

.. figure:: img/sr_mirror_layout.png

   The centre array, rendered from build/gds/sr_mirror.gds.

10 Verification
---------------

CI (``.ci/run``) runs the tcltest files under tests/ and then ``signoff
run`` on each configuration: signoff/smoothread.toml (the channel, with
the four drawn blocks extracted), signoff/sr_mirror.toml, sr_dac.toml,
sr_tia.toml and sr_buffer.toml (each drawn block with DRC, LVS, extraction
and its rows on the block alone) and signoff/array_bias.toml (the array's
cascode bias on the schematic). Only a last line of SIGNOFF PASS is
signed off. signoff/pending lists every figure not yet met.

The channel's configuration simulates each drawn block from its extracted
netlist with the tied-off dummies dropped and the parallel fingers merged,
as LVS merges them, and with every capacitance of the extraction kept
(``make extracted``, lib/reduce.tcl). The netlist's operating points are
those of the full extraction. A merged device draws one mismatch for its
whole area, which has the statistics of its fingers' separate draws. The
reduction halves the devices that ngspice evaluates (the DAC alone draws
160 dummy segments and 152 diode fingers). The blocks' own configurations
simulate Magic's full extraction.

The rows on the blocks alone load each block as in the channel. The DAC
alone (benches/dac_step.sp) drives SUM held at VREF, its reference loop
closed and its bias from the bias block. The transimpedance stage alone
(benches/tia_alone.sp) is opened at its inverting input, loaded at SUM by
a kit capacitor of the largest SUM capacitance of the three corners plus
150 fF and by the buffer into 2 pF, and fed through a copy of Rf so that
OUT sits at 0.17, 1.5 and 2.83 V at every corner. The buffer alone
(benches/buffer_alone.sp) is opened at its inverting input and drives
2 pF.

The power-down rows run the power_down bench (benches/power_down.sp) on the
whole channel at tt, ss and ff, with each block's supply metered at its own
port of the core. The startup bench runs four cases at each corner: supply
ramps of 1 us and 100 us with EN following VDD, a 100 us ramp with EN
rising 10 us after it, and a dip of VDD to 0.6 V for 2 us with EN high,
each judged from VDD crossing 90 % on its way up. The planted fault
dac_clamp_missing removes the DAC's two power-down clamps and must fail
pd_current; it drew 2.93 to 3.54 uA with EN low in the sign-off run of
Section 4.

The kit's transistor and rppd models take unlimited Newton steps, so an
operating point of the channel solved from zero needs gmin stepping and
sometimes fails. Every deck that is not about start-up therefore starts
from a full-node guess of the running channel (benches/guess*.inc, made by
``make guess`` with benches/guess.tcl), taken at the deck's process,
passives, supply and temperature, and the trim procedure and the model's
probe read the same guess. The loop benches take a guess at each far
output level (0.17, 0.6, 2.4 and 2.83 V) at the corners and crossings
where they run, the benches of one block (the DAC, the transimpedance
stage and the buffer alone) and the model's block fixtures take guesses
of their own netlists at each sign-off corner and level, and the model's
transistor transients start from the probe's operating point. The start-up bench takes it for its running
reference and its supply dip only, and its supply ramps start from a dead
channel. The power_down bench starts from the guess, and its EN edges then
stop and restart the channel within the transient.

The following runs are outside CI and are recorded. ``make crossings`` runs
each block's shortest bench at the crossings that the corners leave out
(results in the smoothread overview, section 2, Results). ``make linearity``, ``make spectrum``
and ``make calibration`` make the model records, and ``make curves`` the
transistor curves of Section 5.

The following is not covered. Extraction is capacitance only, and the
bias and the input stages are not drawn, so they and all wiring between
blocks are estimates. ngspice's devices are silent in a transient, so noise is
known from .noise alone. The kit's mismatch does not depend on position,
so gradients are held only by the centroid row. The model holds the noise
of the band that its row compares. Below about 10 Hz it reads up to 40 %
low, because the kit's PMOS flicker falls as 1/f^1.15 while the block fits
are 1/f, and above 100 kHz it reads low, because the input stages' noise
rising through the 1 pF columns has no term of its own (``make spectrum``).
In the calibration record the DAC's currents at every hold point other
than 27 C and 3.3 V are scaled from codes 0 and 16, and a sample's cards
carry no swing or dynamics, which its DC points never reach. The
operators' trim runs on the schematic array.
