#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# records.tcl  -  linearity, spectrum and calibration records
# ----------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model_bench.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] trim trim.tcl]

namespace eval records {
    variable root  $spice::root
    variable vref  1.5
    variable flat  {50 100 150 200 250 300 350}
}

# ----------------------------------------------------------------------
# run helpers
# ----------------------------------------------------------------------
proc records::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} { error "records: $name is not set" }
    }
    return [list $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD) \
        $::env(SIGNOFF_TEMP) $::env(SIGNOFF_CORNER)]
}

# Prints name = value lines and keeps them in record.txt of the run.
proc records::emit {dir pairs} {
    set channel [open [file join $dir record.txt.partial] w]
    foreach {name value} $pairs {
        puts $channel "$name = $value"
        puts "$name = $value"
    }
    close $channel
    file rename -force [file join $dir record.txt.partial] [file join $dir record.txt]
}

# Writes rows of a CSV fragment, header first, under its final name only
# when whole.
proc records::table {path header rows} {
    set channel [open $path.partial w]
    puts $channel [join $header ,]
    foreach row $rows { puts $channel [join $row ,] }
    close $channel
    file rename -force $path.partial $path
}

# Output of one run of the model at a supply, one file a sweep.
proc records::model_run {dir header netlist card name vdd temp sweeps} {
    model::use_model $dir $card
    set units {}
    set index 0
    foreach {control count} $sweeps {
        set file $name[incr index]
        lappend units [list [join [list [spice::condition $vdd $temp] $control [spice::write $dir $file]] \n] \
            $file.txt $count]
    }
    spice::session $dir $name $header $netlist $units
    set index 0
    set result {}
    foreach {control count} $sweeps {
        lappend result [spice::values [file join $dir $name[incr index].txt] $count]
    }
    return $result
}

# ----------------------------------------------------------------------
# linearity: the model over -300 to +300 nA in 1 nA steps
# ----------------------------------------------------------------------
proc records::deviations {outputs} {
    set d [lmap index [lsearch -all $outputs *] {expr {-300.0 + $index}}]
    set x [lmap value $d {list $value 1.0}]
    lassign [probe::fit $x $outputs] slope intercept
    return [lmap value $d output $outputs {expr {1e3 * ($output - $slope * $value - $intercept)}}]
}

proc records::nonlinearity_pct {deviations} {
    set worst 0.0
    foreach value $deviations { set worst [expr {max($worst, abs($value))}] }
    return [expr {100.0 * $worst / 2400.0}]
}

proc records::linearity {check} {
    lassign [records::environment] dir header netlist vdd temp corner
    set card [model::card [file join $dir card.spice] [lindex [model::parameters $dir $header $netlist 1] 0]]
    lassign [records::model_run $dir $header $netlist $card model $vdd $temp {"dc vhalf -0.3 0.3 0.001" 601}] model
    set deviations [records::deviations $model]
    set rows {}
    foreach output $model deviation $deviations index [lsearch -all $model *] {
        lappend rows [list $corner [expr {$index - 300}] [format %.7f $output] [format %.5f $deviation]]
    }
    records::table [file join $dir linearity.csv] {corner d_na out_v deviation_mv} $rows
    set pairs [list model_nonlinearity_pct [format %.5f [records::nonlinearity_pct $deviations]]]
    if {$check} {
        model::use_transistors
        spice::session $dir transistors $header $netlist [list [list \
            [join [list "dc vhalf -0.3 0.3 0.001" [spice::write $dir transistors]] \n] transistors.txt 601]]
        set transistors [spice::values [file join $dir transistors.txt] 601]
        set rows {}
        set worst 0.0
        foreach output $transistors modelled $model index [lsearch -all $model *] {
            set difference [expr {1e3 * ($modelled - $output)}]
            set worst [expr {max($worst, abs($difference))}]
            lappend rows [list [expr {$index - 300}] [format %.7f $output] [format %.7f $modelled] [format %.5f $difference]]
        }
        records::table [file join $dir linearity_check.csv] {d_na out_transistors_v out_model_v difference_mv} $rows
        lappend pairs transistor_nonlinearity_pct [format %.5f [records::nonlinearity_pct [records::deviations $transistors]]] \
            largest_difference_mv [format %.4f $worst]
    }
    records::emit $dir $pairs
}

# ----------------------------------------------------------------------
# spectrum: input-referred noise density, transistors and model
# ----------------------------------------------------------------------
proc records::spectrum {} {
    lassign [records::environment] dir header netlist vdd temp corner
    set found [lindex [model::parameters $dir $header $netlist 1] 0]
    set card [model::card [file join $dir card.spice] $found \
        [noise::blocks $dir [lindex [blocks::header $dir $header] 0] $netlist]]
    set rows {}
    set pairs {}
    foreach view {transistors model} {
        if {$view eq "model"} { model::use_model $dir $card } else { model::use_transistors }
        set file [file join $dir spectrum_$view.txt]
        set lines [list "noise v(out) vhalf dec 10 1 10meg" "setplot previous" \
            "let density = 1e3*inoise_spectrum" "wrdata $file density"]
        spice::session $dir spectrum_$view $header $netlist [list [list [join $lines \n] spectrum_$view.txt 71]]
        set total 0.0
        set previous ""
        foreach line [spice::lines $file] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 2 || ![spice::is_number [lindex $words 0]] || ![spice::is_number [lindex $words 1]]} {
                error "records: garbled line '$line' in $file"
            }
            lassign $words frequency density
            lappend rows [list $corner $view [format %.6g $frequency] [format %.6g $density]]
            if {$previous ne "" && $frequency > 100 * 0.999 && $frequency <= 100e3 * 1.001} {
                lassign $previous f0 d0
                set total [expr {$total + ($frequency - $f0) * ($density ** 2 + $d0 ** 2) / 2}]
            }
            set previous [list $frequency $density]
        }
        lappend pairs ${view}_rms_100hz_100khz_na [format %.5f [expr {sqrt($total)}]]
    }
    records::table [file join $dir spectrum.csv] {corner view frequency_hz noise_na_per_rthz} $rows
    records::emit $dir $pairs
}

# ----------------------------------------------------------------------
# calibration: the trim procedure on the model of one sample
# ----------------------------------------------------------------------
# Model cards at every supply and temperature of the hold: the block
# benches' DC sweeps at that condition with nominal devices, and one
# probe of the sample's transistors for the terms that mismatch sets. The
# DAC is probed at every code at 27 C and 3.3 V, where the trim runs, and
# at codes 0 and 16 elsewhere, where its currents are those of the trim's
# condition scaled to the same span.
proc records::cards {dir header netlist vdd} {
    set full [list $trim::trim_vdd $trim::trim_temp]
    set conditions [probe::run_holds $dir $header $netlist $trim::hold_vdd $trim::hold_temp $full]
    set sets [dict create]
    dict for {condition data} $conditions {
        lassign $condition supply hold
        set blocks [blocks::parameters $dir [lindex [blocks::header $dir $header $supply $hold] 0] $netlist 0]
        dict set sets $condition [dict merge $blocks [probe::terms $data $blocks 1]]
    }
    set base ""
    dict for {condition terms} $sets {
        lassign $condition supply hold
        if {abs($supply - [lindex $full 0]) < 1e-9 && abs($hold - [lindex $full 1]) < 1e-9} { set base $terms }
    }
    if {$base eq ""} { error "records: the hold has no point at 27 C and 3.3 V" }
    set span [expr {[dict get $base dac16] - [dict get $base dac0]}]
    set cards [dict create]
    dict for {condition found} $sets {
        lassign $condition supply hold
        if {![dict exists $found dac31]} {
            set scale [expr {([dict get $found dac_transfer16] - [dict get $found dac0]) / $span}]
            for {set code 0} {$code < 32} {incr code} {
                dict set found dac$code [expr {[dict get $found dac_transfer16] +
                    $scale * ([dict get $base dac$code] - [dict get $base dac16])}]
            }
        }
        set name [string map {- m . p} "card_${supply}_$hold"]
        dict set cards $condition [model::card [file join $dir $name.spice] $found]
    }
    return $cards
}

proc records::card_at {cards vdd temp} {
    dict for {condition card} $cards {
        lassign $condition v t
        if {abs($v - $vdd) < 1e-6 && abs($t - $temp) < 1e-6} { return $card }
    }
    error "records: no model card at $vdd V, $temp C"
}

# Flat-field errors in nA at each level, with the gain fitted at the same
# code, as the trim bench takes them.
proc records::flat_errors {dir header netlist card vdd temp code name} {
    variable vref
    variable flat
    lassign [records::model_run $dir $header $netlist $card $name $vdd $temp [list \
        "alter vcode dc = $code\ndc [trim::three_points]" 3 \
        "alter vcode dc = $code\nalter vhalf dc = 0\ndc vmean 0.05 0.35 0.05" [llength $flat]]] three levels
    set gain [trim::gain $three]
    return [lmap output $levels {expr {($output - $vref) / $gain}}]
}

proc records::calibration {} {
    variable flat
    lassign [records::environment] dir header netlist vdd temp corner
    set cards [records::cards $dir $header $netlist $vdd]
    set trim_card [records::card_at $cards $trim::trim_vdd $trim::trim_temp]

    # every code at the three points, at 27 C and 3.3 V
    lassign [records::model_run $dir $header $netlist $trim_card search $trim::trim_vdd $trim::trim_temp \
        [list "dc [trim::three_points] vcode 0 31 1" 96]] outputs
    set table [dict create]
    set code 0
    foreach group [trim::triples $outputs] { dict set table $code $group; incr code }
    lassign [trim::choose $table] code residual
    set untrimmed [expr {([lindex [trim::offsets [dict get $table 15]] 1] + [lindex [trim::offsets [dict get $table 16]] 1]) / 2.0}]

    # the code held at every supply and temperature
    set held {}
    foreach hold_temp $trim::hold_temp {
        foreach hold_vdd $trim::hold_vdd {
            lassign [records::model_run $dir $header $netlist [records::card_at $cards $hold_vdd $hold_temp] hold \
                $hold_vdd $hold_temp [list "alter vcode dc = $code\ndc [trim::three_points]" 3]] three
            lappend held [lindex [trim::offsets $three] 1]
        }
    }

    # flat field at the corner's own supply and temperature, at mid-scale and trimmed
    set card [records::card_at $cards $vdd $temp]
    set before15 [records::flat_errors $dir $header $netlist $card $vdd $temp 15 flat15]
    set before16 [records::flat_errors $dir $header $netlist $card $vdd $temp 16 flat16]
    set after [records::flat_errors $dir $header $netlist $card $vdd $temp $code flat]
    set pairs [list untrimmed_na [format %.4f $untrimmed] code $code residual_na [format %.4f $residual] \
        trimmed_na [format %.4f [trim::worst $held]] flat_field_na [format %.4f [expr {abs([trim::worst $after])}]]]
    foreach level $flat low $before15 high $before16 trimmed $after {
        lappend pairs [format flat_before_%03d_na $level] [format %.4f [expr {($low + $high) / 2}]] \
            [format flat_after_%03d_na $level] [format %.4f $trimmed]
    }
    records::emit $dir $pairs
}

# ----------------------------------------------------------------------
# runs behind each record, and their collection into doc/records
# ----------------------------------------------------------------------
#  record       bench                   corner  samples
variable records::runs {
    linearity    {linearity_record tt 0  linearity_record ss 0  linearity_record ff 0
                  linearity_check_record ss_hot 0}
    spectrum     {spectrum_record tt 0  spectrum_record ss 0  spectrum_record ff 0}
    calibration  {calibration_record tt 200  calibration_record ss 200  calibration_record ff 200
                  trim tt 10  trim ss 10  trim ff 10}
}

proc records::command {root bench corner samples} {
    set config [expr {$bench eq "trim" ? "signoff/smoothread.toml" : "benches/records.toml"}]
    return "signoff sim $config $bench --corner $corner --samples $samples --out $root/${bench}_$corner"
}

# The folders of one bench's runs: the nominal one, or each sample's.
proc records::folders {root bench corner samples} {
    set base [file join $root ${bench}_$corner spec $bench]
    if {$samples == 0} { return [list [file join $base $corner]] }
    set found {}
    for {set seed 1} {$seed <= $samples} {incr seed} { lappend found [file join $base ${corner}_sample_$seed] }
    return $found
}

# name = value lines of a run, from its record or its log.
proc records::figures {path} {
    set found [dict create]
    foreach line [spice::lines $path] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [spice::is_number $value]} {
            dict set found $name $value
        }
    }
    if {![dict size $found]} { error "records: no figure in $path" }
    return $found
}

proc records::view {folder} {
    set text [spice::read_file [file join $folder cells.spice]]
    if {[string match "*sr_mirror, extracted*" $text]} { return "extracted array" }
    if {[string match "*.subckt sr_mirror*" $text]} { return "schematic" }
    error "records: no sr_mirror in [file join $folder cells.spice]"
}

proc records::rows_of {path} {
    set lines [spice::lines $path]
    if {[llength $lines] < 2} { error "records: $path holds no rows" }
    return [lrange $lines 1 end]
}

# A record with comment lines that say how it was made, then its rows.
proc records::write_record {target name notes header rows} {
    set path [file join $target $name]
    set channel [open $path.partial w]
    puts $channel "# doc/records/$name, written by make [file rootname $name] (models/records.tcl)"
    foreach note $notes { puts $channel "# $note" }
    puts $channel [join $header ,]
    foreach row $rows { puts $channel $row }
    close $channel
    file rename -force $path.partial $path
    puts "records: wrote $path ([llength $rows] rows)"
}

proc records::collect {record root target} {
    variable runs
    variable flat
    if {![dict exists $runs $record]} { error "records: no record $record" }
    if {![file isdirectory $target]} { error "records: no folder $target" }
    set notes {}
    foreach {bench corner samples} [dict get $runs $record] {
        lappend notes "$corner: [records::command $root $bench $corner $samples]"
    }
    switch -- $record {
        linearity {
            lassign [records::gather $root linearity_record linearity.csv] rows views more
            lappend notes {*}$more
            set folder [lindex [records::folders $root linearity_check_record ss_hot 0] 0]
            set check [records::figures [file join $folder record.txt]]
            lappend notes "ss_hot (ss, 3.0 V, 85 C): [records::summary $check]"
            set notes [linsert $notes 0 "view: model probed from the [lindex $views 0]; check against its transistors" \
                "deviation_mv from the least-squares line over the whole sweep"]
            records::write_record $target linearity.csv $notes {corner d_na out_v deviation_mv} $rows
            records::write_record $target linearity_check.csv $notes {d_na out_transistors_v out_model_v difference_mv} \
                [records::rows_of [file join $folder linearity_check.csv]]
            puts [format "linearity: largest difference of the model from a 601-point transistor sweep at ss, 85 C: %.4f mV" \
                [dict get $check largest_difference_mv]]
        }
        spectrum {
            lassign [records::gather $root spectrum_record spectrum.csv] rows views more
            lappend notes {*}$more
            set notes [linsert $notes 0 "view: transistors with the [lindex $views 0], and their model; nominal devices" \
                "noise_na_per_rthz referred to d, pixel shot noise excluded"]
            records::write_record $target spectrum.csv $notes {corner view frequency_hz noise_na_per_rthz} $rows
        }
        calibration {
            records::collect_calibration $root $target $notes
        }
    }
}

# Rows of a fragment from the nominal run at tt, ss and ff, with each
# run's view and a note of its figures.
proc records::gather {root bench file} {
    set rows {}
    set views {}
    set notes {}
    foreach corner {tt ss ff} {
        set folder [lindex [records::folders $root $bench $corner 0] 0]
        lappend views [records::view $folder]
        lappend notes "$corner: [records::summary [records::figures [file join $folder record.txt]]]"
        lappend rows {*}[records::rows_of [file join $folder $file]]
    }
    return [list $rows $views $notes]
}

# Why a run failed: the last line of its log, with its paths named from
# the project's root.
proc records::failure {folder} {
    variable root
    set log [file join $folder command.log]
    if {![file exists $log]} { error "records: $folder holds neither a record nor a log" }
    set lines [spice::lines $log]
    if {![llength $lines]} { return "no output" }
    return [string map [list "$root/" ""] [string trim [lindex $lines end]]]
}

proc records::summary {figures} {
    return [join [lmap {name value} $figures {string cat "$name = $value"}] ", "]
}

proc records::collect_calibration {root target notes} {
    variable flat
    set rows {}
    set checks {}
    set spread {}
    set largest [dict create code 0 untrimmed 0.0 trimmed 0.0 flat 0.0]
    foreach corner {tt ss ff} {
        set pass2 0
        set pass6 0
        set count 0
        set seed 0
        set failed {}
        foreach folder [records::folders $root calibration_record $corner 200] {
            incr seed
            incr count
            # a sample whose run failed is listed, and counts against the yield
            if {![file exists [file join $folder record.txt]]} {
                lappend failed "$seed ([records::failure $folder])"
                continue
            }
            set figures [records::figures [file join $folder record.txt]]
            lappend rows [join [list $corner $seed [dict get $figures untrimmed_na] [dict get $figures code] \
                [dict get $figures trimmed_na] [dict get $figures flat_field_na]] ,]
            if {abs([dict get $figures trimmed_na]) <= 2.0} { incr pass2 }
            if {[dict get $figures flat_field_na] <= 6.0} { incr pass6 }
            foreach level $flat {
                foreach when {before after} {
                    set value [dict get $figures [format flat_%s_%03d_na $when $level]]
                    set key [list $corner $level $when]
                    if {![dict exists $spread $key]} {
                        dict set spread $key [list $value $value]
                    } else {
                        lassign [dict get $spread $key] low high
                        dict set spread $key [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
                    }
                }
            }
            if {$seed <= 10} {
                set transistor [records::figures [file join [lindex [records::folders $root trim $corner 10] $seed-1] command.log]]
                set pairs [list code [dict get $figures code] [dict get $transistor trim_code] \
                    untrimmed [dict get $figures untrimmed_na] [dict get $transistor offset_untrimmed_na] \
                    trimmed [expr {abs([dict get $figures trimmed_na])}] [dict get $transistor offset_trimmed_na] \
                    flat [dict get $figures flat_field_na] [dict get $transistor flat_field_na]]
                set row [list $corner $seed]
                foreach {name model transistors} $pairs {
                    lappend row $model $transistors
                    dict set largest $name [expr {max([dict get $largest $name], abs($model - $transistors))}]
                }
                lappend checks [join $row ,]
            }
        }
        lappend notes [format "%s: %d samples, yield %.1f %% against 2 nA trimmed offset, %.1f %% against 6 nA flat field" \
            $corner $count [expr {100.0 * $pass2 / $count}] [expr {100.0 * $pass6 / $count}]]
        if {[llength $failed]} { lappend notes "$corner: runs failed, samples [join $failed {; }]" }
    }
    set summary [format "largest difference from the transistor trim of samples 1 to 10: code %d, untrimmed %.4f nA, trimmed %.4f nA, flat field %.4f nA" \
        [dict get $largest code] [dict get $largest untrimmed] [dict get $largest trimmed] [dict get $largest flat]]
    lappend notes $summary
    set notes [linsert $notes 0 "view: model, a card at each hold point probed from each sample with the extracted array" \
        "trimmed_na: worst signed offset held over 3.0 to 3.6 V and -20 to 85 C; flat_field_na at the corner's own supply and temperature"]
    records::write_record $target calibration.csv $notes {corner seed untrimmed_na code trimmed_na flat_field_na} $rows
    set flat_rows {}
    foreach corner {tt ss ff} {
        foreach level $flat {
            lassign [dict get $spread [list $corner $level before]] before_low before_high
            lassign [dict get $spread [list $corner $level after]] after_low after_high
            lappend flat_rows [join [list $corner $level {*}[lmap value [list $before_low $before_high $after_low $after_high] \
                {format %.4f $value}]] ,]
        }
    }
    records::write_record $target calibration_flat.csv $notes \
        {corner level_na before_min_na before_max_na after_min_na after_max_na} $flat_rows
    records::write_record $target calibration_check.csv $notes \
        {corner seed code_model code_transistors untrimmed_model_na untrimmed_transistors_na trimmed_model_na trimmed_transistors_na flat_model_na flat_transistors_na} $checks
    puts "calibration: $summary"
}

# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
proc records::main {argv} {
    variable runs
    switch -- [lindex $argv 0] {
        linearity       { records::linearity 0 }
        linearity_check { records::linearity 1 }
        spectrum        { records::spectrum }
        calibration     { records::calibration }
        commands {
            lassign $argv - record root
            if {![dict exists $runs $record]} { error "records: no record $record" }
            foreach {bench corner samples} [dict get $runs $record] {
                puts [records::command $root $bench $corner $samples]
            }
        }
        collect { records::collect {*}[lrange $argv 1 end] }
        default { error "usage: records.tcl linearity | linearity_check | spectrum | calibration | commands RECORD ROOT | collect RECORD ROOT TARGET" }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {records::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
