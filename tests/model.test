# ----------------------------------------------------------------------
# model.test  -  probe fits and model runs on known answers
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] models model_bench.tcl]
set cases [file join $here cases]
set work [file join [file dirname $here] build tests model]
file mkdir $work
lassign [spice::corner_header $work tt 0] header
set no_cells [file join $cases no_cells.spice]

# ----------------------------------------------------------------------
# arithmetic
# ----------------------------------------------------------------------
test fit-line {a straight line is recovered} -body {
    lmap value [probe::fit {{0 1} {1 1} {2 1} {3 1}} {3 5 7 9}] {format %.6f $value}
} -result {2.000000 3.000000}

test fit-singular {two equal columns are refused} -body {
    probe::fit {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test columns-good {wrdata rows lose their sweep columns} -body {
    probe::columns [file join $cases probe_rows.txt] 3
} -result {{1.0 2.0} {1.5 2.5} {2.0 3.0}}

test columns-garbled {a short row voids the file} -body {
    probe::columns [file join $cases probe_garbled.txt] 3
} -returnCodes error -match glob -result {*garbled*}

test columns-count {a sweep that stopped early voids the file} -body {
    probe::columns [file join $cases probe_rows.txt] 4
} -returnCodes error -match glob -result {*expected 4 rows*}

test columns-missing {a missing file voids the run} -body {
    probe::columns [file join $cases no_such_rows.txt] 3
} -returnCodes error -match glob -result {*cannot read*}

# A one-pole response at 1 kHz falls to 1/sqrt(2) there.
test corner-one-pole {a one-pole corner is found at its frequency} -body {
    set points {}
    foreach exponent {1 1.5 2 2.5 3 3.5 4 4.5 5} {
        set frequency [expr {10 ** $exponent}]
        lappend points [list $frequency [expr {2.0 / sqrt(1 + ($frequency / 1e3) ** 2)}]]
    }
    format %.0f [probe::corner_frequency $points [expr {1 / sqrt(2)}]]
} -result 1000

test corner-never {a response that never falls is refused} -body {
    probe::corner_frequency {{10 1.0} {100 0.99} {1000 0.98}} 0.5
} -returnCodes error -match glob -result {*never falls*}

# Deviations of a soft clip with edge 3.2 V and width 12 mV.
proc soft_level {edge width deviation} {
    return [expr {$edge + $width * log(exp($deviation / $width) - 1)}]
}

test clip-known {edge and width of a soft clip come back} -body {
    set y1 [soft_level 3.2 0.012 0.002]
    set y2 [soft_level 3.2 0.012 0.02]
    lmap value [probe::clip_corner $y1 $y2 0.002 0.02] {format %.4f $value}
} -result {3.2000 0.0120}

test clip-wider {a wider corner comes back wider} -body {
    set y1 [soft_level 3.1 0.03 0.002]
    set y2 [soft_level 3.1 0.03 0.02]
    lmap value [probe::clip_corner $y1 $y2 0.002 0.02] {format %.4f $value}
} -result {3.1000 0.0300}

# An ideal 4 mV/nA channel with an offset of +1.25 nA.
proc ideal_sweeps {offset gain} {
    set transfer [lmap index [lsearch -all [lrepeat 25 x] x] {
        expr {1.5 + $gain * 1e-3 * (-300 + 25 * $index + $offset)}}]
    set codes [lmap code [lsearch -all [lrepeat 32 x] x] {
        expr {1.5 + $gain * 1e-3 * ($offset + $code - 15.5)}}]
    return [list $transfer $codes]
}

test gain-known {the gain between -225 and +225 nA} -body {
    lassign [ideal_sweeps 1.25 4.0] transfer codes
    format %.6f [model::gain $transfer]
} -result 4.000000

test untrimmed-known {the mid-scale offset keeps its sign} -body {
    set found {}
    foreach offset {1.25 -0.75} {
        lassign [ideal_sweeps $offset 3.6] transfer codes
        lappend found [format %.4f [model::untrimmed $transfer $codes]]
    }
    set found
} -result {1.2500 -0.7500}

test untrimmed-mid-scale {codes 15 and 16 alone give the same offset} -body {
    lassign [ideal_sweeps -0.75 3.6] transfer codes
    format %.4f [model::untrimmed $transfer [lrange $codes 15 16] 15]
} -result -0.7500

test untrimmed-short {codes that leave out 16 are refused} -body {
    lassign [ideal_sweeps 0 4.0] transfer codes
    model::untrimmed $transfer [lrange $codes 0 15]
} -returnCodes error -match glob -result {*leave out 15 or 16}

# ----------------------------------------------------------------------
# terms that mismatch sets, from a synthetic channel copy
# ----------------------------------------------------------------------
# The block benches' gains, and rows of a channel whose OTA has an offset
# vos and the blocks' gain, whose buffer has an offset of 1e-4, 5e-5 and
# -2e-4 V in its three regions, and whose mirror runs deviation off the
# array's law at 200 nA. The transfer's DAC and codes 15 and 16 are
# those of a DAC that steps 8 nA a code about 15.5 and pulls 0.3 nA more.
set channel_blocks [dict create again 2e4 gbuf 0.9999 vthn 1.078 vthp 1.944 ratio 1.001 ratio1 0.002]

proc channel_row {tiaout vos deviation dac} {
    set sum [expr {1.5 + $vos - $tiaout / 2e4}]
    set offset [expr {$tiaout < 1.078 ? 1e-4 : ($tiaout > 1.944 ? -2e-4 : 5e-5)}]
    set input 200e-9
    set output [expr {8 * (1.001 + 0.002 * log($input / 200e-9) + $deviation) * $input}]
    return [list [expr {0.9999 * $tiaout - $offset}] $tiaout $sum 1.5 89e-6 $input $output $dac]
}

proc channel_data {vos deviation} {
    set transfer [lmap index [lsearch -all [lrepeat 25 x] x] {
        channel_row [expr {0.3 + 0.1 * $index}] $vos $deviation -4.3e-9}]
    set codes [lmap code {15 16} {channel_row 1.5 $vos $deviation [expr {-8e-9 * ($code - 15.5) - 0.3e-9}]}]
    return [dict create transfer $transfer codes $codes code_numbers {15 16}]
}

test terms-sample {offsets, deviation and DAC of a mismatch sample} -body {
    set found [probe::terms [channel_data 0.4e-3 -0.0038] $channel_blocks 1]
    list [format %.4f [expr {1e3 * [dict get $found vostia]}]] \
        [lmap key {vosp vospn vosn} {format %.2f [expr {1e4 * [dict get $found $key]}]}] \
        [format %.5f [dict get $found ratio_deviation]] [format %.5f [dict get $found ratio]] \
        [lmap key {dac15 dac16 dac_transfer16} {format %.2f [expr {1e9 * [dict get $found $key]}]}] \
        [format %.3g [dict get $found idd]]
} -result {0.4000 {1.00 0.50 -2.00} -0.00380 0.99720 {3.70 -4.30 -4.30} 8.9e-05}

test terms-signs {an offset and a deviation of the other sign keep it} -body {
    set found [probe::terms [channel_data -0.3e-3 0.0041] $channel_blocks 1]
    list [format %.4f [expr {1e3 * [dict get $found vostia]}]] [format %.5f [dict get $found ratio_deviation]]
} -result {-0.3000 0.00410}

test terms-nominal {nominal devices take the DAC and supply alone} -body {
    lsort [dict keys [probe::terms [channel_data 0.4e-3 0] $channel_blocks 0]]
} -result {dac15 dac16 dac_transfer16 idd}

test terms-codes {code points that do not match their codes are refused} -body {
    set data [channel_data 0 0]
    dict set data code_numbers {14 15 16}
    probe::terms $data $channel_blocks 1
} -returnCodes error -match glob -result {*2 code points for codes 14 15 16}

test terms-region {a transfer that never reaches the NMOS region is refused} -body {
    set data [channel_data 0 0]
    dict set data transfer [lrange [dict get $data transfer] 0 12]
    probe::terms $data $channel_blocks 1
} -returnCodes error -match glob -result {*no output level in the buffer's n region}

# ----------------------------------------------------------------------
# the Verilog-A model through ngspice
# ----------------------------------------------------------------------
# A card of an ideal channel: 4 rf (1 + ratio) per ampere of d times
# the closed-loop share again/(1 + again), and 8 nA a code about 15.5.
# The bench pixels' 1 nS at a column that moves with its current takes
# about 2e-5 of the gain, below the third decimal.
proc ideal_card {name rf ratio again rest args} {
    set found [dict merge [dict create rf $rf ratio $ratio ratio1 0 again $again vostia 0 vosp 0 vospn 0 vosn 0] $args]
    for {set code 0} {$code < 32} {incr code} { dict set found dac$code [expr {8e-9 * ($code - 15.5) + $rest}] }
    return [model::card [file join $::work $name.spice] $found]
}

proc model_result {name rf ratio again rest args} {
    set card [ideal_card $name $rf $ratio $again $rest {*}$args]
    lassign [model::model_sweeps $::work $::header $::no_cells $card] transfer codes
    return [list [format %.3f [model::gain $transfer]] [format %.3f [model::untrimmed $transfer $codes]]]
}

test model-ideal {the ideal card gives 4.0 mV/nA and no offset} -body {
    model_result ideal 500e3 1 1e12 0
} -result {4.000 0.000}

test model-rf {half the Rf gives half the gain} -body {
    lindex [model_result half 250e3 1 1e12 0] 0
} -result 2.000

test model-ratio {a mirror ratio of one half takes the centre's share down} -body {
    lindex [model_result ratio 500e3 0.5 1e12 0] 0
} -result 3.000

test model-loop {an OTA gain of 9 keeps nine tenths} -body {
    lindex [model_result loop 500e3 1 9 0] 0
} -result 3.600

test model-dac {8 nA more from the DAC into SUM reads as -1 nA of offset} -body {
    lindex [model_result dac 500e3 1 1e12 8e-9] 1
} -result -1.000

# With conveyances of 0.5 and 0.75 the channel carries 1.25 of its 2. At
# d = 0 each pixel sinks 200.7 nA, its 1 nS at 0.7 V included, so the
# stages leave 401.4 nA at SUM, which reads as 80.28 nA of d.
test model-conveyance {each stage's conveyance in its own path} -body {
    list [model_result neighbour 500e3 1 1e12 0 convn 0.5 convc 0.75] \
        [model_result centre 500e3 1 1e12 0 convn 0.75 convc 0.5]
} -result {{2.500 -80.281} {2.500 80.281}}

test model-leakage {a stage's leakage reads as offset of its own sign} -body {
    list [lindex [model_result leak_neighbour 500e3 1 1e12 0 ioffn 1e-9] 1] \
        [lindex [model_result leak_centre 500e3 1 1e12 0 ioffc 1e-9] 1]
} -result {1.000 -1.000}

test model-buffer-gain {a buffer gain of one half halves the gain} -body {
    lindex [model_result buffer 500e3 1 1e12 0 gbuf 0.5] 0
} -result 2.000

# The window step raises OUT by 2.4 V. Slewing at 0.08 V/us takes 30 us
# on the rise alone, so only the rise's rate may slow the step. The pole
# at 0.5 MHz keeps the model's DC conductance, a thousandth of the pole's,
# from adding more than 0.008 V/us.
test model-slew {the rising slew rate limits a rising step} -body {
    set times {}
    foreach {name rise fall} {slow_rise 0.08e6 1e9 slow_fall 1e9 0.08e6} {
        model::use_model $work [ideal_card $name 500e3 1 1e12 0 srise $rise sfall $fall bw 0.5e6]
        lappend times [expr {[model::settling $work $header $no_cells settle_$name] > 20}]
    }
    set times
} -result {1 0}

# EN low releases the pins, holds OUT at VSS and draws the card's ipd;
# EN high draws idd, with OUT 2 mV under VREF from the 4 nA that code 16
# puts into SUM. Each run is one operating point with EN from a source
# through the bench's 1 kOhm.
proc model_enable {name level} {
    set card [ideal_card $name 500e3 1 1e12 0 idd 90e-6 ipd 7e-9]
    model::use_model $::work $card
    set deck [join [list "* smoothread model enable" ".include \"$::header\"" \
        [spice::top_text $spice::top] \
        ".include \"[file join $spice::root benches channel.inc]\"" ".include \"[file join $spice::root benches sweep.inc]\"" \
        ".include \"[file join $spice::root benches trim_pins.inc]\"" \
        "vdd  vdd  0  {vdd}" "ven  ensrc  0  [expr {$level ? {{vdd}} : 0}]" "xren  ensrc  en  0  rppd  w=1u  l=4u" \
        "xdut vdd 0 vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8" \
        "+    trim4 trim3 trim2 trim1 trim0 en out smoothread" \
        ".control" "op" "print v(out) i(vdd) i(vctlc)" ".endc" ".end"] \n]
    set log [spice::ngspice $::work $name $deck]
    if {![regexp -line {^v\(out\) = (\S+)} $log -> out] || ![regexp -line {^i\(vdd\) = (\S+)} $log -> supply]} {
        error "model: no operating point in $name"
    }
    return [list [format %.4f $out] [format %.3f [expr {-1e9 * $supply}]]]
}

test model-power-down {EN low holds OUT at VSS and draws ipd, EN high draws idd} -body {
    list [model_enable enable_low 0] [model_enable enable_high 1]
} -result {{0.0000 7.000} {1.4980 90000.000}}

test model-no-netlist {a missing netlist fails} -body {
    model::model_sweeps $work $header [file join $cases no_such_netlist.spice] [ideal_card missing 500e3 1 1e12 0]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
