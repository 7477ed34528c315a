# smoothread

smoothread is a hard macro for an image-sensor chip in IHP SG13G2 thick-oxide
(sg13_hv) devices, for 3.0 to 3.6 V and -20 to 85 C. It is one current-mode
readout channel. Nine pixel columns sink 50 to 350 nA each, and the channel
forms the smooth spatial filter in current, d = (n1 + ... + n8)/8 - c, and
drives the chip's ADC with OUT = VREF + 8 Rf d (4.0 mV/nA, 1.5 V +/- 1.2 V
into 2 pF). A 5-bit DAC set by static pins trims the input-referred offset in
production, and an EN pin puts the channel in power-down.

The smoothread readout channel datasheet, in doc/, gives the pins, conditions,
characteristics, curves, trim procedure and model.

## 1 Block diagram

The eight neighbour stages pull their currents straight out of the summing
node SUM. The centre current is copied eight times by nine matched 1:1 PMOS
units in a 3x3 common-centroid array, so each unit carries one full pixel
current. The transimpedance stage holds SUM at VREF. The centre array, the
trim DAC, the transimpedance stage and the buffer are drawn (layout/), and
every bench of the channel simulates their extracted layouts; the bias and
the input stages are schematic netlists with estimated wire loads, as are
the wires between blocks.

```
 PIXN1..8 --[sr_input x8]-----------------------------+
                                                       |  SUM (held at VREF)
 PIXC -----[sr_input]--> sr_mirror 1:8 (3x3 CC, drawn)+---[sr_tia: OTA, Rf 500k rppd, Cf, drawn]--[sr_buffer, drawn]-- OUT (2 pF)
                                                       |
 TRIM4..0 -[sr_dac: VREF/R_D reference, 5 bits, drawn]-+
 sr_bias: beta multiplier with start-up --> bias currents to every block
 EN -------> power-down switches in sr_bias, sr_input, sr_dac and sr_buffer
```

With EN low every block that could keep running by itself is switched off:
the bias core's gates go to the rails and its start-up is opened, the DAC's
reference follower is cut, each input stage's regulating node goes to VSS,
and the buffer's output stage is turned off while an NMOS switch holds OUT
at VSS. The pixel pins are released and the columns fall to VSS. The
start-up senses the core, so EN rising, a supply ramp or a supply dip all
restart it.

The following table lists the ports of `smoothread` (cells/smoothread.spice).

| Port | Kind | Range and load |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VREF | analog input | 1.5 V, gates only |
| PIXC, PIXN1 to PIXN8 | current inputs | 50 to 350 nA sunk by the pixel, held at 0.6 to 0.8 V |
| TRIM4 to TRIM0 | static logic inputs | 0 or VDD, offset binary, code 16 = +0.5 nA |
| EN | static logic input | 0 or VDD; low puts the channel in power-down |
| OUT | analog output | 0.3 to 2.7 V at typical into 2 pF; held at VSS in power-down |

## 2 Results

All figures below come from one run of `.ci/run` at commit cbcbb58 (tcltest,
222 passed, then `signoff run` on signoff/array_bias.toml,
signoff/smoothread.toml and signoff/sr_mirror.toml) in a fresh clone beside
the shared folder on 8 cores, which took 574 s. The View column says what
was simulated. "Extracted array" means the channel, or the array alone, with
sr_mirror extracted from its drawn layout (capacitance only, 151.0 fF of
wiring, by the sign-off command's pex check) and every other block from its
schematic with estimated wire loads; "schematic" means every block from its
schematic. Rows run at the corners tt (3.3 V, 27 C), ss (3.0 V, -20 C, rppd
and cmim wcs) and ff (3.6 V, 85 C, bcs) unless the row names fewer, and rows
with samples use ten fixed-seed mismatch samples at each corner. The sign-off
command's own lines call the channel's figures "schematic"; its note in the
same run lists the blocks that it simulated from schematics, and sr_mirror is
not among them. The power-down switches add instances to the blocks, and
ngspice draws mismatch in instance order, so the samples are other draws
than those of earlier runs.

| Row | Limit | Worst | View | Where |
|---|---|---|---|---|
| offset_trimmed, input-referred offset after trim, held over 3.0 to 3.6 V and -20 to 85 C | at most 2 nA | 0.903 nA | extracted array | ff, sample 1 |
| flat_field, nine equal inputs from 50 to 350 nA after trim | at most 6 nA | 0.879 nA | extracted array | ss, sample 10 |
| gain, untrimmed | 3.2 to 4.8 mV/nA | 3.639 to 4.366 mV/nA | extracted array | ff and ss |
| nonlinearity over -300 to +300 nA, share of 2.4 V | at most 0.3 % | 0.0003 % | extracted array | ss, 85 C |
| nonlinearity_mismatch, the same on ten mismatch samples at ss, -20 and 85 C (project's own) | at most 0.3 % | 0.044 % | extracted array | ss, -20 C, sample 1 |
| settling, the worse of the full-scale window step (centre to 50 nA) and the dark flat-field step (all nine from 350 to 50 nA) | at most 20 us | 13.05 us | extracted array | ff |
| buffer_phase_margin at OUT = 0.17 to 2.83 V | at least 55 deg | 65.3 deg | extracted array | ff |
| tia_phase_margin at OUT = 0.17 to 2.83 V | at least 55 deg | 74.5 deg | extracted array | ff |
| input_stage_phase_margin at 50 and 350 nA | at least 55 deg | 63.0 deg | extracted array | ss |
| dac_reference_phase_margin | at least 55 deg | 72.1 deg | extracted array | ff |
| startup, 1 us and 100 us ramps, a late EN and a supply dip | at most 100 us | 28.95 us | extracted array | ff, EN 10 us after a 100 us ramp |
| supply_current | at most 200 uA | 88.0 uA | extracted array | tt |
| function_typical, scan error against the ideal filter | at most 6 nA | 0.484 nA | extracted array | tt |
| function_corners, scan error after a two-point calibration | at most 6 nA | 0.073 nA | extracted array | ff |
| model_agreement, the model's predicted gain against the transistors' | at most 3 % | 0.0001 % | model and extracted array | ss |
| model_offset, the model's fitted untrimmed offset against the transistors' of the same sample (project's own) | at most 0.1 nA | 0.0071 nA | model and extracted array | ss, sample 4 |
| model_settling, the model's predicted settling time on the window step (project's own) | at most 10 % | 1.56 % | model and extracted array | tt |
| model_noise, the model's predicted noise from 100 Hz to 100 kHz (project's own) | at most 10 % | 1.38 % | model and extracted array | ff |
| trim_newton_iterations, one trim sample (project's own) | at most 22608 | 1396 | extracted array | ss |
| pd_current, VDD current with EN low, end of a 1 ms power-down (project's own) | at most 50 nA | 8.35 nA | extracted array | ff |
| wake_time, EN rising until OUT and the supply current are back, after 2 us and 1 ms (project's own) | at most 50 us | 14.89 us | extracted array | ff, 2 us |
| out_pd, OUT above VSS with EN low (project's own) | at most 10 mV | 0.004 mV | extracted array | ff |
| noise, 100 Hz to 100 kHz (stretch, from .noise) | at most 0.2 nA | 0.046 nA | extracted array | ff |
| offset_untrimmed_sigma, signed (reported) | none | 0.775 to 0.848 nA | extracted array | sigma of ten samples at each corner |
| array_flat_field, the array alone at VREF, 50 to 350 nA, less its error at 200 nA | at most 6 nA | 1.236 nA | extracted array | ss, sample 5 |
| array_flat_field_budget, the array's share (project's own) | at most 1.5 nA | 1.236 nA | extracted array | ss, sample 5 |
| array_centroid, output units' gate-area centroid from the diode unit's (project's own) | at most 0.1 um | 0 um | drawn GDS | x and y |
| cascode_margin, Vsd less Vdsat of the nine cascodes, 50 to 350 nA (project's own) | at least 50 mV | 69.2 mV | schematic | ff, 85 C, 3.6 V |
| unit_margin, the same for the units' drain-end segments (stretch, project's own) | at least 0 mV | 10.4 mV | schematic | ff devices, wcs passives, 85 C, 3.0 V |
| startup_current, start-up draw once the core runs (project's own) | at most 100 nA | 62.0 nA | schematic | ff, -20 C, 3.6 V |

The drawn array (build/gds/sr_mirror.gds, from layout/sr_mirror.py) has zero
DRC errors in the kit's KLayout deck, matches its schematic in LVS (66
devices, 5 ports), covers 3862.0 um2 and carries 151.0 fF of extracted
wiring, all from the same run. doc/img/sr_mirror_layout.png is rendered from
that GDS by layout/render.py (`make png`).

In the same run the trim bench chose codes 14 to 17, with residuals of at
most 0.71 nA at the trim point, an LSB of 0.90 to 1.12 nA (rppd wcs to bcs),
and steps between adjacent codes of 0.91 to 1.08 LSB. The signed untrimmed
offsets of the thirty samples ran from -1.33 to +1.26 nA, with means of
-0.25 to -0.34 nA at the three corners. All three configurations ended
SIGNOFF PASS, and signoff/pending is empty. A trim sample took 1402 to 7970
Newton iterations. Every deck, the trim and the model's probe start from a
full-node guess of the running channel (benches/guess.tcl, `make guess`).
The TIA and buffer loop benches at ss reached their operating points at
OUT = 0.17, 0.6 and 2.83 V only through ngspice's transient fallback, which
the run notes; their margins there agree with the gmin route of a copy with
the old start-up within 0.03 degrees, and the cause is open (design
failures, note 33). No other operating point of the run came through the
fallback. The planted faults were caught in that run: the input stage
without its diode-stack load fails input_stage_phase_margin at 12.6
degrees, Rf drawn with 24 segments fails gain at ss (5.239 mV/nA), and moves
the model's gain with it through the transimpedance bench (checked by hand
on a patched copy in an earlier run, the datasheet's Section 7.3), the DAC
without its power-down clamps fails pd_current at 2.93 to 3.54 uA, and the
diode unit swapped with a corner unit in the layout script fails
array_centroid at 10.33 um.

The following figures come from earlier runs on the cells before the
power-down mode and are not made again here. On a mismatch draw that CI
never takes (`signoff sim signoff/smoothread.toml trim --corner ss,ff
--samples 10 --seed 7`, extracted array) every one of the
twenty samples got a code, with trimmed offsets of at most 0.602 nA and
flat fields of at most 1.199 nA. The model's calibration, linearity and
spectrum records (`make calibration`, `make linearity`, `make spectrum`) in
doc/records/ were made on those cells too. The step, loop and wake records
(`make curves`) were made again on the cells with EN, at commit a0c6c82
with only documents changed since. `make crossings` was last run
on the cells of commit b3aeb2f, where every locked row met its limit at the
five crossings (ss at 85 C, ff at -20 C and 3.0 V, ff at 85 C and 3.0 V, ss
devices with bcs passives and ff devices with wcs passives). It has not been
run on the cells with EN and the new start-up; the array bias rows above,
whose corners include both passive crossings, and the start-up current
among them, are the only crossing figures of these cells.

## 3 Datasheet and model

The smoothread readout channel datasheet (in doc/) gives the pins, the
operating conditions, the electrical characteristics over corners and
samples, the typical curves (doc/img/, drawn from the records in
doc/records/), the trim procedure, the behavioural model and what
verification covers. The Verilog-A model, models/smoothread.va, takes what
its gain, dynamics and noise depend on from benches of each block alone
with nominal devices at the run's corner (models/blocks.tcl and
models/block_noise.tcl), so its gain, settling and noise are predictions.
What mismatch sets in one sample (the OTA's and the buffer pairs' offsets,
the DAC's codes, the mirror ratio's deviation) comes from a probe of one
copy of the transistor channel at the same corner and sample
(models/channel_probe.tcl), so its per-sample offset is a fit. The model
bench holds it to the transistors on gain, untrimmed offset, settling and
noise.

## 4 Use

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice, OpenVAF, KLayout, Magic, Netgen, Tcl 8.6 with tcllib, and
the SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages that
are missing, and matplotlib from PyPI for the test of the plotting script.

| Command | What it does |
|---|---|
| `make gds` | draws every drawn block (sr_mirror, sr_dac, sr_tia, sr_buffer) with the kit's PCells into build/gds/ (KLayout, layout/CELL.py) |
| `make guess` | solves the running channel, and the centre array's fixture, at every process, passives, supply and temperature that a bench meets, each from the committed guess where it has that condition; then the channel at the loop benches' far output levels, and the benches of one block (the DAC, TIA and buffer alone, the model's block fixtures) at the sign-off corners; and writes the full-node guesses benches/guess*.inc (benches/guess.tcl). The files are committed and made again after any change of a cell or a layout |
| `make png` | renders doc/img/CELL_layout.png of each drawn block from its GDS (layout/render.py); the committed pictures are made this way |
| `make extracted` | extracts each drawn block through its own configuration (`signoff extract`) into build/extracted/CELL.spice, and writes CELL.reduced.spice with the tied-off dummies dropped and the parallel fingers merged (lib/reduce.tcl), which the channel's configuration simulates |
| `make typical` | every bench once at tt through `signoff sim`, the power-down figures among them, the table of figures, then the trim and its hold for mismatch seed 1 at tt |
| `make test` | tcltest, then `signoff run` whole on each configuration in signoff/, then signoff/pending |
| `make crossings` | each block's shortest bench and the array's benches once at the five crossings, outside CI |
| `make trim CORNER=ss SEED=3` | the three-point trim of one mismatch sample at 27 C and 3.3 V on the schematic channel; prints and writes build/trim/ss-seed3.code |
| `make verify-trim CORNER=ss SEED=3` | holds that code at 3.0, 3.3 and 3.6 V and -20, 27 and 85 C, with the flat field; prints and writes build/trim/ss-seed3.verify |
| `make linearity`, `make spectrum`, `make calibration` | the model's records, outside CI, into doc/records/ |
| `make curves` | the transistor step, loop and wake curves, outside CI, into doc/records/ |
| `make plots` | the datasheet's curves from doc/records/ into doc/img/ (needs matplotlib), outside CI |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending,
which lists each figure not yet met and each part not yet built.

## 5 Files

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, and the top level, whose core brings out the loop closures and each block's supply for the benches; the schematic of each drawn block is also its LVS reference |
| layout/ | one KLayout script a drawn block, the kit's layers with a via and label helper (kit.py), the gate reader shared by the array's and the DAC's centroid benches, and the script that renders the layout pictures |
| models/ | the bench pixel model, the channel model (Verilog-A, compiled into build/ by `make`), its block benches, channel probe, block noise runs, bench and records |
| lib/ | channel deck assembly, the ngspice runner and the parallel reduction of extracted netlists, shared by the trim, the model and `make extracted` |
| benches/ | ngspice decks, one a figure group (the power_down bench among them), their shared includes, the full-node guesses with their generator, the crossing and record configurations and the curve converter |
| trim/ | the trim procedure |
| tests/ | tcltest files, synthetic cases and the planted faults |
| signoff/ | the sign-off configurations (the channel, each drawn block alone, the array's bias), the locked limits and the pending list |
| doc/ | the datasheet, the design review table, the notes on design failures, the records, the curves and their plotting script |
