#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# reduce.tcl  -  extracted netlist with dummies dropped, fingers merged
# ----------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spice.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh lib/reduce.tcl EXTRACTED REDUCED"
    exit 1
}
if {[catch {spice::reduce {*}$argv} counts]} {
    puts stderr $counts
    exit 1
}
lassign $counts dropped merged
puts [format "%s: %d tied devices dropped, %d parallel fingers merged" [lindex $argv 1] $dropped $merged]
