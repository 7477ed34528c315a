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

test number-suffixes {SPICE suffixes scale their numbers} -body {
    lmap word {1n 2.5meg 40m 1e-6 3p} {format %.4g [probe::number $word]}
} -result {1e-09 2.5e+06 0.04 1e-06 3e-12}

test number-garbled {a word that is not a number is refused} -body {
    probe::number 1x
} -returnCodes error -match glob -result {*not a SPICE number*}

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

test slew-behind {OUT behind its input gives the buffer's slew} -body {
    list [format %.3g [model::slew 2e6 8e6]] [format %.3g [model::slew 8e6 8.5e6]]
} -result {2e+06 8.5e+06}

test slew-none {a step with no rise is refused} -body {
    model::slew 0 5e6
} -returnCodes error -match glob -result {*no rising slope*}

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

test untrimmed-short {a short code sweep is refused} -body {
    lassign [ideal_sweeps 0 4.0] transfer codes
    model::untrimmed $transfer [lrange $codes 0 30]
} -returnCodes error -match glob -result {*code sweep of 31*}

# ----------------------------------------------------------------------
# parameters from a synthetic probe
# ----------------------------------------------------------------------
# Rows of an ideal channel: Rf, a mirror ratio with a slope, a DAC step of
# 8 nA about code 15.5 plus a rest, an OTA gain and offset, buffer offsets
# by region, and a clip at 0.1 and 3.2 V with 10 mV corners. The mirror's
# slope bends the overdriven line by about a millivolt, so the clip edges
# are held to 10 mV.
proc synthetic_rows {} {
    set rf 510e3; set ratio 1.004; set ratio1 0.002; set rest 1.5e-9; set gain 2e4; set vos 0.4e-3
    set rows [dict create]
    foreach name {transfer levels codes swing} { dict set rows $name {} }
    foreach {name count start step mean code} {
        transfer 25 -0.3 0.025 0.2 16  levels 7 0.05 0.05 0 16  codes 32 0 1 0.2 -1  swing 241 -0.6 0.005 0.35 16
    } {
        for {set index 0} {$index < $count} {incr index} {
            set value [expr {$start + $step * $index}]
            set d 0.0; set m $mean; set c $code
            switch -- $name {
                transfer - swing { set d $value }
                levels { set m $value }
                codes { set c $index }
            }
            set neighbours [expr {8e-6 * ($m + $d / 2)}]
            set centre [expr {1e-6 * ($m - $d / 2)}]
            set mirror [expr {8 * ($ratio + $ratio1 * log($centre / 200e-9)) * $centre}]
            set dac [expr {8e-9 * ($c - 15.5) + $rest}]
            set across [expr {$rf * ($neighbours - $mirror - $dac)}]
            set tiaout [expr {(1.5 + $vos + $across) / (1 + 1.0 / $gain)}]
            set sum [expr {$tiaout - $across}]
            set offset [expr {$tiaout < 1.078 ? 1e-4 : ($tiaout > 1.944 ? -2e-4 : 0.5e-4)}]
            set out [expr {$tiaout - $offset}]
            set out [expr {$out - 0.01 * log(1 + exp(($out - 3.2) / 0.01)) + 0.01 * log(1 + exp((0.1 - $out) / 0.01))}]
            set cin [expr {3.3 - 1.0 - 0.4 * sqrt($centre / 200e-9)}]
            set pixc [expr {0.7 - 0.003 * log($centre / 200e-9)}]
            dict lappend rows $name [list $out $tiaout $sum 1.5 $cin $pixc 1.078 1.944 89e-6 $neighbours $centre]
        }
    }
    return $rows
}

test parameters-synthetic {the probe's fits recover a known channel} -body {
    set found [probe::parameters [synthetic_rows] 3.3]
    list [format %.1f [dict get $found rf]] [format %.5f [dict get $found ratio]] \
        [format %.5f [dict get $found ratio1]] [format %.3f [expr {1e9 * [dict get $found dac16]}]] \
        [format %.3f [expr {1e9 * ([dict get $found dac31] - [dict get $found dac0]) / 31}]] \
        [format %.0f [dict get $found again]] [format %.4f [expr {1e3 * [dict get $found vostia]}]] \
        [format %.2f [dict get $found alpha]] [format %.4f [dict get $found vslope]] \
        [lmap key {vosp vospn vosn} {format %.2f [expr {1e4 * [dict get $found $key]}]}] \
        [format %.2f [dict get $found vlow]] [format %.2f [expr {3.3 - [dict get $found vhigh]}]]
} -result {510000.0 1.00400 0.00200 5.500 8.000 20000 0.4000 0.50 0.0030 {1.00 0.50 -2.00} 0.10 3.20}

# ----------------------------------------------------------------------
# the Verilog-A model through ngspice
# ----------------------------------------------------------------------
# A card of an ideal channel: 4 rf (1 + ratio) per ampere of d times
# the closed-loop share again/(1 + again), and 8 nA a code about 15.5.
# The bench pixels' 1 nS at a column that moves with its current takes
# about 2e-5 of the gain, below the third decimal.
proc ideal_card {name rf ratio again rest} {
    set found [dict create rf $rf ratio $ratio ratio1 0 again $again vostia 0 vosp 0 vospn 0 vosn 0]
    for {set code 0} {$code < 32} {incr code} { dict set found dac$code [expr {8e-9 * ($code - 15.5) + $rest}] }
    return [model::card [file join $::work $name.spice] $found]
}

proc model_result {name rf ratio again rest} {
    set card [ideal_card $name $rf $ratio $again $rest]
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

test model-no-netlist {a missing netlist fails} -body {
    model::model_sweeps $work $header [file join $cases no_such_netlist.spice] [ideal_card missing 500e3 1 1e12 0]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
