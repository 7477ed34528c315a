# ----------------------------------------------------------------------
# trim.test  -  three-point trim on known answers
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] trim trim.tcl]
set cases [file join $here cases]

# ----------------------------------------------------------------------
# arithmetic on synthetic tables
# ----------------------------------------------------------------------
# Outputs of an ideal 4 mV/nA channel with an offset at each point.
proc outputs {offsets} {
    lmap d $::trim::points offset $offsets {expr {1.5 + 4e-3 * ($d + $offset)}}
}

test gain-exact {the fitted gain of an ideal channel is 4 mV/nA} -body {
    format %.9f [trim::gain [outputs {0.7 0.7 0.7}]]
} -result 0.004000000

test gain-negative {a channel whose output falls with d is refused} -body {
    trim::gain {2.4 1.5 0.6}
} -returnCodes error -match glob -result {*not positive*}

test offsets-sign {offsets keep their sign at every point} -body {
    lmap value [trim::offsets [outputs {-2.5 -2.5 -2.5}]] {format %.6f $value}
} -result {-2.500000 -2.500000 -2.500000}

# A table of codes for a channel with an offset that differs between
# the low and the high point. The DAC adds (code - 15.5) nA.
proc table {offsets} {
    set table [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set table $code [outputs [lmap offset $offsets {expr {$offset + $code - 15.5}}]]
    }
    return $table
}

test worst-order {the worst offset keeps its sign in either order} -body {
    list [trim::worst {1.0 -3.0 2.0}] [trim::worst {2.0 -3.0 1.0}] [trim::worst {-1.0 3.0 -2.0}]
} -result {-3.0 -3.0 3.0}

# The fit takes the unequal end offsets as gain, so the middle point
# decides: 0.6 nA above the ends, at 450/449.4 and at 450/450.6 of unity.
test choose-low-worse {larger offset at the low point} -body {
    lassign [trim::choose [table {3.5 2.9 2.9}]] code residual
    list $code [format %.4f $residual]
} -result {12 -0.6008}

test choose-high-worse {larger offset at the high point} -body {
    lassign [trim::choose [table {2.9 2.9 3.5}]] code residual
    list $code [format %.4f $residual]
} -result {12 -0.5992}

test choose-negative {a negative offset picks a code above mid-scale} -body {
    lassign [trim::choose [table {-4.6 -4.6 -4.6}]] code residual
    list $code [format %.4f $residual]
} -result {20 -0.1000}

test dac-steps {an ideal DAC has 1 nA steps and a carry of one LSB} -body {
    lmap value [trim::dac_steps [table {0 0 0}]] {format %.4f $value}
} -result {1.0000 1.0000 1.0000}

test predict-code {the predicted code of a +3.3 nA offset is 12, and of -4.6 nA is 20} -body {
    list [trim::predict [table {3.3 3.3 3.3}]] [trim::predict [table {-4.6 -4.6 -4.6}]]
} -result {12 20}

test dac-carry {0.3 nA more at the 15 to 16 carry: 1.3 nA over an LSB of 16.3/16 nA} -body {
    set table [table {0 0 0}]
    for {set code 16} {$code < 32} {incr code} {
        dict set table $code [outputs [lrepeat 3 [expr {$code - 15.5 + 0.3}]]]
    }
    lmap value [lrange [trim::dac_steps $table] 1 2] {format %.4f $value}
} -result {1.2761 1.2761}

test dac-reversed {a DAC that lowers the offset with the code is refused} -body {
    set table [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set table $code [outputs [lrepeat 3 [expr {15.5 - $code}]]]
    }
    trim::dac_steps $table
} -returnCodes error -match glob -result {*wrong way*}

# ----------------------------------------------------------------------
# input checks
# ----------------------------------------------------------------------
test values-garbled {a garbled ngspice value voids the run} -body {
    spice::values [file join $cases garbled_output.txt] 3
} -returnCodes error -match glob -result {*garbled*}

test values-nan {a value that is not a number voids the run} -body {
    spice::values [file join $cases nan_output.txt] 3
} -returnCodes error -match glob -result {*garbled*}

test values-short {a missing value voids the run} -body {
    spice::values [file join $cases short_output.txt] 3
} -returnCodes error -match glob -result {*expected 3*}

# A sweep that ngspice aborted part way leaves a short file, which must count
# as unwritten so that its unit runs again.
test written-short {a file short of its count is not written} -body {
    list [spice::written $cases short_output.txt 3] [spice::written $cases short_output.txt 2] \
        [spice::written $cases short_output.txt]
} -result {0 1 1}

test written-missing {a missing file is not written, whatever its count} -body {
    list [spice::written $cases no_such_output.txt] [spice::written $cases no_such_output.txt 3]
} -result {0 0}

test written-pairs {each file is held to its own count} -body {
    list [spice::written $cases {short_output.txt short_output.txt} {2 3}] \
        [spice::written $cases {short_output.txt short_output.txt} {3 2}] \
        [spice::written $cases {short_output.txt short_output.txt} {2 2}]
} -result {0 0 1}

# What a script prints to stdout, caught by a stand-in puts; writes to
# files and to stderr go through
proc printed_by {script} {
    rename ::puts ::puts_saved
    set ::printed_text ""
    proc ::puts {args} {
        set words [lsearch -all -inline -not -exact $args -nonewline]
        if {[llength $words] == 2 && [lindex $words 0] ne "stdout"} { return [::puts_saved {*}$args] }
        append ::printed_text [lindex $args end] \n
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::puts_saved ::puts
    }
    return $::printed_text
}

# The untrimmed row is a sigma over samples, so its sign must survive.
test report-untrimmed-signed {the untrimmed offset is printed with its sign} -body {
    set found [dict create code 20 residual -0.1 lsb 1.0 step_largest 1.02 step_carry 0.98 untrimmed -4.6]
    set kept [dict create held {{3.3 27 -0.1}} flat {{200 -0.1}}]
    set printed [list]
    foreach line [split [printed_by {trim::report $found $kept}] \n] {
        if {[regexp {^offset_(un)?trimmed_na = (\S+)$} $line -> un value]} { lappend printed $value }
    }
    set printed
} -result {-4.6000 0.1000}

test values-missing {a missing output file voids the run} -body {
    spice::values [file join $cases no_such_output.txt] 3
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------
# whole search through ngspice on synthetic channels
# ----------------------------------------------------------------------
set work [file join [file dirname $here] build tests trim]
file mkdir $work
set spice::top ""
lassign [spice::corner_header $work tt 0] header

test search-positive {an offset of +3.3 nA trims to code 12} -body {
    set found [trim::search $work $header [file join $cases offset_positive.spice]]
    list [dict get $found code] [format %.3f [dict get $found residual]] [format %.3f [dict get $found untrimmed]]
} -result {12 -0.200 3.300}

test search-negative {an offset of -4.6 nA trims to code 20} -body {
    set found [trim::search $work $header [file join $cases offset_negative.spice]]
    list [dict get $found code] [format %.3f [dict get $found residual]]
} -result {20 -0.100}

test search-handover {a handover step moves the code from 15 to 14} -body {
    set found [trim::search $work $header [file join $cases handover_step.spice]]
    list [dict get $found code] [format %.3f [dict get $found residual]]
} -result {14 -0.599}

test hold-flat {the held offset and the flat field of a trimmed ideal channel} -body {
    set kept [trim::hold $work $header [file join $cases offset_positive.spice] 12 3.3 27]
    list [llength [dict get $kept held]] [format %.3f [lindex [dict get $kept held] 0 2]] \
        [format %.3f [trim::worst [lmap entry [dict get $kept flat] {lindex $entry 1}]]]
} -result {9 -0.200 -0.200}

# The outputs at d = -225, 0 and +225 nA come from the far end of the low
# half sweep and both ends of the high one.
test three-values {the three points of the two half sweeps, in order} -body {
    trim::three_values $cases trim_
} -result {0.6200000000e+00 1.5000000000e+00 2.4300000000e+00}

test three-values-missing {a missing half sweep voids the run} -body {
    trim::three_values $cases trim_half_
} -returnCodes error -match glob -result {*cannot read*}

test search-no-netlist {a missing netlist fails} -body {
    trim::search $work $header [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*cannot read*}

test search-broken {a netlist that ngspice cannot read fails} -body {
    trim::search $work $header [file join $cases broken_channel.spice]
} -returnCodes error -match glob -result {spice: *}

# ----------------------------------------------------------------------
# operator runs on synthetic channels
# ----------------------------------------------------------------------
set out [file join $work operator]
file delete -force $out

# Printed lines, less the last one that names the result file
proc operator_lines {args} {
    set printed [printed_by [list apply {{arguments} {set ::operator_status [trim::operator {*}$arguments]}} $args]]
    return [lrange [split [string trimright $printed \n] \n] 0 end-1]
}

test operator-trim {make trim prints and writes the code, residuals, gain and verdict} -body {
    set lines [operator_lines trim tt 0 [file join $cases offset_positive.spice] $out]
    list $::operator_status [lrange $lines 1 end] \
        [expr {[spice::read_file [file join $out tt-seed0.code]] eq "[join $lines \n]\n"}]
} -result {0 {{code 12} {residual at d = -225 nA   -0.2000 nA} {residual at d =    0 nA   -0.2000 nA} {residual at d = +225 nA   -0.2000 nA} {fitted gain  4.0000 mV/nA} {verdict PASS: worst residual 0.2000 nA, at most 2 nA}} 1}

test operator-verify {make verify-trim holds the code and prints the flat field} -body {
    set lines [operator_lines verify tt 0 [file join $cases offset_positive.spice] $out]
    list $::operator_status [llength [lsearch -all $lines {held *offset  -0.2000 nA}]] \
        [lsearch -inline $lines {fitted gain*}] [lsearch -inline $lines {flat field*}] [lindex $lines end] \
        [file exists [file join $out tt-seed0.verify]]
} -result {0 9 {fitted gain  4.0000 mV/nA} {flat field 0.2000 nA at 3.3 V, 27 C} {verdict PASS: worst held offset 0.2000 nA, at most 2 nA} 1}

test operator-negative {an offset of -4.6 nA trims to code 20 with -0.1 nA left} -body {
    set lines [operator_lines trim tt 1 [file join $cases offset_negative.spice] $out]
    lrange $lines 1 2
} -result {{code 20} {residual at d = -225 nA   -0.1000 nA}}

# The handover step lifts the high point by 1 nA, so the fit takes it as
# 451/450 of gain: -0.6 nA at d = 0, -0.0998 nA at both ends.
test operator-handover {unequal residuals keep their points} -body {
    set lines [operator_lines trim tt 2 [file join $cases handover_step.spice] $out]
    lrange $lines 1 4
} -result {{code 14} {residual at d = -225 nA   -0.0998 nA} {residual at d =    0 nA   -0.5987 nA} {residual at d = +225 nA   -0.0998 nA}}

test operator-fail-verdict {an offset beyond the DAC's range fails the verdict} -body {
    set lines [operator_lines trim tt 3 [file join $cases trim_offset_large.spice] $out]
    list $::operator_status [lindex $lines 1] [lindex $lines end]
} -result {1 {code 0} {verdict FAIL: worst residual 24.5000 nA, at most 2 nA}}

test operator-unknown-corner {an unknown corner fails and writes nothing} -body {
    trim::operator trim xx 0 [file join $cases offset_positive.spice] $out
} -returnCodes error -match glob -result {trim: unknown corner 'xx'*}

test operator-no-netlist {a missing netlist fails and leaves no result} -setup {
    close [open [file join $out tt-seed4.code] w]
} -body {
    list [catch {trim::operator trim tt 4 [file join $cases no_such_netlist.spice] $out} message] \
        [string match {trim: cannot read the netlist */no_such_netlist.spice} $message] \
        [glob -nocomplain -directory $out tt-seed4.code*]
} -result {1 1 {}}

# A stand-in ngspice that garbles one value of every half sweep it writes
proc garbling_ngspice {dir name text} {
    set log [spice::ngspice_saved $dir $name $text]
    foreach file [glob -nocomplain -directory $dir *high.txt] {
        file copy -force [file join $::cases trim_half_garbled.txt] $file
    }
    return $log
}

foreach command {trim verify} seed {5 0} {
    test operator-garbled-$command "garbled ngspice output fails make $command and leaves no result" -setup {
        rename spice::ngspice spice::ngspice_saved
        interp alias {} spice::ngspice {} garbling_ngspice
    } -body {
        set result [file join $out tt-seed$seed.[expr {$command eq "trim" ? "code" : "verify"}]]
        list [catch {printed_by {trim::operator $command tt $seed [file join $cases offset_positive.spice] $out}} message] \
            [string match {*garbled line*} $message] [glob -nocomplain $result $result.partial]
    } -cleanup {
        interp alias {} spice::ngspice {}
        rename spice::ngspice_saved spice::ngspice
    } -result {1 1 {}}
}

foreach {name record message} {
    range trim_code_range.code {*code 40 in * is outside 0 to 31}
    word  trim_code_word.code  {*code 'twelve' in * is not a whole number}
} {
    test operator-code-$name "a record read back with a bad code fails verify" -setup {
        file copy -force [file join $cases $record] [file join $out tt-seed7.code]
        close [open [file join $out tt-seed7.verify] w]
    } -body {
        list [catch {trim::operator verify tt 7 [file join $cases offset_positive.spice] $out} text] \
            [string match $message $text] [file exists [file join $out tt-seed7.verify]]
    } -result {1 1 0}
}

test operator-two-netlists {a whole netlist and a cells netlist together are refused} -body {
    trim::operator trim tt 9 [file join $cases offset_positive.spice] $out [file join $cases offset_negative.spice]
} -returnCodes error -result {trim: give --netlist or --cells, not both}

test operator-no-record {verify without a trim record fails} -body {
    trim::operator verify tt 8 [file join $cases offset_positive.spice] $out
} -returnCodes error -match glob -result {trim: no trim record *tt-seed8.code; run make trim first}

test main-seed {a seed that is not a whole number is refused} -body {
    trim::main {trim --corner tt --seed -1}
} -returnCodes error -result {trim: --seed takes a whole number}

test main-option {an unknown option is refused} -body {
    trim::main {trim --corners tt}
} -returnCodes error -result {trim: unknown option --corners}

cleanupTests
