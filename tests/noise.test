# ----------------------------------------------------------------------
# noise.test  -  white and 1/f fits on known spectra
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] models block_noise.tcl]
set cases [file join $here cases]
set work [file join [file dirname $here] build tests noise]
file mkdir $work
lassign [spice::corner_header $work tt 0] header

proc fit_case {name {terms {white flicker}}} {
    noise::fit [noise::read_spectrum [file join $::cases $name]] $terms
}

# Each within 1 % of its known value
proc near {value known} {
    return [expr {abs($value / $known - 1) < 0.01}]
}

# ----------------------------------------------------------------------
# synthetic spectra
# ----------------------------------------------------------------------
test fit-ascending {2e-24 + 3e-21/f from 1 Hz to 100 kHz} -body {
    set fit [fit_case noise_synthetic.txt]
    list [near [dict get $fit white] 2e-24] [near [dict get $fit flicker] 3e-21] \
        [dict get $fit low] [dict get $fit high] [expr {[dict get $fit deviation] < 1e-6}]
} -result {1 1 1.0 100000.0 1}

test fit-descending {4e-26 + 1.2e-23/f given from 10 kHz down to 10 Hz} -body {
    set fit [fit_case noise_descending.txt]
    list [near [dict get $fit white] 4e-26] [near [dict get $fit flicker] 1.2e-23] \
        [dict get $fit low] [dict get $fit high]
} -result {1 1 10.0 10000.0}

test fit-white {a flat 3.3e-26 has no flicker term} -body {
    set fit [fit_case noise_white.txt]
    list [near [dict get $fit white] 3.3e-26] [expr {abs([dict get $fit flicker]) < 1e-6 * 3.3e-26}]
} -result {1 1}

test fit-flicker {2.5e-28/f has no white term} -body {
    set fit [fit_case noise_flicker.txt]
    list [near [dict get $fit flicker] 2.5e-28] [expr {abs([dict get $fit white]) < 1e-6 * 2.5e-28 / 1e3}]
} -result {1 1}

test fit-flicker-alone {a fit of the 1/f term alone} -body {
    set fit [fit_case noise_flicker.txt flicker]
    list [near [dict get $fit flicker] 2.5e-28] [dict get $fit white]
} -result {1 0.0}

test fit-white-alone-refused {white alone cannot follow a 1/f spectrum} -body {
    fit_case noise_synthetic.txt white
} -returnCodes error -match glob -result {*deviates*}

test fit-negative {1e-24 - 4e-25/f needs a negative flicker term} -body {
    fit_case noise_negative.txt
} -returnCodes error -match glob -result {*negative flicker term*}

test fit-slope {1e-24 + 1e-21/f^0.5 is beyond the bound} -body {
    fit_case noise_slope.txt
} -returnCodes error -match glob -result {*deviates by*more than 10.0 %*}

test deviation-order {the worst point is found in either order} -body {
    set points {{1 1.05} {10 0.90} {100 1.0}}
    list [format %.4f [noise::deviation $points 1.0 0.0]] \
        [format %.4f [noise::deviation [lreverse $points] 1.0 0.0]]
} -result {0.1111 0.1111}

# ----------------------------------------------------------------------
# inputs that must fail
# ----------------------------------------------------------------------
test read-garbled {a garbled line voids the spectrum} -body {
    noise::read_spectrum [file join $cases noise_garbled.txt]
} -returnCodes error -match glob -result {*garbled line*}

test read-missing {a missing file fails} -body {
    noise::read_spectrum [file join $cases noise_no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test blocks-no-netlist {the blocks need their netlist} -body {
    noise::blocks $work $header [file join $cases noise_no_such_netlist.spice]
} -returnCodes error -match glob -result {*cannot read*}

test run-no-source {a fixture on a source that is not there gives no spectrum} -body {
    noise::run $work absent [list ".include \"[file join $cases noise_resistor.spice]\""] \
        {{resistor current vabsent - {white flicker} 1 100e3}}
} -returnCodes error -match glob -result {*no spectrum of resistor*}

test run-level {a fixture off its operating point is never fitted} -body {
    noise::run $work level [list ".include \"[file join $cases noise_resistor.spice]\""] \
        {{resistor current vplain - {white flicker} 1 100e3}} {{resistor abs(i(vplain)) 1e-9 2e-9}}
} -returnCodes error -match glob -result {*abs(i(vplain)) of the resistor fixture is 0*outside 1e-9 to 2e-9}

# ----------------------------------------------------------------------
# ngspice, through the H element
# ----------------------------------------------------------------------
test resistor-thermal {100 kOhm at 27 C gives 4kT/R and no 1/f} -body {
    set found [noise::run $work resistor [list ".include \"[file join $cases noise_resistor.spice]\""] \
        {{resistor current vplain - {white flicker} 1 100e3}}]
    set fit [dict get $found resistor]
    set known [expr {4 * 1.380649e-23 * 300.15 / 100e3}]
    list [near [dict get $fit white] $known] [expr {abs([dict get $fit flicker]) < 1e-6 * $known}] \
        [dict get $fit low] [dict get $fit high]
} -result {1 1 1.0 100000.0}

cleanupTests
