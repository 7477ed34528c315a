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

All figures below come from one run of `.ci/run` at commit e44acc2
(tcltest, then `signoff run` on signoff/array_bias.toml,
signoff/smoothread.toml, signoff/sr_buffer.toml, sr_dac.toml, sr_mirror.toml
and sr_tia.toml) in a fresh clone beside the shared folder on 8 cores,
which took 1720 s (28 min 40 s; tcltest 247 passed, 0 failed). The View column says what was simulated. "Extracted
blocks" means the channel with the centre array, the trim DAC, the
transimpedance stage and the buffer each extracted from its drawn layout
(capacitance only, Magic through the sign-off command, with tied-off dummies
dropped and parallel fingers merged as LVS merges them, `make extracted`)
and the bias and the input stages from their schematics with estimated wire
loads; "extracted block" means the block alone from its full extraction;
"schematic" means every block from its schematic. Rows run at the corners
tt (3.3 V, 27 C), ss (3.0 V, -20 C, rppd and cmim wcs) and ff (3.6 V, 85 C,
bcs) unless the row names fewer, and rows with samples use ten fixed-seed
mismatch samples at each corner. The sign-off command's own lines call the
channel's figures "schematic"; its note in the same run lists the blocks
that it simulated from schematics, sr_bias and sr_input. The DAC's unit
segments are new instances, and ngspice draws mismatch in instance order,
so the samples are other draws than those of earlier runs.

| Row | Limit | Worst | View | Where |
|---|---|---|---|---|
| offset_trimmed, input-referred offset after trim, held over 3.0 to 3.6 V and -20 to 85 C | at most 2 nA | 0.721 nA | extracted blocks | ff, sample 10 |
| flat_field, nine equal inputs from 50 to 350 nA after trim | at most 6 nA | 1.230 nA | extracted blocks | tt, sample 10 |
| gain, untrimmed | 3.2 to 4.8 mV/nA | 3.639 to 4.366 mV/nA | extracted blocks | ff and ss |
| nonlinearity over -300 to +300 nA, share of 2.4 V | at most 0.3 % | 0.0003 % | extracted blocks | ss, 85 C |
| nonlinearity_mismatch, the same on ten mismatch samples at ss, -20 and 85 C (project's own) | at most 0.3 % | 0.028 % | extracted blocks | ss, 85 C, sample 6 |
| settling, the worse of the full-scale window step (centre to 50 nA) and the dark flat-field step (all nine from 350 to 50 nA) | at most 20 us | 13.06 us | extracted blocks | ff |
| buffer_phase_margin at OUT = 0.17 to 2.83 V | at least 55 deg | 63.4 deg | extracted blocks | ff |
| tia_phase_margin at OUT = 0.17 to 2.83 V | at least 55 deg | 74.4 deg | extracted blocks | ff |
| input_stage_phase_margin at 50 and 350 nA | at least 55 deg | 63.0 deg | extracted blocks | ss |
| dac_reference_phase_margin | at least 55 deg | 70.7 deg | extracted blocks | ff |
| startup, 1 us and 100 us ramps, a late EN and a supply dip | at most 100 us | 28.94 us | extracted blocks | ff, EN 10 us after a 100 us ramp |
| supply_current | at most 200 uA | 87.9 uA | extracted blocks | tt |
| function_typical, scan error against the ideal filter | at most 6 nA | 0.474 nA | extracted blocks | tt |
| function_corners, scan error after a two-point calibration | at most 6 nA | 0.072 nA | extracted blocks | ff |
| model_agreement, the model's predicted gain against the transistors' | at most 3 % | 0.0001 % | model and extracted blocks | ss |
| model_gain, the model's predicted gain (project's own) | 3.2 to 4.8 mV/nA | 3.639 to 4.366 mV/nA | model and extracted blocks | ff and ss |
| model_offset, the model's fitted untrimmed offset against the transistors' of the same sample (project's own) | at most 0.1 nA | 0.0132 nA | model and extracted blocks | ff, sample 4 |
| model_settling, the model's predicted settling time on the window step (project's own) | at most 10 % | 1.61 % | model and extracted blocks | ff |
| model_noise, the model's predicted noise from 100 Hz to 100 kHz (project's own) | at most 10 % | 1.39 % | model and extracted blocks | ff |
| trim_newton_iterations, one trim sample (project's own) | at most 2686 | 1354 | extracted blocks | ss |
| pd_current, VDD current with EN low, end of a 1 ms power-down (project's own) | at most 50 nA | 5.27 nA | extracted blocks | ff |
| wake_time, EN rising until OUT and the supply current are back, after 2 us and 1 ms (project's own) | at most 50 us | 14.87 us | extracted blocks | ff, 2 us |
| out_pd, OUT above VSS with EN low (project's own) | at most 10 mV | 0.002 mV | extracted blocks | ff |
| noise, 100 Hz to 100 kHz (stretch, from .noise) | at most 0.2 nA | 0.046 nA | extracted blocks | ff |
| offset_untrimmed_sigma, signed (reported) | none | 0.844 to 0.901 nA | extracted blocks | sigma of ten samples at each corner |
| array_flat_field, the array alone at VREF, 50 to 350 nA, less its error at 200 nA | at most 6 nA | 1.236 nA | extracted block | ss, sample 5 |
| array_flat_field_budget, the array's share (project's own) | at most 1.5 nA | 1.236 nA | extracted block | ss, sample 5 |
| array_centroid, output units' gate-area centroid from the diode unit's (project's own) | at most 0.1 um | 0 um | drawn GDS | x and y |
| dac_carry_step, the DAC alone, step from code 15 to 16 (project's own) | 0.7 to 1.3 LSB | 0.949 to 1.144 LSB | extracted block | ss, sample 3 |
| dac_centroid, each bit's unit gate-area centroid from that of all 31 units (project's own) | at most 0.1 um | 0 um | drawn GDS | x and y |
| tia_alone_phase_margin, the stage alone at OUT = 0.17, 1.5 and 2.83 V (project's own) | at least 55 deg | 77.4 deg | extracted block | ff |
| buffer_alone_phase_margin, the buffer alone into 2 pF at OUT = 0.17, 1.5 and 2.83 V (project's own) | at least 55 deg | 63.9 deg | extracted block | ff |
| cascode_margin, Vsd less Vdsat of the nine cascodes, 50 to 350 nA (project's own) | at least 50 mV | 69.2 mV | schematic | ff, 85 C, 3.6 V |
| unit_margin, the same for the units' drain-end segments (stretch, project's own) | at least 0 mV | 10.4 mV | schematic | ff devices, wcs passives, 85 C, 3.0 V |
| startup_current, start-up draw once the core runs (project's own) | at most 100 nA | 62.0 nA | schematic | ff, -20 C, 3.6 V |

The following table gives the drawn blocks as the same run judged them.
Devices are the counts that LVS matched, as the sign-off reports them, and
the capacitances are each net's total in Magic's extraction of the same
GDS (`make extracted`).

| Block | Script | Devices | Area | DRC, LVS | Extracted capacitance of main nets | Picture |
|---|---|---|---|---|---|---|
| sr_mirror | layout/sr_mirror.py | 66 | 3862 um2 | clean, match | in 73.3 fF, ib 28.5 fF, out 16.0 fF | doc/img/sr_mirror_layout.png |
| sr_dac | layout/sr_dac.py | 380 | 27293 um2 | clean, match | unit_gate 781.9 fF, drive 83.8 fF, bit4 71.9 fF, rd 56.3 fF, sum 37.8 fF | doc/img/sr_dac_layout.png |
| sr_tia | layout/sr_tia.py | 37 | 9146 um2 | clean, match | out 48.2 fF, zero 27.3 fF, stage1 20.3 fF, inn 12.7 fF, sum 6.1 fF | doc/img/sr_tia_layout.png |
| sr_buffer | layout/sr_buffer.py | 56 | 14956 um2 | clean, match | gate_p 108.7 fF, inn 93.0 fF, inp 90.5 fF, out 79.2 fF, gate_n 58.4 fF | doc/img/sr_buffer_layout.png |

The pictures are rendered from the same GDS by layout/render.py (`make png`).

![trim DAC](doc/img/sr_dac_layout.png)
![transimpedance stage](doc/img/sr_tia_layout.png)
![buffer](doc/img/sr_buffer_layout.png)

In the same run the trim bench chose codes 14 to 17, with residuals of at
most 0.66 nA at the trim point, an LSB of 0.89 to 1.14 nA (rppd wcs to bcs),
and steps between adjacent codes of 0.94 to 1.12 LSB. The signed untrimmed
offsets of the thirty samples ran from -1.02 to +1.62 nA, with means of
+0.04 to +0.10 nA at the three corners. A trim sample took 1367 to 7895
Newton iterations, and one nominal sample at tt took 53.4 s of one core
(1343 iterations; ``signoff sim signoff/smoothread.toml trim --corner tt
--samples 0``), against 27 s and 1385 iterations on the cells before the
DAC, the transimpedance stage and the buffer were drawn. Every deck, the
trim and the model's probe start from a full-node guess
(benches/guess.tcl, `make guess`). Of the nine logs of the TIA and
buffer loop benches and the model's block noise runs at tt, ss and ff,
none stepped gmin in this run, where all nine had stepped gmin at commit
f946439 (`signoff sim signoff/smoothread.toml tia_loop buffer_loop model`
at each corner), and the two loop logs at ss had then reached OUT = 0.17,
0.6 and 2.83 V only through ngspice's transient fallback. The sign-off run
noted no transient fallback. One log of the run still holds one: the
model's buffer fixture at ss, whose input sweep runs 0.1 V past each rail
(design failures, note 42). The planted faults were caught in that run:
the input stage without its diode-stack load fails input_stage_phase_margin
at 12.6 degrees; Rf drawn with 24 segments in the schematic and the layout
alike fails gain at ss (5.239 mV/nA) and, as a second entry, the model's own
gain row model_gain (5.239 mV/nA); the DAC's follower-gate clamp tied off in
the schematic and the layout alike fails pd_current at 2.80 to 3.40 uA; a
bit 4 unit swapped with a bit 3 unit in the DAC's matrix fails dac_centroid
at 1.31 um; and the array's diode unit moved to a corner fails
array_centroid at 10.33 um. Every configuration ended SIGNOFF PASS, and
signoff/pending is empty.

The following figures come from earlier runs on the cells before the DAC,
the transimpedance stage and the buffer were drawn, and are not made again
here. On a mismatch draw that CI never takes (`signoff sim
signoff/smoothread.toml trim --corner ss,ff --samples 10 --seed 7`,
extracted array) every one of the twenty samples got a code, with trimmed
offsets of at most 0.602 nA and flat fields of at most 1.199 nA. The
model's calibration, linearity and spectrum records (`make calibration`,
`make linearity`, `make spectrum`) and the step, loop and wake records
(`make curves`) in doc/records/ were made on earlier cells. `make
crossings` was last run on the cells of commit b3aeb2f and has not been run
on these cells; the array bias rows above, whose corners include both
passive crossings, are the only crossing figures of these cells.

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
