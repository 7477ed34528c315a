# ----------------------------------------------------------------------
# plots.test  -  datasheet plotting script on known records
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases]
set work   [file join $root build tests plots]
set script [file join $root doc plots.py]

# CI installs matplotlib for these tests. Where python3 has none, they are
# skipped and say so, never passed.
testConstraint matplotlib [expr {![catch {exec python3 -c "import matplotlib, numpy"}]}]
if {![testConstraint matplotlib]} {
    puts "plots.test: NOT RUN, python3 has no matplotlib (python3 -m pip install matplotlib)"
}

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
# records folder from the plots_* cases, with some records swapped or left out
proc records {name {swap {}} {drop {}}} {
    set folder [file join $::work $name records]
    file delete -force [file join $::work $name]
    file mkdir $folder
    foreach case [glob [file join $::cases plots_*.csv]] {
        set record [string range [file tail $case] 6 end]
        if {[string match garbled_* $record] || $record in $drop} continue
        file copy $case [file join $folder $record]
    }
    foreach {record case} $swap {
        file copy -force [file join $::cases $case] [file join $folder $record]
    }
    return [file join $::work $name]
}

proc plot {folder} {
    set status [catch {exec python3 $::script [file join $folder records] [file join $folder img] 2>@1} output]
    list $status $output
}

# width, height and size class of a PNG file
proc picture {path} {
    if {![file exists $path]} {
        return missing
    }
    set handle [open $path rb]
    set head [read $handle 24]
    close $handle
    binary scan $head a8x4a4IuIu signature chunk width height
    if {$signature ne "\x89PNG\r\n\x1a\n" || $chunk ne "IHDR"} {
        return "not a PNG"
    }
    list $width $height [expr {[file size $path] < 100000 ? "small" : "large"}]
}

set pictures {transfer flat_field offset_histogram step loops noise wake}

# ----------------------------------------------------------------------
# tests
# ----------------------------------------------------------------------
test plots-all {every picture is drawn at 800 x 500 and under 100 kB} -constraints matplotlib -body {
    set folder [records all]
    lassign [plot $folder] status output
    set result [list $status]
    foreach name $pictures {
        lappend result $name [picture [file join $folder img $name.png]]
    }
    set result
} -result {0 transfer {800 500 small} flat_field {800 500 small} offset_histogram {800 500 small} step {800 500 small} loops {800 500 small} noise {800 500 small} wake {800 500 small}}

test plots-garbled {a value that is not a number fails, and nothing is drawn} -constraints matplotlib -body {
    set folder [records garbled {step.csv plots_garbled_step.csv}]
    lassign [plot $folder] status output
    list $status [string match {*step.csv line 6: out_v is not a number*} $output] \
        [glob -nocomplain [file join $folder img *.png]]
} -result {1 1 {}}

test plots-wake-sign {a wake record whose supply current ends negative fails} -constraints matplotlib -body {
    set folder [records wake_sign {wake.csv plots_garbled_wake.csv}]
    lassign [plot $folder] status output
    list $status [string match {*wake.csv: tt, 2 us down ends with no current drawn from VDD*} $output] \
        [glob -nocomplain [file join $folder img *.png]]
} -result {1 1 {}}

# OUT 6 mV from its end at 8 us and 4 mV at 10 us, the current 6 % from
# its end at 9 us and 4 % at 12 us: the last point outside a band is 9 us.
test plots-wake-back {the wake in a legend is the last time outside either band} -constraints matplotlib -body {
    exec python3 -c {
import sys
sys.path.insert(0, sys.argv[1])
import numpy as np
import plots
time = np.array([-5.0, 0.0, 8.0, 9.0, 10.0, 12.0, 60.0])
out  = np.array([ 0.0, 0.0, 2.706, 2.7, 2.704, 2.7, 2.7])
idd  = np.array([ 0.0, 0.0, 100.0, 106.0, 100.0, 104.0, 100.0])
print("%.1f %.1f %.1f" % (plots.back(time, out, idd), plots.back(time, out, -idd), plots.back(time, out, np.full(7, 100.0))))
} [file join $root doc]
} -result {9.0 9.0 8.0}

test plots-missing {a missing record fails with its name} -constraints matplotlib -body {
    set folder [records missing {} spectrum.csv]
    lassign [plot $folder] status output
    list $status [string match {*spectrum.csv: no such record*} $output]
} -result {1 1}

test plots-header {a record without its comment lines fails} -constraints matplotlib -body {
    set folder [records header]
    set path [file join $folder records loops.csv]
    set handle [open $path]
    set lines [lrange [split [read -nonewline $handle] \n] 2 end]
    close $handle
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    lassign [plot $folder] status output
    list $status [string match {*loops.csv: no comment lines*} $output]
} -result {1 1}

cleanupTests
