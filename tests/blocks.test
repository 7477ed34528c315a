# ----------------------------------------------------------------------
# blocks.test  -  block bench measurements on known answers
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] models blocks.tcl]
set cases [file join $here cases]
set work [file join [file dirname $here] build tests blocks]
file delete -force $work
file mkdir $work

proc formatted {format values} {
    return [lmap value $values {format $format $value}]
}

# ----------------------------------------------------------------------
# header and deck
# ----------------------------------------------------------------------
test header-nominal {a mismatch header loses its mismatch sections} -body {
    lassign [blocks::header $work [file join $cases blocks_header_mismatch.spice]] path vdd temp vref
    set text [spice::read_file $path]
    list [string match *_mismatch* $text] [regexp -line {cornerMOShv\.lib mos_ss$} $text] \
        [regexp -line {cornerRES\.lib res_wcs$} $text] $vdd $temp $vref
} -result {0 1 1 3.0 -20 1.5}

test header-condition {a supply and a temperature replace the header's own} -body {
    lassign [blocks::header $work [file join $cases blocks_header_mismatch.spice] 3.6 85] path vdd temp
    set text [spice::read_file $path]
    list [regexp -line {^\.param vdd=3\.6$} $text] [regexp -line {^\.temp 85$} $text] \
        [regexp -line {^\.param vdd=3\.0$} $text] $vdd $temp [file tail $path]
} -result {1 1 0 3.6 85 nominal_3p6_85.spice}

test header-no-lib {a header that loads no model library is refused} -body {
    blocks::header $work [file join $cases blocks_header_no_lib.spice]
} -returnCodes error -match glob -result {*loads no model library}

test header-no-temp {a header without its temperature is refused} -body {
    blocks::header $work [file join $cases blocks_header_no_temp.spice]
} -returnCodes error -match glob -result {*sets no temp}

test header-missing {a missing header fails} -body {
    blocks::header $work [file join $cases blocks_no_such_header.spice]
} -returnCodes error -match glob -result {*cannot read*}

test wire-loads {the top level's wire loads land on the fixture's nets} -body {
    lmap line [blocks::wire_loads {sum tia_sum cin array_cin}] {lrange $line 0 2}
} -result {{cw_sum tia_sum 0} {cw_cin array_cin 0}}

test wire-loads-none {a net without a wire load fails} -body {
    blocks::wire_loads {vref fixture_vref}
} -returnCodes error -match glob -result {*no wire load on vref}

test number-suffixes {SPICE suffixes scale their numbers} -body {
    formatted %.4g [lmap word {1n 2.5meg 40m 1e-6 3p 7} {blocks::number $word}]
} -result {1e-09 2.5e+06 0.04 1e-06 3e-12 7}

test number-garbled {a word that is not a number is refused} -body {
    blocks::number 1x
} -returnCodes error -match glob -result {*not a SPICE number*}

test pixel-conductance {the bench pixel's 1 nS} -body {
    format %.3g [blocks::pixel_conductance]
} -result 1e-09

# ----------------------------------------------------------------------
# file readers
# ----------------------------------------------------------------------
test rows-good {rows keep the sweep value and one value a vector} -body {
    blocks::rows [file join $cases blocks_rows.txt] 3
} -result {{1.0e-06 2.0e+00 3.0e+00} {2.0e-06 2.5e+00 3.5e+00} {3.0e-06 3.0e+00 4.0e+00}}

test rows-scale {a row whose sweep values differ is garbled} -body {
    blocks::rows [file join $cases blocks_scale_mismatch.txt] 3
} -returnCodes error -match glob -result {*garbled*}

test rows-nan {a value that is not a number is garbled} -body {
    blocks::rows [file join $cases blocks_nan.txt] 3
} -returnCodes error -match glob -result {*garbled*}

test rows-short {a row of the wrong width is garbled} -body {
    blocks::rows [file join $cases probe_garbled.txt] 3
} -returnCodes error -match glob -result {*garbled*}

test rows-count {a sweep that stopped early voids the file} -body {
    blocks::rows [file join $cases blocks_rows.txt] 4
} -returnCodes error -match glob -result {*expected 4 rows*}

test rows-missing {a missing file voids the run} -body {
    blocks::rows [file join $cases blocks_no_such_rows.txt] 3
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------
# transimpedance stage
# ----------------------------------------------------------------------
# A stage with out - sum = rf i and sum - vref = vos - out/again.
proc tia_sweep {rf again vostia {sign 1}} {
    set columns {{} {} {} {}}
    for {set k -12} {$k <= 12} {incr k} {
        set current [expr {$k * 0.2e-6}]
        set out [expr {($rf * $current + 1.5 + $vostia) / (1 + $sign / double($again))}]
        lset columns 0 end+1 $current
        lset columns 1 end+1 $out
        lset columns 2 end+1 [expr {$out - $rf * $current}]
        lset columns 3 end+1 1.5
    }
    return $columns
}

test transimpedance-known {Rf, the OTA's gain and its offset come back} -body {
    set found [blocks::transimpedance {*}[tia_sweep 510e3 2e4 0.4e-3] 3.3]
    list [format %.1f [dict get $found rf]] [format %.0f [dict get $found again]] \
        [format %.4f [expr {1e3 * [dict get $found vostia]}]]
} -result {510000.0 20000 0.4000}

test transimpedance-sign {a negative offset keeps its sign} -body {
    format %.4f [expr {1e3 * [dict get [blocks::transimpedance {*}[tia_sweep 450e3 1.2e4 -0.3e-3] 3.3] vostia]}]
} -result -0.3000

test transimpedance-positive-feedback {an OTA whose input follows its output is refused} -body {
    blocks::transimpedance {*}[tia_sweep 510e3 2e4 0 -1] 3.3
} -returnCodes error -match glob -result {*gain is not positive}

# 655 kOhm drives the ends of the sweep to 3.07 V against a 3.0 V supply,
# where the OTA's gain has fallen to 50.
test transimpedance-rails {points beyond the swing stay out of the fits} -body {
    lassign [tia_sweep 655e3 2.7e4 0] currents outputs sums vrefs
    set sums [lmap output $outputs sum $sums {expr {$output > 2.7 ? 1.5 - $output / 50.0 : $sum}}]
    set found [blocks::transimpedance $currents $outputs $sums $vrefs 3.0]
    list [format %.1f [dict get $found rf]] [format %.0f [dict get $found again]]
} -result {655000.0 27000}

test transimpedance-none-inside {a sweep wholly beyond the swing is refused} -body {
    blocks::transimpedance {*}[tia_sweep 5e6 2e4 0] 3.0
} -returnCodes error -match glob -result {*lie inside the swing}

# An integrating OTA, 1/A = j f/gbw, with 1 A leaving SUM:
# out ((1 + 1/A)(1/rf + jw cf) + jw csum/A) = 1 and sum = -out/A.
proc feedback_rows {rf cf csum gbw} {
    set rows {}
    foreach exponent {2 2.5 3 3.5 4 4.5 5 5.5 6 6.5 7 7.5 8} {
        set f [expr {10 ** $exponent}]
        set w [expr {8 * atan(1) * $f}]
        set a [expr {$f / $gbw}]
        set g [expr {1.0 / $rf}]
        set b [expr {$w * $cf}]
        set dr [expr {$g - $a * $b - $w * $csum * $a}]
        set di [expr {$b + $a * $g}]
        set outre [expr {$dr / ($dr * $dr + $di * $di)}]
        set outim [expr {-$di / ($dr * $dr + $di * $di)}]
        lappend rows [list $f $outre $outim [expr {$a * $outim}] [expr {-$a * $outre}]]
    }
    return $rows
}

test feedback-known {Cf, SUM's capacitance and the gain-bandwidth come back} -body {
    set found [blocks::feedback [feedback_rows 500e3 0.5e-12 0.45e-12 13.6e6] 500e3 100e3]
    formatted %.4f [list [expr {1e12 * [dict get $found cf]}] [expr {1e12 * [dict get $found csum_tia]}] \
        [expr {1e-6 * [dict get $found gbw]}]]
} -result {0.5000 0.4500 13.6000}

test feedback-swapped {a larger SUM capacitance than Cf is told apart} -body {
    set found [blocks::feedback [feedback_rows 500e3 0.3e-12 0.9e-12 8e6] 500e3 100e3]
    formatted %.4f [list [expr {1e12 * [dict get $found cf]}] [expr {1e12 * [dict get $found csum_tia]}]]
} -result {0.3000 0.9000}

test feedback-no-crossover {an OTA whose gain never falls through 3 to 30 is refused} -body {
    blocks::feedback [feedback_rows 500e3 0.5e-12 0.45e-12 1e12] 500e3 100e3
} -returnCodes error -match glob -result {*never falls through 3 to 30}

# ----------------------------------------------------------------------
# input stages and array
# ----------------------------------------------------------------------
test conveyance-known {conveyance and leakage of a stage} -body {
    set inputs {50e-9 100e-9 200e-9 350e-9}
    formatted %.4g [blocks::conveyance $inputs [lmap input $inputs {expr {0.99 * $input - 2e-12}}]]
} -result {0.99 -2e-12}

test conveyance-reversed {a stage whose output falls with its input is refused} -body {
    blocks::conveyance {50e-9 100e-9 200e-9} {200e-9 100e-9 50e-9}
} -returnCodes error -match glob -result {*a conveyance of*}

test ratio-law {ratio and slope of the array} -body {
    set diodes {50e-9 100e-9 200e-9 350e-9}
    set outputs [lmap diode $diodes {expr {8 * (1.002 + 0.003 * log($diode / 200e-9)) * $diode}}]
    formatted %.5f [blocks::ratio_law $diodes $outputs]
} -result {1.00200 0.00300}

test ratio-law-dead {a diode without current is refused} -body {
    blocks::ratio_law {0 100e-9} {0 800e-9}
} -returnCodes error -match glob -result {*diode current of 0*}

test column-law {column level and its fall per e-fold} -body {
    set currents {50e-9 100e-9 200e-9 350e-9}
    formatted %.5f [blocks::column_law $currents [lmap current $currents {expr {0.7 - 0.003 * log($current / 200e-9)}}]]
} -result {0.70000 0.00300}

test column-law-rising {a column that rises with its current is refused} -body {
    set currents {50e-9 100e-9 200e-9}
    blocks::column_law $currents [lmap current $currents {expr {0.7 + 0.003 * log($current / 200e-9)}}]
} -returnCodes error -match glob -result {*rises with its current*}

# A one-pole transfer of 8 with its pole at 60 kHz.
test corner-pole {the pole of a current transfer} -body {
    set rows {}
    foreach exponent {2 3 3.5 4 4.5 4.7 4.8 4.9 5 5.5 6} {
        set f [expr {10 ** $exponent}]
        set x [expr {$f / 60e3}]
        lappend rows [list $f [expr {8 / (1 + $x * $x)}] [expr {-8 * $x / (1 + $x * $x)}] 1.0 0.0]
    }
    format %.2g [blocks::corner $rows]
} -result 6e+04

test capacitance-known {a port that draws -jwC at 1 V} -body {
    format %.4g [blocks::capacitance [expr {-8 * atan(1) * 1e6 * 16.8e-15}] 1e6]
} -result 1.68e-14

test capacitance-sign {a port that gives current back is refused} -body {
    blocks::capacitance 1e-7 1e6
} -returnCodes error -match glob -result {*port capacitance*}

# ----------------------------------------------------------------------
# buffer
# ----------------------------------------------------------------------
# OUT = gbuf in - vos of a region with sharp edges at 1.1 and 1.9 V.
proc buffer_sweep {gbuf vosp vospn vosn} {
    set levels {}
    set outputs {}
    for {set k 5} {$k <= 160} {incr k} {
        set level [expr {$k * 0.02}]
        set vos [expr {$level < 1.1 ? $vosp : ($level > 1.9 ? $vosn : $vospn)}]
        lappend levels $level
        lappend outputs [expr {$gbuf * $level - $vos}]
    }
    return [list $levels $outputs]
}

test buffer-known {gain and the offset of each pair region} -body {
    set found [blocks::buffer_transfer {*}[buffer_sweep 0.9995 1e-4 5e-5 -2e-4] 1.1 1.9 3.3]
    list [format %.5f [dict get $found gbuf]] \
        [formatted %.2f [lmap key {vosp vospn vosn} {expr {1e4 * [dict get $found $key]}}]] \
        [dict get $found vband]
} -result {0.99950 {1.00 0.50 -2.00} 0.005}

test buffer-region-missing {a sweep that never reaches the NMOS region is refused} -body {
    lassign [buffer_sweep 1.0 0 0 0] levels outputs
    blocks::buffer_transfer [lrange $levels 0 80] [lrange $outputs 0 80] 1.1 1.9 3.3
} -returnCodes error -match glob -result {*no level in the buffer's n region}

# OUT through the model's soft clip at 50 mV and VDD - 30 mV, 10 mV wide.
proc clipped_sweep {low high width} {
    set levels {}
    set outputs {}
    for {set k -20} {$k <= 680} {incr k} {
        set y [expr {$k * 0.005}]
        lappend levels $y
        lappend outputs [expr {$y - $width * log(1 + exp(($y - $high) / $width))
            + $width * log(1 + exp(($low - $y) / $width))}]
    }
    return [list $levels $outputs]
}

test swing-known {clip edges and corner widths of the buffer} -body {
    set found [dict create gbuf 1.0 vosp 0.0 vosn 0.0]
    set swing [blocks::swing {*}[clipped_sweep 0.05 3.27 0.01] $found 3.3]
    formatted %.3f [lmap key {vlow vhigh clow chigh} {dict get $swing $key}]
} -result {0.050 0.030 0.010 0.010}

test swing-never {a sweep that never clips is refused} -body {
    lassign [buffer_sweep 1.0 0 0 0] levels outputs
    blocks::swing $levels $outputs [dict create gbuf 1.0 vosp 0.0 vosn 0.0] 3.3
} -returnCodes error -match glob -result {*never leaves its line*}

# A step rising at 1 us and falling at 4 us, the rise in two slopes.
proc step_rows {first second fall} {
    set rows {{0 0.3} {1e-6 0.3}}
    set t 1e-6
    set v 0.3
    foreach slope [list $first $second] {
        set t [expr {$t + 0.6 / $slope}]
        set v [expr {$v + 0.6}]
        lappend rows [list $t $v]
    }
    set t [expr {$t + 1.2 / $second}]
    lappend rows [list $t 2.7] {4e-6 2.7} [list [expr {4e-6 + 2.4 / $fall}] 0.3] {6e-6 0.3}
    return $rows
}

test slews-order {the steepest rise is found in either order} -body {
    list [formatted %.3g [blocks::slews [step_rows 2e6 5e6 3e6] 1e-6 4e-6]] \
        [formatted %.3g [blocks::slews [step_rows 5e6 2e6 3e6] 1e-6 4e-6]]
} -result {{5e+06 3e+06} {5e+06 3e+06}}

test slews-no-fall {a step that never falls is refused} -body {
    blocks::slews {{0 0.3} {1e-6 0.3} {2e-6 2.7} {5e-6 2.7}} 1e-6 4e-6
} -returnCodes error -match glob -result {*no slew in both directions}

test slews-time {a trace whose time does not advance is refused} -body {
    blocks::slews {{0 0.3} {1e-6 0.3} {1e-6 2.7}} 1e-6 4e-6
} -returnCodes error -match glob -result {*time does not advance*}

# ----------------------------------------------------------------------
# the predicted gain
# ----------------------------------------------------------------------
proc share_blocks {args} {
    return [dict merge [dict create rf 550e3 convn 0.99 convc 0.98 ioffc 0 ratio 1.01 ratio1 0 again 99 \
        gbuf 1.0 vosp 0 vospn 0 vosn 0 vthn 1.0 vthp 2.0 vband 0.05 vpix 0.7 vslope 0] $args]
}

# 4e-6 rf (convn + convc ratio) again/(1 + again) mV/nA, which is
# 2.2 x 1.9798 x 0.99.
test shares-known {each block's factor and their product} -body {
    set shares [blocks::shares [share_blocks] 1.5]
    list [formatted %.8f [lmap key {columns rf conveyance mirror ota_loop buffer} {dict get $shares $key}]] \
        [format %.6f [dict get $shares gain]]
} -result {{1.00000000 1.10000000 0.98500000 1.00497462 0.99000000 1.00000000} 4.312004}

# The two output levels sit 0.970 V either side of VREF, in the PMOS and
# NMOS regions 9.4 handover widths from their edges, so the offsets add
# 1.9998 mV over 1.9404 V.
test shares-buffer {the buffer's chord gain carries its region offsets with their signs} -body {
    set up [dict get [blocks::shares [share_blocks gbuf 0.999 vosp 1e-3 vosn -1e-3] 1.5] buffer]
    set down [dict get [blocks::shares [share_blocks gbuf 0.999 vosp -1e-3 vosn 1e-3] 1.5] buffer]
    formatted %.7f [list $up $down]
} -result {1.0000306 0.9979694}

# 1 nS against 3 mV per e-fold moves each pixel by 1 nS x 3 mV x
# ln(313.2/88.2) over 225 nA.
test shares-columns {the bench pixels' share} -body {
    format %.8f [dict get [blocks::shares [share_blocks vslope 0.003] 1.5] columns]
} -result 0.99998310

cleanupTests
