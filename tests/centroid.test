# ----------------------------------------------------------------------
# centroid.test  -  array centroid bench on drawn placements
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases]
set work   [file join $root build tests centroid]
set script [file join $root layout centroid.py]
file delete -force $work
file mkdir $work

# test arrays
set placements [lsort [glob [file join $cases centroid_*.txt]]]
set drawn [catch {
    exec klayout -zz -r [file join $cases centroid_draw.py] -rd folder=$work -rd placements=[join $placements] 2>@1
} drawing]

# Runs the bench on a GDS and returns its exit status, its figures as a
# dict and its standard error.
proc centroid_bench {gds {netlist {}}} {
    set errors [file join $::work stderr.txt]
    set extra [expr {$netlist eq "" ? {} : [list -rd netlist=$netlist]}]
    set status [catch {exec klayout -zz -r $::script -rd gds=$gds {*}$extra 2> $errors} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} [string trim $line] -> key value]} { lappend figures $key $value }
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $status $figures $message]
}

proc run_placement {name} { centroid_bench [file join $::work $name.gds] }

# Returns 1 for each figure within tolerance of its known answer, then
# the three counts.
proc judge {name dx dy offset {tolerance 0.005}} {
    lassign [run_placement $name] status figures message
    if {$status} { error "bench failed: $message" }
    set verdict {}
    foreach {key expected} [list centroid_dx_um $dx centroid_dy_um $dy centroid_offset_um $offset] {
        lappend verdict [expr {abs([dict get $figures $key] - $expected) < $tolerance}]
    }
    foreach key {output_units diode_units segments_per_unit} { lappend verdict [dict get $figures $key] }
    return $verdict
}

# ----------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------
test centroid-draw {every placement is drawn} -body {
    list $drawn [llength [glob -nocomplain [file join $work centroid_*.gds]]] [llength $placements]
} -result {0 7 7}

test centroid-centre {the diode in the centre has no offset} -body {
    judge centroid_centre 0 0 0
} -result {1 1 1 8 1 3}

# 40 um x 16 um pitch, dx = 45 um > dy = 18 um
test centroid-corner {a corner diode is 9/8 of a pitch off, the worst in x} -body {
    judge centroid_corner 45 18 45
} -result {1 1 1 8 1 3}

# 36 um x 40 um pitch, dx = 40.5 um < dy = 45 um
test centroid-tall {a tall pitch makes the worst in y} -body {
    judge centroid_tall 40.5 45 45
} -result {1 1 1 8 1 3}

test centroid-weighted {a unit of twice the gate area weighs twice} -body {
    judge centroid_weighted 4.4444 1.9556 4.4444
} -result {1 1 1 8 1 3}

# ----------------------------------------------------------------------
# inputs that must fail
# ----------------------------------------------------------------------
test centroid-missing {a missing GDS fails with no figure} -body {
    lassign [centroid_bench [file join $work no_such_array.gds]] status figures message
    list $status $figures [string match {*cannot read*} $message]
} -result {1 {} 1}

test centroid-garbled {a file that is not GDS fails with no figure} -body {
    set garbled [file join $work garbled.gds]
    set channel [open $garbled w]
    puts $channel "this is not a stream file"
    close $channel
    lassign [centroid_bench $garbled] status figures message
    list $status $figures [string match {*cannot read*} $message]
} -result {1 {} 1}

test centroid-no-label {an array without the in label fails} -body {
    lassign [run_placement centroid_no_in] status figures message
    list $status $figures [string match {*no label in *} $message]
} -result {1 {} 1}

test centroid-two-diodes {an output drained onto in makes two diodes and fails} -body {
    lassign [run_placement centroid_two_diodes] status figures message
    list $status $figures [string match {*7 output units and 2 diode units*} $message]
} -result {1 {} 1}

test centroid-short-unit {a unit of two segments fails} -body {
    lassign [run_placement centroid_short_unit] status figures message
    list $status $figures [string match {*of 2/3 segments*} $message]
} -result {1 {} 1}

# ----------------------------------------------------------------------
# cross-check against the signed-off netlist
# ----------------------------------------------------------------------
test centroid-netlist {a netlist with the drawn devices passes} -body {
    lassign [centroid_bench [file join $work centroid_centre.gds] [file join $cases centroid_case.spice]] status figures
    list $status [dict get $figures centroid_offset_um]
} -result {0 0.0000}

test centroid-netlist-short {a netlist one segment short fails} -body {
    lassign [centroid_bench [file join $work centroid_centre.gds] [file join $cases centroid_case_short.spice]] status figures message
    list $status $figures [string match {*27 devices gated on in and the netlist 26*} $message]
} -result {1 {} 1}

test centroid-netlist-missing {a missing netlist fails} -body {
    lassign [centroid_bench [file join $work centroid_centre.gds] [file join $work no_such.spice]] status figures message
    list $status $figures [string match {*cannot read the netlist*} $message]
} -result {1 {} 1}

cleanupTests
