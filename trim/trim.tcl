#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# trim.tcl  -  three-point offset trim, hold and flat-field check
# ----------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] lib spice.tcl]

namespace eval trim {
    variable root     $spice::root
    variable vref     1.5
    variable points   {-225.0 0.0 225.0}
    variable codes    32
    # the codes below each carry, and those above; by superposition their
    # five steps are every step between adjacent codes
    variable carries  {0 1 2 3 4 7 8 15 16}
    variable trim_vdd 3.3
    variable trim_temp 27.0
    variable hold_vdd  {3.0 3.3 3.6}
    variable hold_temp {-20.0 27.0 85.0}
    variable flat      {50 100 150 200 250 300 350}
    variable limit     2.0
}

# ----------------------------------------------------------------------
# control text
# ----------------------------------------------------------------------
# d = -225, 0 and +225 nA about a 200 nA mean; the inner sweep of a DC run
proc trim::three_points {} {
    return "vhalf -0.225 0.225 0.225"
}

# Consecutive groups of three outputs, one group a code or a condition.
proc trim::triples {values} {
    set groups {}
    for {set index 0} {$index < [llength $values]} {incr index 3} {
        lappend groups [lrange $values $index $index+2]
    }
    return $groups
}

# ----------------------------------------------------------------------
# measurement
# ----------------------------------------------------------------------
# Least-squares gain through the three points, in V per nA.
proc trim::gain {outputs} {
    variable points
    set mean_d 0.0
    set mean_v 0.0
    foreach d $points v $outputs {
        set mean_d [expr {$mean_d + $d / 3.0}]
        set mean_v [expr {$mean_v + $v / 3.0}]
    }
    set num 0.0
    set den 0.0
    foreach d $points v $outputs {
        set num [expr {$num + ($d - $mean_d) * ($v - $mean_v)}]
        set den [expr {$den + ($d - $mean_d) ** 2}]
    }
    set gain [expr {$num / $den}]
    if {$gain <= 0} { error "trim: gain $gain V/nA is not positive" }
    return $gain
}

# Input-referred offset at each point, in nA, with the gain fitted there.
proc trim::offsets {outputs} {
    variable points
    variable vref
    set gain [trim::gain $outputs]
    set result {}
    foreach d $points v $outputs {
        lappend result [expr {($v - $vref) / $gain - $d}]
    }
    return $result
}

# The offset of largest magnitude, with its sign.
proc trim::worst {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

# The code whose worst offset over the three points is least. Ties keep
# the code nearer mid-scale.
proc trim::choose {table} {
    set best ""
    foreach code [lsort -integer [dict keys $table]] {
        set residual [trim::worst [trim::offsets [dict get $table $code]]]
        set key [list [expr {abs($residual)}] [expr {abs($code - 15.5)}]]
        if {$best eq "" || [lindex $key 0] < [lindex $bestkey 0] ||
            ([lindex $key 0] == [lindex $bestkey 0] && [lindex $key 1] < [lindex $bestkey 1])} {
            set best [list $code $residual]
            set bestkey $key
        }
    }
    if {$best eq ""} { error "trim: no code was measured" }
    return $best
}

# Mean LSB and the largest and the 15 to 16 steps, in LSB, from the
# offsets at d = 0 at the carry codes. In a binary DAC every step between
# adjacent codes switches the same bits as one of the five carries.
proc trim::dac_steps {table} {
    variable carries
    set middle [dict create]
    foreach code $carries {
        if {![dict exists $table $code]} { error "trim: code $code was not measured" }
        dict set middle $code [lindex [trim::offsets [dict get $table $code]] 1]
    }
    set lsb [expr {([dict get $middle 16] - [dict get $middle 0]) / 16.0}]
    if {$lsb <= 0} { error "trim: the DAC moves the offset the wrong way" }
    set largest ""
    foreach high {1 2 4 8 16} {
        set step [expr {([dict get $middle $high] - [dict get $middle [expr {$high - 1}]]) / $lsb}]
        if {$largest eq "" || abs($step - 1) > abs($largest - 1)} { set largest $step }
    }
    return [list $lsb $largest $step]
}

# The code where the mean offset of the three points crosses zero, from a
# straight line through the measured codes, limited to the code range.
proc trim::predict {table} {
    variable codes
    set sum_c 0.0; set sum_o 0.0; set sum_cc 0.0; set sum_co 0.0
    set count 0
    dict for {code outputs} $table {
        set offset [expr {[tcl::mathop::+ {*}[trim::offsets $outputs]] / 3.0}]
        set sum_c  [expr {$sum_c + $code}]
        set sum_o  [expr {$sum_o + $offset}]
        set sum_cc [expr {$sum_cc + $code * $code}]
        set sum_co [expr {$sum_co + $code * $offset}]
        incr count
    }
    set slope [expr {($count * $sum_co - $sum_c * $sum_o) / ($count * $sum_cc - $sum_c ** 2)}]
    set intercept [expr {($sum_o - $slope * $sum_c) / $count}]
    set code [expr {round(-$intercept / $slope)}]
    return [expr {min(max($code, 0), $codes - 1)}]
}

# ----------------------------------------------------------------------
# procedure
# ----------------------------------------------------------------------
# Control lines for the three points of one code or condition. Each half
# sweeps d out from 0, where the guess lies, in 75 nA steps; ngspice
# loses a point 225 nA away when it starts there or steps straight to it.
proc trim::three_lines {dir name} {
    return [join [list "dc vhalf 0 -0.225 -0.075" [spice::write $dir ${name}low] \
        "dc vhalf 0 0.225 0.075" [spice::write $dir ${name}high]] \n]
}

proc trim::three_files {name} {
    return [list [list ${name}low.txt ${name}high.txt] {4 4}]
}

# The outputs at d = -225, 0 and +225 nA from the two half sweeps
proc trim::three_values {dir name} {
    set low  [spice::values [file join $dir ${name}low.txt] 4]
    set high [spice::values [file join $dir ${name}high.txt] 4]
    return [list [lindex $low end] [lindex $high 0] [lindex $high end]]
}

# Codes measured at the three points at 27 C and 3.3 V, added to table.
# Every analysis starts from the full-node guess at that condition.
proc trim::measure {dir header netlist name codes table} {
    variable trim_vdd
    variable trim_temp
    set units {}
    foreach code $codes {
        lassign [trim::three_files $name$code] files counts
        lappend units [list [join [list [spice::condition $trim_vdd $trim_temp] "alter vcode dc = $code" \
            [trim::three_lines $dir $name$code]] \n] $files $counts]
    }
    spice::session $dir $name $header $netlist $units [list guess $trim_vdd $trim_temp]
    foreach code $codes {
        dict set table $code [trim::three_values $dir $name$code]
    }
    return $table
}

# The carry codes first, then the codes about the predicted best one.
proc trim::search {dir header netlist} {
    variable carries
    variable codes
    set table [trim::measure $dir $header $netlist search $carries [dict create]]
    set centre [trim::predict $table]
    set more {}
    foreach code [list [expr {$centre - 1}] $centre [expr {$centre + 1}]] {
        if {$code >= 0 && $code < $codes && ![dict exists $table $code]} { lappend more $code }
    }
    if {[llength $more]} {
        set table [trim::measure $dir $header $netlist near $more $table]
    }
    lassign [trim::choose $table] code residual
    lassign [trim::dac_steps $table] lsb largest carry

    # untrimmed: the DAC at its mid-scale, halfway between codes 15 and 16
    set untrimmed [expr {([lindex [trim::offsets [dict get $table 15]] 1] +
                          [lindex [trim::offsets [dict get $table 16]] 1]) / 2.0}]
    return [dict create code $code residual $residual lsb $lsb step_largest $largest \
                step_carry $carry untrimmed $untrimmed outputs [dict get $table $code]]
}

# The code held at every supply and temperature, and the flat field at
# one condition. Offsets use the gain fitted at the same condition. Each
# condition has its own deck, started from the full-node guess there.
proc trim::hold {dir header netlist code flat_vdd flat_temp} {
    variable hold_vdd
    variable hold_temp
    variable flat
    variable vref

    # the flat sweep runs out from the guess's mean of 200 nA
    set below [lsort -integer -decreasing [lmap current $flat {expr {$current <= 200 ? $current : [continue]}}]]
    set above [lsort -integer -increasing [lmap current $flat {expr {$current >= 200 ? $current : [continue]}}]]
    if {[lindex $below 0] != 200 || [lindex $above 0] != 200} { error "trim: the flat field must include 200 nA" }
    set step [expr {([lindex $flat 1] - [lindex $flat 0]) * 1e-3}]

    foreach vdd $hold_vdd {
        foreach temp $hold_temp {
            set name hold$vdd-$temp
            lassign [trim::three_files $name] files counts
            set unit [list [join [list "alter vcode dc = $code" [spice::condition $vdd $temp] \
                [trim::three_lines $dir $name]] \n] $files $counts]
            spice::session $dir $name $header $netlist [list $unit] [list guess $vdd $temp]
        }
    }
    lassign [trim::three_files flatgain] files counts
    set unit [list [join [list "alter vcode dc = $code" [spice::condition $flat_vdd $flat_temp] \
        [trim::three_lines $dir flatgain] "alter vhalf dc = 0" \
        [format "dc vmean 0.2 %g %g" [expr {[lindex $below end] * 1e-3}] [expr {-$step}]] [spice::write $dir flatlow] \
        [format "dc vmean 0.2 %g %g" [expr {[lindex $above end] * 1e-3}] $step] [spice::write $dir flathigh]] \n] \
        [concat $files flatlow.txt flathigh.txt] [concat $counts [llength $below] [llength $above]]]
    spice::session $dir flat $header $netlist [list $unit] [list guess $flat_vdd $flat_temp]

    # each entry: supply, temperature, offset at d = 0, the three offsets, gain
    set held {}
    foreach temp $hold_temp {
        foreach vdd $hold_vdd {
            set outputs [trim::three_values $dir hold$vdd-$temp]
            set offsets [trim::offsets $outputs]
            lappend held [list $vdd $temp [lindex $offsets 1] $offsets [trim::gain $outputs]]
        }
    }
    set gain [trim::gain [trim::three_values $dir flatgain]]
    set outputs [dict create]
    foreach current $below output [spice::values [file join $dir flatlow.txt] [llength $below]] {
        dict set outputs $current $output
    }
    foreach current $above output [spice::values [file join $dir flathigh.txt] [llength $above]] {
        dict set outputs $current $output
    }
    set flat_errors {}
    foreach current $flat {
        lappend flat_errors [list $current [expr {([dict get $outputs $current] - $vref) / $gain}]]
    }
    return [dict create held $held flat $flat_errors flat_vdd $flat_vdd flat_temp $flat_temp]
}

# ----------------------------------------------------------------------
# sign-off bench: one sample at one corner
# ----------------------------------------------------------------------
proc trim::bench {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} { error "trim: $name is not set" }
    }
    set dir $::env(SIGNOFF_DIR)

    # The drawn blocks' tied-off dummies and split fingers would double the
    # sample's time, so the search runs on the extracted netlist reduced as
    # LVS reduces it.
    set netlist [file join $dir reduced.spice]
    spice::reduce $::env(SIGNOFF_NETLIST) $netlist
    set found [trim::search $dir $::env(SIGNOFF_HEADER) $netlist]
    set code [dict get $found code]
    set kept [trim::hold $dir $::env(SIGNOFF_HEADER) $netlist $code $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP)]
    trim::report $found $kept
    trim::report_iterations
}

# Newton iterations of every ngspice run of the sample, retries included
proc trim::report_iterations {} {
    if {$spice::uncounted > 0} {
        puts stderr "trim: $spice::uncounted ngspice runs stopped before their iteration count"
        return
    }
    puts [format "trim_newton_iterations = %d" $spice::iterations]
}

proc trim::report {found kept} {
    variable trim_temp
    variable trim_vdd
    set held [lmap entry [dict get $kept held] {lindex $entry 2}]
    set flat [lmap entry [dict get $kept flat] {lindex $entry 1}]
    puts [format "trim_code = %d" [dict get $found code]]
    puts [format "trim_residual_na = %.4f" [dict get $found residual]]
    puts [format "trim_temp_c = %g" $trim_temp]
    puts [format "trim_vdd_v = %g" $trim_vdd]
    puts [format "dac_lsb_na = %.4f" [dict get $found lsb]]
    puts [format "dac_step_largest_lsb = %.4f" [dict get $found step_largest]]
    puts [format "dac_step_carry_lsb = %.4f" [dict get $found step_carry]]
    foreach entry [dict get $kept held] {
        lassign $entry vdd temp offset
        puts [format "held %.1f V %5.1f C  offset %8.4f nA" $vdd $temp $offset]
    }
    foreach temp [lsort -unique -real [lmap entry [dict get $kept held] {lindex $entry 1}]] {
        puts [format "hold_temp_c = %g" $temp]
    }
    foreach entry [dict get $kept flat] {
        lassign $entry current error
        puts [format "flat %3d nA  error %8.4f nA" $current $error]
    }
    puts [format "offset_untrimmed_na = %.4f" [dict get $found untrimmed]]
    puts [format "offset_trimmed_na = %.4f" [expr {abs([trim::worst $held])}]]
    puts [format "flat_field_na = %.4f" [expr {abs([trim::worst $flat])}]]
}

# ----------------------------------------------------------------------
# operator runs: make trim and make verify-trim
# ----------------------------------------------------------------------
# A whole channel netlist, or a netlist of the cells (one that the
# sign-off command wrote) under the top level, or else the cells' own
# schematics under it
proc trim::channel {dir netlist cells} {
    variable root
    if {$netlist ne "" && $cells ne ""} { error "trim: give --netlist or --cells, not both" }
    foreach path [list $netlist $cells] {
        if {$path ne "" && ![file readable $path]} { error "trim: cannot read the netlist $path" }
    }
    if {$netlist ne ""} {
        set spice::top ""
        return [file normalize $netlist]
    }
    set spice::top [file join $root cells smoothread.spice]
    if {$cells ne ""} { return [file normalize $cells] }
    set text ""
    foreach cell {sr_bias sr_input sr_mirror sr_dac sr_tia sr_buffer} {
        set path [file join $root cells $cell.spice]
        if {![file readable $path]} { error "trim: cannot read the netlist $path" }
        append text [spice::read_file $path] \n
    }
    set path [file join $dir cells.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The code of a trim record, a whole number from 0 to 31
proc trim::read_code {record} {
    variable codes
    if {![file readable $record]} { error "trim: no trim record $record; run make trim first" }
    set found [regexp -all -inline -line {^code\s+(\S+)\s*$} [spice::read_file $record]]
    if {[llength $found] != 2} { error "trim: $record holds no single code line" }
    set code [lindex $found 1]
    if {![string is integer -strict $code]} { error "trim: code '$code' in $record is not a whole number" }
    if {$code < 0 || $code >= $codes} { error "trim: code $code in $record is outside 0 to [expr {$codes - 1}]" }
    return [expr {$code}]
}

# The lines of the three offsets and the gain fitted through them
proc trim::three_report {offsets gain} {
    variable points
    set lines {}
    foreach d $points offset $offsets {
        set point 0
        if {$d != 0} { set point [format %+.0f $d] }
        lappend lines [format "residual at d = %4s nA  %8.4f nA" $point $offset]
    }
    lappend lines [format "fitted gain  %.4f mV/nA" [expr {$gain * 1e3}]]
    return $lines
}

proc trim::verdict {label worst} {
    variable limit
    set word [expr {abs($worst) <= $limit ? "PASS" : "FAIL"}]
    return [format "verdict %s: %s %.4f nA, at most %g nA" $word $label [expr {abs($worst)}] $limit]
}

# Lines for make trim, from the search
proc trim::trim_lines {found} {
    set offsets [trim::offsets [dict get $found outputs]]
    set lines [list [format "code %d" [dict get $found code]]]
    lappend lines {*}[trim::three_report $offsets [trim::gain [dict get $found outputs]]]
    lappend lines [trim::verdict "worst residual" [trim::worst $offsets]]
    return $lines
}

# Lines for make verify-trim, from the hold. The three offsets are those
# at the trim condition.
proc trim::verify_lines {code kept} {
    variable trim_vdd
    variable trim_temp
    set lines [list [format "code %d" $code]]
    set held {}
    foreach entry [dict get $kept held] {
        lassign $entry vdd temp offset offsets gain
        lappend lines [format "held %.1f V %5.1f C  offset %8.4f nA" $vdd $temp $offset]
        lappend held $offset
        if {$vdd == $trim_vdd && $temp == $trim_temp} { set trimmed [list $offsets $gain] }
    }
    if {![info exists trimmed]} { error "trim: the hold misses the trim condition" }
    lappend lines {*}[trim::three_report {*}$trimmed]
    set errors {}
    foreach entry [dict get $kept flat] {
        lassign $entry current error
        lappend lines [format "flat %3d nA  error %8.4f nA" $current $error]
        lappend errors $error
    }
    lappend lines [format "flat field %.4f nA at %g V, %g C" [expr {abs([trim::worst $errors])}] \
        [dict get $kept flat_vdd] [dict get $kept flat_temp]]
    lappend lines [trim::verdict "worst held offset" [trim::worst $held]]
    return $lines
}

# Written under a temporary name and renamed once whole, so that a failed
# run leaves no result behind.
proc trim::write_result {path lines} {
    set partial $path.partial
    try {
        set channel [open $partial w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $partial $path
    } on error {message options} {
        catch {close $channel}
        file delete $partial
        return -options $options $message
    }
}

# make trim writes CORNER-seedSEED.code, make verify-trim reads it and
# writes CORNER-seedSEED.verify. Returns 1 on a failed verdict.
proc trim::operator {command corner seed {netlist ""} {out ""} {cells ""}} {
    variable root
    set corners [spice::corners [file join $root signoff smoothread.limits.toml]]
    if {![dict exists $corners $corner]} {
        error "trim: unknown corner '$corner'; the limits file names [join [dict keys $corners] {, }]"
    }
    if {$out eq ""} { set out [file join $root build trim] }
    set name $corner-seed$seed
    set record [file join $out $name.code]
    set result [expr {$command eq "trim" ? $record : [file join $out $name.verify]}]
    file delete $result $result.partial
    set dir [file join $out $name]
    file mkdir $dir

    lassign [spice::corner_header $dir $corner $seed] header vdd temp
    set path [trim::channel $dir $netlist $cells]
    set view "schematic channel"
    if {$netlist ne ""} { set view "netlist $netlist" }
    if {$cells ne ""} { set view "cells $cells" }
    set lines [list "$command, corner $corner, seed $seed, $view"]
    if {$command eq "trim"} {
        set found [trim::search $dir $header $path]
        lappend lines {*}[trim::trim_lines $found]
    } else {
        set code [trim::read_code $record]
        lappend lines {*}[trim::verify_lines $code [trim::hold $dir $header $path $code $vdd $temp]]
    }
    foreach line $lines { puts $line }
    trim::write_result $result $lines
    puts "written to $result"
    return [expr {[string match "verdict PASS*" [lindex $lines end]] ? 0 : 1}]
}

# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
proc trim::main {argv} {
    set command [lindex $argv 0]
    set options [dict create --corner tt --seed 0 --netlist "" --cells "" --out ""]
    foreach {key value} [lrange $argv 1 end] {
        if {![dict exists $options $key]} { error "trim: unknown option $key" }
        dict set options $key $value
    }
    switch -- $command {
        bench {
            set spice::top [file join $trim::root cells smoothread.spice]
            trim::bench
            return 0
        }
        trim - verify {
            set seed [dict get $options --seed]
            if {![string is integer -strict $seed] || $seed < 0} { error "trim: --seed takes a whole number" }
            return [trim::operator $command [dict get $options --corner] $seed \
                [dict get $options --netlist] [dict get $options --out] [dict get $options --cells]]
        }
        default {
            error "usage: trim.tcl bench | trim|verify --corner NAME --seed N ?--netlist PATH | --cells PATH? ?--out DIR?"
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {trim::main $::argv} result]} {
        puts stderr $result
        exit 2
    }
    exit $result
}
