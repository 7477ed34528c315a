#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# model_bench.tcl  -  Verilog-A model gain against the transistors
# ----------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] lib spice.tcl]

namespace eval model {
    variable root $spice::root
}

# Rf, the closed-loop transresistance and the mirror ratio from the blocks.
proc model::parameters {dir header netlist} {
    variable root
    set file [file join $dir blocks.txt]
    set control [join [list "dc iloop -2u 2u 4u" \
        "let rf_forced = abs(1/i(vrfsum)\[0\])" \
        "let rf_loop = (v(loopout)\[1\] - v(loopout)\[0\])/4u" \
        "let mirror_ratio = abs(i(vmirout)\[0\])/(8*200n)" \
        "wrdata $file rf_forced rf_loop mirror_ratio"] \n]
    set text [join [list "* smoothread model parameters" ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"$root/models/blocks.inc\"" ".control" $control ".endc" ".end"] \n]
    file delete $file
    spice::ngspice $dir blocks $text
    if {![spice::written $dir blocks.txt]} { error "model: the block fixtures gave no result; see [file join $dir blocks.log]" }
    lassign [model::read_blocks $file] rf loop_rf ratio
    return [dict create rf $rf ratio $ratio loop [expr {$loop_rf / ($rf - $loop_rf)}]]
}

# Rf, the closed-loop transresistance and the ratio from a wrdata row.
proc model::read_blocks {file} {
    # wrdata puts the sweep value before each vector; the first row is read
    set words [regexp -all -inline {\S+} [lindex [split [string trim [spice::read_file $file]] \n] 0]]
    if {[llength $words] != 6} { error "model: garbled block results in $file" }
    lassign $words - rf - loop_rf - ratio
    foreach value [list $rf $loop_rf $ratio] {
        if {![spice::is_number $value] || $value <= 0} { error "model: block result '$value' is not a positive number" }
    }
    if {$loop_rf >= $rf} { error "model: the closed loop gives more than Rf, so the loop gain is not finite and positive" }
    return [list $rf $loop_rf $ratio]
}

# Gain in mV/nA of whatever top level spice::top names, between d = -225
# and +225 nA.
proc model::gain {dir header netlist name {extra {}}} {
    set control [join [list "alter vcode dc = 16" "dc vhalf -0.225 0.225 0.45" [spice::write $dir $name]] \n]
    file delete [file join $dir $name.txt]
    spice::ngspice $dir $name [spice::deck $header $netlist $control $extra]
    if {![spice::written $dir $name.txt]} { error "model: no transfer from the $name run; see [file join $dir $name.log]" }
    lassign [spice::values [file join $dir $name.txt] 2] low high
    return [expr {1e3 * ($high - $low) / 450.0}]
}

proc model::compare {dir header netlist transistor_top} {
    variable root
    set found [model::parameters $dir $header $netlist]
    set spice::top $transistor_top
    set transistors [model::gain $dir $header $netlist transistors]
    set spice::top [file join $root models smoothread_model.spice]
    set extra [list [format ".param model_rf=%.9g model_ratio=%.9g model_loop=%.9g" \
        [dict get $found rf] [dict get $found ratio] [dict get $found loop]]]
    set model [model::gain $dir $header $netlist model $extra]
    return [dict merge $found [dict create transistors $transistors model $model \
        error [expr {100 * abs($model - $transistors) / $transistors}]]]
}

proc model::bench {} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} { error "model: $name is not set" }
    }
    set result [model::compare $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        [file join $root cells smoothread.spice]]
    puts [format "model_rf_ohm = %.6g" [dict get $result rf]]
    puts [format "model_mirror_ratio = %.6f" [dict get $result ratio]]
    puts [format "model_loop_gain = %.6g" [dict get $result loop]]
    puts [format "gain_transistors_mv_per_na = %.6f" [dict get $result transistors]]
    puts [format "gain_model_mv_per_na = %.6f" [dict get $result model]]
    puts [format "gain_error_pct = %.4f" [dict get $result error]]
}

if {[info script] eq $::argv0} {
    if {[catch {model::bench} message]} {
        puts stderr $message
        exit 1
    }
}
