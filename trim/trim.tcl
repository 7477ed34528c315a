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
# Codes measured at the three points at 27 C and 3.3 V, added to table.
# ngspice needs a fresh operating point for every code, so each costs one.
# The first session also keeps a snapshot of the code-16 operating point.
proc trim::measure {dir header netlist name codes table} {
    variable trim_vdd
    variable trim_temp
    set units {}
    if {$name eq "search"} {
        lappend units [list [join [list [spice::condition $trim_vdd $trim_temp] "alter vcode dc = 16" \
            "op" "print all > [file join $dir snapshot.txt]"] \n] snapshot.txt]
    }
    foreach code $codes {
        lappend units [list [join [list [spice::condition $trim_vdd $trim_temp] "alter vcode dc = $code" \
            "dc [trim::three_points]" [spice::write $dir $name$code]] \n] $name$code.txt 3]
    }
    spice::session $dir $name $header $netlist $units
    foreach code $codes {
        dict set table $code [spice::values [file join $dir $name$code.txt] 3]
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
                step_carry $carry untrimmed $untrimmed]
}

# The code held at every supply and temperature, and the flat field at
# one condition. Offsets use the gain fitted at the same condition.
proc trim::hold {dir header netlist code flat_vdd flat_temp} {
    variable hold_vdd
    variable hold_temp
    variable flat
    variable vref
    set supply [format "%g %g %g" [lindex $hold_vdd 0] [lindex $hold_vdd end] \
        [expr {([lindex $hold_vdd end] - [lindex $hold_vdd 0]) / ([llength $hold_vdd] - 1)}]]
    set units {}
    foreach temp $hold_temp {
        lappend units [list [join [list "alter vcode dc = $code" "option temp=$temp" \
            "dc [trim::three_points] vdd $supply" [spice::write $dir hold$temp]] \n] hold$temp.txt \
            [expr {3 * [llength $hold_vdd]}]]
    }
    set first [lindex $flat 0]
    set step [expr {[lindex $flat 1] - $first}]
    lappend units [list [join [list "alter vcode dc = $code" [spice::condition $flat_vdd $flat_temp] \
        "dc [trim::three_points]" [spice::write $dir flatgain] \
        "alter vhalf dc = 0" [format "dc vmean %g %g %g" [expr {$first * 1e-3}] [expr {[lindex $flat end] * 1e-3}] [expr {$step * 1e-3}]] \
        [spice::write $dir flat]] \n] {flatgain.txt flat.txt} [list 3 [llength $flat]]]
    spice::session $dir hold $header $netlist $units

    set held {}
    foreach temp $hold_temp {
        set groups [trim::triples [spice::values [file join $dir hold$temp.txt] [expr {3 * [llength $hold_vdd]}]]]
        foreach vdd $hold_vdd group $groups {
            lappend held [list $vdd $temp [lindex [trim::offsets $group] 1]]
        }
    }
    set gain [trim::gain [spice::values [file join $dir flatgain.txt] 3]]
    set flat_errors {}
    foreach current $flat output [spice::values [file join $dir flat.txt] [llength $flat]] {
        lappend flat_errors [list $current [expr {($output - $vref) / $gain}]]
    }
    return [dict create held $held flat $flat_errors]
}

# ----------------------------------------------------------------------
# sign-off bench: one sample at one corner
# ----------------------------------------------------------------------
proc trim::bench {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} { error "trim: $name is not set" }
    }
    set dir $::env(SIGNOFF_DIR)
    set found [trim::search $dir $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    set code [dict get $found code]
    set kept [trim::hold $dir $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $code $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP)]
    trim::report $found $kept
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
proc trim::operator {command corner seed} {
    variable root
    set dir [file join $root build trim $corner-seed$seed]
    file mkdir $dir
    set spice::top [file join $root cells smoothread.spice]
    lassign [spice::corner_header $dir $corner $seed] header vdd temp
    set netlist [file join $dir cells.spice]
    set channel [open $netlist w]
    foreach cell {sr_bias sr_input sr_mirror sr_dac sr_tia sr_buffer} {
        puts $channel [spice::read_file [file join $root cells $cell.spice]]
    }
    close $channel
    set record [file join $root build trim $corner-seed$seed.code]

    if {$command eq "trim"} {
        set found [trim::search $dir $header $netlist]
        set channel [open $record w]
        puts $channel "code [dict get $found code]"
        puts $channel [format "residual_na %.4f" [dict get $found residual]]
        close $channel
        puts [format "corner %s seed %d: code %d, residual %.4f nA, untrimmed %.4f nA, LSB %.4f nA" \
            $corner $seed [dict get $found code] [dict get $found residual] \
            [dict get $found untrimmed] [dict get $found lsb]]
        puts "written to $record"
        return 0
    }

    if {![file readable $record]} { error "trim: no trim record $record; run make trim first" }
    set saved [spice::read_file $record]
    if {![regexp {code\s+(\d+)} $saved -> code]} { error "trim: $record holds no code" }
    set kept [trim::hold $dir $header $netlist $code $vdd $temp]
    set worst 0.0
    foreach entry [dict get $kept held] {
        lassign $entry held_vdd held_temp offset
        puts [format "code %d at %.1f V %5.1f C: offset %8.4f nA" $code $held_vdd $held_temp $offset]
        if {abs($offset) > abs($worst)} { set worst $offset }
    }
    puts [format "worst held offset %.4f nA against 2.0 nA" [expr {abs($worst)}]]
    return [expr {abs($worst) <= 2.0 ? 0 : 1}]
}

# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
proc trim::main {argv} {
    set command [lindex $argv 0]
    set options [dict create --corner tt --seed 0]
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
            return [trim::operator $command [dict get $options --corner] $seed]
        }
        default { error "usage: trim.tcl bench | trim --corner NAME --seed N | verify --corner NAME --seed N" }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {trim::main $::argv} result]} {
        puts stderr $result
        exit 1
    }
    exit $result
}
