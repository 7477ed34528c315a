# ----------------------------------------------------------------------
# dac_centroid.test  -  DAC bit centroid bench on drawn matrices
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases]
set work   [file join $root build tests dac_centroid]
set script [file join $root layout dac_centroid.py]
file delete -force $work
file mkdir $work

# test matrices
set matrices [lsort [glob [file join $cases dac_centroid_*.txt]]]
set drawn [catch {
    exec klayout -zz -r [file join $cases dac_centroid_draw.py] -rd folder=$work -rd matrices=[join $matrices] 2>@1
} drawing]

# Runs the bench on a GDS and returns its exit status, its figures as a
# dict and its standard error.
proc dac_bench {gds {netlist {}}} {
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

# Returns 1 for each figure within tolerance of its known answer.
proc judge {name answers {tolerance 0.005}} {
    lassign [dac_bench [file join $::work $name.gds]] status figures message
    if {$status} { error "bench failed: $message" }
    set verdict {}
    foreach {key expected} $answers {
        lappend verdict [expr {abs([dict get $figures $key] - $expected) < $tolerance}]
    }
    return [list {*}$verdict [dict get $figures units]]
}

# ----------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------
test dac-centroid-draw {every matrix is drawn} -body {
    list $drawn [llength [glob -nocomplain [file join $work dac_centroid_*.gds]]] [llength $matrices]
} -result {0 7 7}

test dac-centroid-centre {point-symmetric bits have no offset} -body {
    judge dac_centroid_centre {centroid_offset_um 0 bit0_dx_um 0 bit4_dy_um 0}
} -result {1 1 1 31}

# The bit 1 units share their drain net as in the DAC, and a trim
# inverter's PMOS runs from vdd to a net that an NMOS gated on its pin
# touches; neither may join or make a unit.
test dac-centroid-circuit {shared drains and trim inverters leave 31 units} -body {
    judge dac_centroid_circuit {centroid_offset_um 0 bit1_dy_um 0 bit0_dx_um 0}
} -result {1 1 1 31}

# 12 um pitch: bit 3 moves 12/8 um and bit 4 12/16 um, both in x
test dac-centroid-swap-x {a bit 4 unit swapped with a bit 3 unit along x} -body {
    judge dac_centroid_swap_x {centroid_offset_um 1.5 bit3_dx_um 1.5 bit4_dx_um 0.75 bit3_dy_um 0}
} -result {1 1 1 1 31}

# 14 um pitch: bit 3 moves 14/8 um and bit 4 14/16 um, both in y
test dac-centroid-swap-y {a bit 4 unit swapped with a bit 3 unit along y} -body {
    judge dac_centroid_swap_y {centroid_offset_um 1.75 bit3_dy_um 1.75 bit4_dy_um 0.875 bit3_dx_um 0}
} -result {1 1 1 1 31}

# The centre of all units moves by 1/31 of bit 0's step, so bit 0 lies
# 30/31 of (12, 14) um from it and every other bit 1/31.
test dac-centroid-bit0 {bit 0 off the centre is the worst bit, in y} -body {
    judge dac_centroid_bit0 {centroid_offset_um 13.5484 bit0_dx_um 11.6129 bit0_dy_um 13.5484 bit4_dx_um 0.3871}
} -result {1 1 1 1 31}

# ----------------------------------------------------------------------
# inputs that must fail
# ----------------------------------------------------------------------
test dac-centroid-missing {a missing GDS fails with no figure} -body {
    lassign [dac_bench [file join $work no_such_matrix.gds]] status figures message
    list $status $figures [string match {*cannot read*} $message]
} -result {1 {} 1}

test dac-centroid-garbled {a file that is not GDS fails with no figure} -body {
    set garbled [file join $work garbled.gds]
    set channel [open $garbled w]
    puts $channel "this is not a stream file"
    close $channel
    lassign [dac_bench $garbled] status figures message
    list $status $figures [string match {*cannot read*} $message]
} -result {1 {} 1}

test dac-centroid-no-label {a matrix without the t2 label fails} -body {
    lassign [dac_bench [file join $work dac_centroid_no_t2.gds]] status figures message
    list $status $figures [string match {*no label t2 *} $message]
} -result {1 {} 1}

test dac-centroid-short-unit {a unit of four segments fails} -body {
    lassign [dac_bench [file join $work dac_centroid_short_unit.gds]] status figures message
    list $status $figures [string match {*bit 4 has 16 units of 4/5 segments*} $message]
} -result {1 {} 1}

# ----------------------------------------------------------------------
# cross-check against the signed-off netlist
# ----------------------------------------------------------------------
test dac-centroid-netlist {a netlist with the drawn unit segments passes} -body {
    lassign [dac_bench [file join $work dac_centroid_centre.gds] [file join $cases dac_centroid_case.spice]] status figures
    list $status [dict get $figures centroid_offset_um]
} -result {0 0.0000}

test dac-centroid-netlist-short {a netlist one segment short fails} -body {
    lassign [dac_bench [file join $work dac_centroid_centre.gds] [file join $cases dac_centroid_case_short.spice]] status figures message
    list $status $figures [string match {*155 devices on the unit gate and the netlist 154*} $message]
} -result {1 {} 1}

test dac-centroid-netlist-missing {a missing netlist fails} -body {
    lassign [dac_bench [file join $work dac_centroid_centre.gds] [file join $work no_such.spice]] status figures message
    list $status $figures [string match {*cannot read the netlist*} $message]
} -result {1 {} 1}

cleanupTests
