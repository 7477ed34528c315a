# ----------------------------------------------------------------------
# records.test  -  record arithmetic and collection on known answers
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] models records.tcl]
set cases [file join $here cases]
set work [file join [file dirname $here] build tests records]
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------
# linearity arithmetic
# ----------------------------------------------------------------------
# 601 outputs over d = -300 to +300 nA
proc sweep {script} {
    set outputs {}
    for {set d -300} {$d <= 300} {incr d} { lappend outputs [expr $script] }
    return $outputs
}

test deviation-line {a straight line deviates by nothing} -body {
    set deviations [records::deviations [sweep {1.5 + 4e-3 * $d}]]
    format %.6f [records::nonlinearity_pct $deviations]
} -result 0.000000

# A parabola 2.4 mV high at the ends. Over the 601 points the mean of
# (d/300)^2 is 301/900, so its least-squares line lies 0.80267 mV up and
# leaves 1.59733 mV at the ends, 0.066556 % of the 2.4 V full scale.
test deviation-parabola {a bow of known height gives its share of full scale} -body {
    set deviations [records::deviations [sweep {1.5 + 4e-3 * $d + 2.4e-3 * ($d / 300.0) ** 2}]]
    list [format %.4f [lindex $deviations 0]] [format %.4f [lindex $deviations 300]] \
        [format %.5f [records::nonlinearity_pct $deviations]]
} -result {1.5973 -0.8027 0.06656}

test deviation-sign {a bow of either sign gives the same figure} -body {
    set up [records::nonlinearity_pct [records::deviations [sweep {1.5 + 4e-3 * $d + 2.4e-3 * ($d / 300.0) ** 2}]]]
    set down [records::nonlinearity_pct [records::deviations [sweep {1.5 + 4e-3 * $d - 2.4e-3 * ($d / 300.0) ** 2}]]]
    expr {abs($up - $down) < 1e-9}
} -result 1

# ----------------------------------------------------------------------
# figures of a run
# ----------------------------------------------------------------------
test figures-read {name = value lines are read, other lines skipped} -body {
    records::figures [file join $cases records_figures.txt]
} -result {code 14 trimmed_na -0.4100 flat_field_na 1.2000}

test figures-none {a log with no figure fails} -body {
    records::figures [file join $cases records_empty.txt]
} -returnCodes error -match glob -result {*no figure*}

test figures-missing {a missing log fails} -body {
    records::figures [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*cannot read*}

test command-trim {the transistor trim runs under the channel's configuration} -body {
    list [records::command build/records trim ss 10] [records::command build/records spectrum_record tt 0]
} -result {{signoff sim signoff/smoothread.toml trim --corner ss --samples 10 --out build/records/trim_ss} {signoff sim benches/records.toml spectrum_record --corner tt --samples 0 --out build/records/spectrum_record_tt}}

test folders-samples {sample folders follow the seeds} -body {
    lmap folder [records::folders root calibration_record ff 3] {file tail $folder}
} -result {ff_sample_1 ff_sample_2 ff_sample_3}

# ----------------------------------------------------------------------
# calibration collection on a synthetic set of runs
# ----------------------------------------------------------------------
# Two hundred samples a corner whose trimmed offset is seed/100 nA with
# the sign of the seed's parity, except seeds 150 and 151 at 2.5 nA and
# the rest at 0.5 nA, so 198 of 200 hold 2 nA. Seed 7 has a flat field
# of 6.5 nA. The transistor trim of seed 4 at ss differs by 0.3 nA.
proc write_run {folder lines} {
    file mkdir $folder
    set channel [open [file join $folder [expr {[string match *trim_* $folder] ? "command.log" : "record.txt"}]] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder cells.spice] w]
    puts $channel "* sr_mirror, extracted by Magic"
    close $channel
}

proc synthetic_calibration {root} {
    foreach corner {tt ss ff} {
        for {set seed 1} {$seed <= 200} {incr seed} {
            set trimmed [expr {($seed % 2 ? -1 : 1) * $seed / 100.0}]
            if {$seed in {150 151}} {
                set trimmed 2.5
            } elseif {$seed > 151} {
                set trimmed 0.5
            }
            set lines [list "untrimmed_na = 1.0" "code = 15" "residual_na = 0.1" "trimmed_na = $trimmed" \
                "flat_field_na = [expr {$seed == 7 ? 6.5 : 1.0}]"]
            foreach level {50 100 150 200 250 300 350} {
                lappend lines [format "flat_before_%03d_na = %.4f" $level [expr {$level / 100.0}]] \
                    [format "flat_after_%03d_na = %.4f" $level [expr {$level / 1000.0 * (1 - $seed % 3)}]]
            }
            write_run [file join $root calibration_record_$corner spec calibration_record ${corner}_sample_$seed] $lines
            if {$seed <= 10} {
                set offset [expr {abs($trimmed) + ($corner eq "ss" && $seed == 4 ? 0.3 : 0.0)}]
                write_run [file join $root trim_$corner spec trim ${corner}_sample_$seed] [list \
                    "trim_code = 15" "offset_untrimmed_na = 1.0" "offset_trimmed_na = $offset" "flat_field_na = 1.0" \
                    "held 3.3 V  27.0 C  offset  0.1 nA"]
            }
        }
    }
}

test calibration-collect {yields, spreads and the largest difference} -body {
    set root [file join $work runs]
    set target [file join $work target]
    file mkdir $target
    synthetic_calibration $root
    set printed [records::collect calibration $root $target]
    set text [spice::read_file [file join $target calibration.csv]]
    regexp {tt: 200 samples, yield ([0-9.]+) % against 2 nA trimmed offset, ([0-9.]+) % against 6 nA flat field} $text -> trimmed flat
    set flat_rows [spice::lines [file join $target calibration_flat.csv]]
    set tt50 [lsearch -inline $flat_rows tt,50,*]
    set check [spice::read_file [file join $target calibration_check.csv]]
    regexp {largest difference [^\n]*trimmed ([0-9.]+) nA} $check -> largest
    list $trimmed $flat $tt50 $largest
} -result {99.0 99.5 tt,50,0.5000,0.5000,-0.0500,0.0500 0.3000}

# A sample whose run failed leaves its log, and is listed and counted
# against the yield; one that left nothing at all fails the collection.
test calibration-failed {a failed sample is listed and lowers the yield} -body {
    set root [file join $work runs]
    set folder [file join $root calibration_record_ff spec calibration_record ff_sample_77]
    file delete [file join $folder record.txt]
    set channel [open [file join $folder command.log] w]
    puts $channel "spice: ngspice found no operating point for probe.raw"
    close $channel
    records::collect calibration $root [file join $work target]
    set text [spice::read_file [file join $work target calibration.csv]]
    regexp {ff: 200 samples, yield ([0-9.]+) %} $text -> trimmed
    list $trimmed [regexp {ff: runs failed, samples 77 \(spice: ngspice found no operating point} $text]
} -result {98.5 1}

# The machine's own path to the project never reaches a record.
test failure-relative {a failed run's log is named from the project's root} -body {
    set folder [file join $work failed_run]
    file mkdir $folder
    set channel [open [file join $folder command.log] w]
    puts $channel "spice: ngspice found no operating point for probe.raw; see [file join $records::root build records x.log]"
    close $channel
    records::failure $folder
} -result {spice: ngspice found no operating point for probe.raw; see build/records/x.log}

test calibration-missing {a sample that left neither record nor log fails the collection} -body {
    set root [file join $work runs]
    file delete [file join $root calibration_record_ff spec calibration_record ff_sample_77 command.log]
    records::collect calibration $root [file join $work target]
} -returnCodes error -match glob -result {*ff_sample_77 holds neither a record nor a log*}

test collect-unknown {an unknown record is refused} -body {
    records::collect nosuch [file join $work runs] $work
} -returnCodes error -match glob -result {*no record nosuch*}

# ----------------------------------------------------------------------
# wake collection of the curve records on synthetic runs
# ----------------------------------------------------------------------
# Three corners whose run folders hold the same log and curves, then the
# swaps given as corner, file and case, an empty case deleting the file.
set project [file dirname $here]

proc wake_runs {name {swap {}}} {
    set runs [file join $::work $name]
    file delete -force $runs
    foreach corner {tt ss ff} {
        set folder [file join $runs wake_record_$corner spec wake_record $corner]
        file mkdir $folder
        foreach {file text} [list run.sp "* run at $corner, 3.3 V, 27 C" cells.spice "* sr_mirror, extracted by Magic"] {
            set channel [open [file join $folder $file] w]
            puts $channel $text
            close $channel
        }
        foreach {file case} {run.log wake_log.txt wake_2u.txt wake_2u.txt wake_1m.txt wake_1m.txt} {
            file copy [file join $::cases $case] [file join $folder $file]
        }
    }
    foreach {corner file case} $swap {
        set path [file join $runs wake_record_$corner spec wake_record $corner $file]
        file delete $path
        if {$case ne ""} {
            file copy [file join $::cases $case] $path
        }
    }
    file mkdir [file join $runs target]
    return $runs
}

# The collector names its deck from the project's root, as make runs it.
proc collect_wake {runs} {
    set before [pwd]
    cd $::project
    set status [catch {exec python3 benches/records.py write $runs [file join $runs target] wake 2>@1} output]
    cd $before
    list $status $output [file exists [file join $runs target wake.csv]]
}

proc wake_lines {runs pattern} {
    lsearch -all -inline [spice::lines [file join $runs target wake.csv]] $pattern
}

test wake-commands {the wake runs follow the other record runs, one a corner} -body {
    set before [pwd]
    cd $project
    set commands [exec python3 benches/records.py commands build/curves]
    cd $before
    lsearch -all -inline [split $commands \n] *wake_record*
} -result {{signoff sim benches/records.toml wake_record --corner tt --samples 0 --out build/curves/wake_record_tt} {signoff sim benches/records.toml wake_record --corner ss --samples 0 --out build/curves/wake_record_ss} {signoff sim benches/records.toml wake_record --corner ff --samples 0 --out build/curves/wake_record_ff}}

# Of the 2 us curve's 13 rows the one at 60.1 us lies past the window.
test wake-collect {rows of both curves in their window, figures in the comments} -body {
    set runs [wake_runs wake_good]
    lassign [collect_wake $runs] status output written
    list $status $written \
        [lindex [wake_lines $runs corner,*] 0] \
        [llength [wake_lines $runs tt,2,*]] [llength [wake_lines $runs ff,1000,*]] \
        [wake_lines $runs tt,2,1.000000,*] [wake_lines $runs ss,1000,-5.000000,*] [wake_lines $runs ff,2,60.000000,*] \
        [wake_lines $runs "# tt: run at*"]
} -result {0 1 corner,down_us,time_us,out_v,idd_ua 12 10 tt,2,1.000000,0.400000,150.0000 ss,1000,-5.000000,0.000000,0.0011 ff,2,60.000000,2.701200,84.7200 {{# tt: run at tt, 3.3 V, 27 C, wake_20n_us = 7.93, wake_100n_us = 7.921, wake_500n_us = 8.319, wake_2u_us = 9.061, wake_1m_us = 7.934}}}

test wake-dead {a power-down the channel did not come back from is noted} -body {
    set runs [wake_runs wake_dead {ss run.log wake_log_dead.txt}]
    lassign [collect_wake $runs] status output written
    list $status [wake_lines $runs "# ss: wake_dead*"] [llength [wake_lines $runs "# *wake_20n_us*"]]
} -result {0 {{# ss: wake_dead, after 20n of power-down the channel did not come back}} 2}

test wake-lost {a power-down with neither figure nor wake_dead line fails} -body {
    set runs [wake_runs wake_lost {ff run.log wake_log_lost.txt}]
    collect_wake $runs
} -match glob -result {1 {*neither wake_500n_us nor a wake_dead line for 500n*} 0}

test wake-no-figure {a run that printed no figure fails} -body {
    set runs [wake_runs wake_empty {tt run.log records_empty.txt}]
    collect_wake $runs
} -match glob -result {1 {*run.log: the deck printed no figure*} 0}

test wake-garbled {a curve with a value that is not a number fails} -body {
    set runs [wake_runs wake_garbled {ss wake_2u.txt wake_garbled.txt}]
    collect_wake $runs
} -match glob -result {1 {*wake_2u.txt line 6: not a number*} 0}

test wake-short {a curve that stops short of 60 us after EN rising fails} -body {
    set runs [wake_runs wake_short {tt wake_2u.txt wake_short.txt}]
    collect_wake $runs
} -match glob -result {1 {*wake_2u.txt: runs from -5.000 to 30.000 us, not -5 to 60 us*} 0}

test wake-missing {a curve the run did not write fails} -body {
    set runs [wake_runs wake_missing {ff wake_1m.txt {}}]
    collect_wake $runs
} -match glob -result {1 {*wake_1m.txt: no such file; did the run finish?*} 0}

cleanupTests
