# ----------------------------------------------------------------------
# spice.test  -  snapshots, nodesets and iteration counts
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] lib spice.tcl]
set cases [file join $here cases]

# ----------------------------------------------------------------------
# rawfile state
# ----------------------------------------------------------------------
test state-op {the voltages of an operating point, currents left out} -body {
    set state [spice::state [file join $cases op_snapshot.txt]]
    list [dict size $state] [dict get $state vdd] [dict get $state xdut.xcore.sum] [dict exists $state vdd#branch]
} -result {7 3.300000000000000e+00 1.500000000000000e+00 0}

test state-last-point {a sweep gives its last point, not its first} -body {
    set state [spice::state [file join $cases op_sweep.txt]]
    list [dict get $state vdd] [dict get $state xdut.xcore.sum]
} -result {3.000000000000000e+00 1.400000000000000e+00}

# The sweep's last point is at 3.0 V, so it stands for 3.0 V and not 3.6 V.
test at-supply {a swept snapshot stands only for the supply it reached} -body {
    list [catch {spice::at_supply [file join $cases op_sweep.txt] 3.0}] \
        [catch {spice::at_supply [file join $cases op_sweep.txt] 3.6} message] $message
} -match glob -result {0 1 {*op_sweep.txt is not at 3.6 V}}

test state-short {a rawfile cut short is refused} -body {
    spice::state [file join $cases op_short.txt]
} -returnCodes error -match glob -result {*no whole point*}

test state-nan {a value that is not a number is refused} -body {
    spice::state [file join $cases op_nan.txt]
} -returnCodes error -match glob -result {*garbled value 'nan'*}

test state-not-raw {a file that is not a rawfile is refused} -body {
    spice::state [file join $cases garbled_output.txt]
} -returnCodes error -match glob -result {*not an ASCII rawfile*}

test state-missing {a missing rawfile is refused} -body {
    spice::state [file join $cases no_such.raw]
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------
# nodesets
# ----------------------------------------------------------------------
# The code source, the trim pins and their complements move with the
# code, and internal model nodes have no name that .nodeset takes.
test nodesets-kept {only the nodes that no code sets} -body {
    spice::nodesets $cases op_snapshot.txt
} -result {{.nodeset v(vdd)=3.300000000000000e+00} {.nodeset v(xdut.xcore.sum)=1.500000000000000e+00} {.nodeset v(xdut.xcore.xdac.t10n)=2.000000000000000e-01}}

test nodesets-sweep {a sweep's own variable is no node} -body {
    lsearch -all -inline [spice::nodesets $cases op_sweep.txt] *sweep*
} -result {}

test nodesets-none {no snapshot, no nodesets} -body {
    spice::nodesets $cases no_such.raw
} -result {}

# ----------------------------------------------------------------------
# Newton iteration counts
# ----------------------------------------------------------------------
test count-last {the last count of a run is its total} -setup {
    set spice::iterations 100
    set spice::uncounted 0
} -body {
    list [spice::count [spice::read_file [file join $cases op_iterations.txt]]] $spice::iterations $spice::uncounted
} -result {3137 3237 0}

test count-missing {a run without a count is counted apart, never as zero} -setup {
    set spice::iterations 100
    set spice::uncounted 0
} -body {
    list [spice::count [spice::read_file [file join $cases op_no_iterations.txt]]] $spice::iterations $spice::uncounted
} -result {{} 100 1}

# ----------------------------------------------------------------------
# parallel reduction
# ----------------------------------------------------------------------
# X0, X1 (drain and source the other way round) and X2 merge: 4 um, 4
# fingers, and each junction follows its net, 3 pF and 12 um on a, 6 pF
# and 18 um on b. The tied X3 goes; X4 (another length), X5 (another net)
# and the other subcircuit's X0 stay.
test reduce-merge {parallel fingers merge with their junctions on their own nets} -setup {
    set out [makeDirectory reduce_out]
} -body {
    set counts [spice::reduce [file join $cases reduce_case.spice] [file join $out reduced.spice]]
    set lines [split [spice::read_file [file join $out reduced.spice]] \n]
    list $counts [lsearch -inline -glob $lines {X0 a g b *}] [llength [lsearch -all -regexp $lines {^X[0-9]}]] \
        [llength [lsearch -all -glob $lines {X3 *}]] [lsearch -inline -glob $lines {R1 *}]
} -cleanup {
    removeDirectory reduce_out
} -result {{1 2} {X0 a g b vdd sg13_hv_pmos ad=3e-12 pd=1.2e-05 as=6e-12 ps=1.8e-05 w=4e-06 l=10u pre_layout=0 ng=4} 4 0 {R1 a b 1k}}

test reduce-no-width {a device without a width fails} -body {
    spice::reduce [file join $cases reduce_no_width.spice] [file join [temporaryDirectory] reduced.spice]
} -returnCodes error -match glob -result {*has no width*}

test reduce-garbled {a number that SPICE cannot read fails} -body {
    spice::reduce [file join $cases reduce_garbled.spice] [file join [temporaryDirectory] reduced.spice]
} -returnCodes error -match glob -result {*garbled number '1q'*}

test reduce-missing {a missing netlist fails} -body {
    spice::reduce [file join $cases no_such.spice] [file join [temporaryDirectory] reduced.spice]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
