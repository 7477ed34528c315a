# ----------------------------------------------------------------------
# measure.test  -  loop probe and settling time on known answers
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

# Runs a case in its own folder and returns {name value} of every
# "name = number" line.
proc run_case {name} {
    set log [exec ngspice -b [file join $::cases $name] 2>@1]
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} [string trim $line] -> key value]} { lappend found $key $value }
        if {[regexp -nocase {^\s*error} $line]} { error "ngspice: $line" }
    }
    return $found
}

# Margin of the two-pole loop, from |T| = 1 solved by bisection. The
# 100 Ohm source against 1 MOhm takes 1e-4 off the gain, which is ignored.
proc two_pole_margin {} {
    set low 1e3
    set high 1e8
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {100.0 / sqrt((1 + ($f / 1e4) ** 2) * (1 + ($f / 1e6) ** 2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    return [expr {180 - (atan($f / 1e4) + atan($f / 1e6)) * 180 / acos(-1)}]
}

test probe-margin {the probe gives the margin of a known two-pole loop} -body {
    set values [run_case loop_two_pole.sp]
    set error [expr {abs([dict get $values pm_deg] - [two_pole_margin])}]
    list [expr {$error < 0.2}] [format %.0f [dict get $values loop_gain_db]]
} -result {1 40}

test probe-positive {a positive feedback loop has a negative margin} -body {
    set values [run_case loop_positive.sp]
    set error [expr {abs([dict get $values pm_deg] - ([two_pole_margin] - 180))}]
    expr {$error < 0.2}
} -result 1

# 2 us x ln(2.4 V / 4.8 mV) = 12.43 us, within the 10 ns time step
test settle-rising {a 2 us RC step settles to 0.2 % in 12.43 us} -body {
    expr {abs([dict get [run_case settle_rc.sp] settle_us] - 12.429) < 0.02}
} -result 1

test settle-falling {the falling step takes the same time} -body {
    expr {abs([dict get [run_case settle_fall.sp] settle_us] - 12.429) < 0.02}
} -result 1

# Two held steps through 2 us: 2 us x ln(2.4 V / 4.8 mV) = 12.43 us and
# 2 us x ln(0.6 V / 4.8 mV) = 9.66 us. A step after each window must not count.
proc settle_cases {name answers} {
    set values [run_case $name]
    set found {}
    foreach key {settle_first_us settle_second_us settle_us} answer $answers {
        lappend found [expr {abs([dict get $values $key] - $answer) < 0.02}]
    }
    lappend found [expr {[dict get $values settle_settled] == 1}]
}

test settle-cases-large-first {the larger first step is the worse case} -body {
    settle_cases settle_cases_large_first.sp {12.429 9.657 12.429}
} -result {1 1 1 1}

test settle-cases-small-first {the larger second step is the worse case} -body {
    settle_cases settle_cases_small_first.sp {9.657 12.429 12.429}
} -result {1 1 1 1}

test settle-cases-unsettled {windows still moving give no settling time} -body {
    set values [run_case settle_cases_unsettled.sp]
    list [dict exists $values settle_us] [expr {[dict get $values settle_settled] == 0}] [expr {[dict get $values settle_move_mv] > 1}]
} -result {0 1 1}

test settle-cases-short-run {a run that ends inside a window gives no settling time} -body {
    set values [run_case settle_cases_short_run.sp]
    list [dict exists $values settle_us] [expr {[dict get $values settle_settled] == 0}]
} -result {0 1}

cleanupTests
