# smoothread

smoothread is a hard macro for an image-sensor chip in IHP SG13G2 thick-oxide
(sg13_hv) devices, for 3.0 to 3.6 V and -20 to 85 C. It is one current-mode
readout channel. Nine pixel columns sink 50 to 350 nA each, and the channel
forms the smooth spatial filter in current, d = (n1 + ... + n8)/8 - c, and
drives the chip's ADC with OUT = VREF + 8 Rf d (4.0 mV/nA, 1.5 V +/- 1.2 V
into 2 pF). A 5-bit DAC set by static pins trims the input-referred offset in
production.

## 1 Block diagram

The eight neighbour stages pull their currents straight out of the summing
node SUM. The centre current is copied eight times by nine matched 1:1 PMOS
units in a 3x3 common-centroid array, so each unit carries one full pixel
current. The transimpedance stage holds SUM at VREF.

```
 PIXN1..8 --[sr_input x8]-----------------------------+
                                                       |  SUM (held at VREF)
 PIXC -----[sr_input]--> sr_mirror 1:8 (3x3 CC) ------+---[sr_tia: OTA, Rf 500k rppd, Cf]--[sr_buffer]-- OUT (2 pF)
                                                       |
 TRIM4..0 -[sr_dac: VREF/R_D reference, 5 bits]--------+
 sr_bias: beta multiplier with start-up --> bias currents to every block
```

The following table lists the ports of `smoothread` (cells/smoothread.spice).

| Port | Kind | Range and load |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VREF | analog input | 1.5 V, gates only |
| PIXC, PIXN1 to PIXN8 | current inputs | 50 to 350 nA sunk by the pixel, held at 0.6 to 0.8 V |
| TRIM4 to TRIM0 | static logic inputs | 0 or VDD, offset binary, code 16 = +0.5 nA |
| OUT | analog output | 0.3 to 2.7 V at typical into 2 pF |

## 2 Results

All figures below come from one run of `make test` (tcltest, then
`signoff run signoff/smoothread.toml`) in a fresh clone, on the schematic
netlists with estimated wire loads, at the
corners tt (3.3 V, 27 C), ss (3.0 V, -20 C, rppd and cmim wcs) and ff (3.6 V,
85 C, bcs), unless the row names fewer. Rows with samples use ten fixed-seed
mismatch samples at each corner. The centre mirror array is not drawn yet,
so the rows that the specification states on the extracted array are met on
the schematic array only. The following table gives the worst value of each
row and where it occurred.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| offset_trimmed, input-referred offset after trim, held over 3.0 to 3.6 V and -20 to 85 C | at most 2 nA | 0.697 nA | ff, sample 2 |
| flat_field, nine equal inputs from 50 to 350 nA after trim | at most 6 nA | 1.495 nA | ff, sample 7 |
| gain, untrimmed | 3.2 to 4.8 mV/nA | 3.639 to 4.366 mV/nA | ff and ss |
| nonlinearity over -300 to +300 nA, share of 2.4 V | at most 0.3 % | 0.0003 % | ss, 85 C |
| settling after the full-scale window step, centre to 50 nA | at most 20 us | 13.09 us | ff |
| buffer_phase_margin at OUT = 0.17 to 2.83 V | at least 55 deg | 65.3 deg | ff |
| tia_phase_margin at OUT = 0.17 to 2.83 V | at least 55 deg | 74.6 deg | ff |
| input_stage_phase_margin at 50 and 350 nA | at least 55 deg | 63.5 deg | ss |
| dac_reference_phase_margin | at least 55 deg | 72.1 deg | ff |
| startup, 1 us and 100 us ramps | at most 100 us | 11.4 us | ff |
| supply_current | at most 200 uA | 89.0 uA | tt |
| function_typical, scan error against the ideal filter | at most 6 nA | 0.484 nA | tt |
| function_corners, scan error after a two-point calibration | at most 6 nA | 0.082 nA | ff |
| model_agreement, Verilog-A model against the transistors on gain | at most 3 % | 0.0013 % | ss |
| noise, 100 Hz to 100 kHz (stretch, from .noise) | at most 0.2 nA | 0.046 nA | ff |
| offset_untrimmed_sigma (reported) | none | 0.593 to 0.631 nA | sigma of ten samples at each corner |

In the same run the trim bench chose codes 14 to 18, with residuals of at
most 0.62 nA at the trim point, an LSB of 0.90 to 1.12 nA (rppd wcs to bcs),
and steps between adjacent codes of 0.92 to 1.06 LSB. The run took 15.5
minutes on 8 cores and ended SIGNOFF PASS. That verdict covers what the
sign-off command checks. The centre array is not drawn, so the rows stated on
the extracted array are met on the schematic only, and these items stand open
in signoff/pending. Both planted faults were caught in that run: the input
stage without its diode-stack load fails input_stage_phase_margin, and Rf
drawn with 24 segments fails gain at ss and moves the model's gain with it.

The crossings that the corners leave out were run once, outside CI, with
`signoff sim signoff/smoothread.toml transfer input_loop tia_loop buffer_loop
dac_loop startup` on the schematic, at ss with `--at temp=85` and at ff with
`--at temp=-20 --at vdd=3.0`. Every row met its limit there. The gain was
4.446 mV/nA at ss, 85 C and 3.575 mV/nA at ff, -20 C, 3.0 V, and the least
phase margins were 64.5 and 64.1 degrees (input stage) and 65.3 degrees
(buffer at ff, -20 C).

## 3 Model

models/smoothread.va follows the equations of the channel. The pixel
currents are taken from columns held at 0.7 V, the current pulled out of SUM
is the neighbours' sum less 8 ratio c plus (code - 15.5) times the 8 nA
step, and OUT = VREF + Rf T/(1 + T) times that current, where T is the
transimpedance loop gain. The model bench (models/model_bench.tcl) takes Rf,
the mirror ratio and T from block fixtures at the corner (models/blocks.inc),
then compares the model's gain with the transistors' over d = -225 to +225 nA.

## 4 Use

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice, OpenVAF, Tcl 8.6 with tcllib, and the SG13G2 kit under
`$PDK_ROOT`. `.ci/run` installs the Debian packages that are missing.

| Command | What it does |
|---|---|
| `make typical` | every bench once at tt through `signoff sim`, then the table of figures |
| `make test` | tcltest, then `signoff run` whole on each configuration in signoff/, then signoff/pending |
| `make trim CORNER=ss SEED=3` | the three-point trim of one mismatch sample at 27 C and 3.3 V; writes build/trim/ss-seed3.code |
| `make verify-trim CORNER=ss SEED=3` | holds that code at 3.0, 3.3 and 3.6 V and -20, 27 and 85 C |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending,
which lists each figure not yet met and each part not yet built.

## 5 Files

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, and the top level |
| models/ | the bench pixel model, the channel model (Verilog-A, compiled into build/ by `make`) and the model bench |
| benches/ | ngspice decks, one a figure group, and their shared includes |
| trim/ | the trim procedure |
| tests/ | tcltest files, synthetic cases and the planted fault |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the notes on design failures |
