#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# model_bench.tcl  -  Verilog-A model against the transistor channel
# ----------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] channel_probe.tcl]
source [file join [file dirname [file normalize [info script]]] block_noise.tcl]

namespace eval model {
    variable root $spice::root
    variable vref 1.5
    # model card names of the fitted block noise terms
    variable noise_names {
        mirror_white nmirw  mirror_flicker nmirf  input_white ninw  input_flicker ninf
        ota_white    notaw  ota_flicker    notaf  rf_white    nrfw  rf_flicker    nrff
        dac_white    ndacw  dac_flicker    ndacf
    }
    variable card_names {
        vpix vslope gm200 alpha cm ratio ratio1 csum rf cf again gbw vostia vosp vospn vosn
        vthn vthp vband bw srate vlow vhigh clow chigh idd
    }
}

# ----------------------------------------------------------------------
# model card
# ----------------------------------------------------------------------
# A parameter that the probe did not take is left out of the card, and
# the model runs with its default there; every DAC code must be present.
proc model::card {path found {noise {}}} {
    variable card_names
    variable noise_names
    set words {}
    foreach name $card_names {
        if {[dict exists $found $name]} { lappend words [format "%s=%.10g" $name [dict get $found $name]] }
    }
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $found dac$code]} { error "model: no DAC current at code $code" }
        lappend words [format "dac%d=%.10g" $code [dict get $found dac$code]]
    }
    foreach {term name} $noise_names {
        if {[dict exists $noise $term]} { lappend words [format "%s=%.10g" $name [dict get $noise $term]] }
    }
    set lines [list "* smoothread model card"]
    lappend lines ".model smoothread_channel smoothread_va"
    foreach word $words { lappend lines "+ $word" }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# The model's top level with its card, as the top of the channel decks.
proc model::use_model {dir card} {
    variable root
    set path [file join $dir model_top.spice]
    set channel [open $path w]
    puts $channel [spice::read_file [file join $root models smoothread_model.spice]]
    puts $channel [spice::read_file $card]
    close $channel
    set spice::top $path
}

proc model::use_transistors {} {
    variable root
    set spice::top [file join $root cells smoothread.spice]
}

# ----------------------------------------------------------------------
# transfer and untrimmed offset
# ----------------------------------------------------------------------
# The model's OUT over the probe's transfer sweep and code sweep.
proc model::model_sweeps {dir header netlist card} {
    model::use_model $dir $card
    set units [list \
        [list [join [list "dc vhalf -0.3 0.3 0.025" [spice::write $dir model_transfer]] \n] model_transfer.txt 25] \
        [list [join [list "dc vcode 0 31 1" [spice::write $dir model_codes]] \n] model_codes.txt 32]]
    spice::session $dir model $header $netlist $units
    return [list [spice::values [file join $dir model_transfer.txt] 25] [spice::values [file join $dir model_codes.txt] 32]]
}

# Gain in mV/nA between d = -225 and +225 nA of a 25-point sweep from
# -300 to +300 nA, and the offset in nA with the DAC at mid-scale, half
# way between codes 15 and 16, from the code sweep at d = 0.
proc model::gain {transfer} {
    if {[llength $transfer] != 25} { error "model: a transfer sweep of [llength $transfer] points" }
    set gain [expr {1e3 * ([lindex $transfer 21] - [lindex $transfer 3]) / 450.0}]
    if {$gain <= 0} { error "model: a gain of $gain mV/nA" }
    return $gain
}

proc model::untrimmed {transfer codes} {
    variable vref
    if {[llength $codes] != 32} { error "model: a code sweep of [llength $codes] points" }
    set middle [expr {([lindex $codes 15] + [lindex $codes 16]) / 2.0}]
    return [expr {1e3 * ($middle - $vref) / [model::gain $transfer]}]
}

# ----------------------------------------------------------------------
# settling on the window step
# ----------------------------------------------------------------------
# d steps from -300 to +300 nA, the centre falling from 350 to 50 nA,
# with the bench's 200 ns pixel edges, 1 us into a 41 us transient.
# With slopes, the steepest rise of OUT and of the buffer's input in V/s
# are returned too, for the buffer's slew limit.
proc model::settling {dir header netlist name {slopes 0}} {
    variable root
    set file [file join $dir $name.txt]
    set lines [list "alter @vhalf\[pwl\] = \[ 0 -0.3 1u -0.3 1.2u 0.3 \]" \
        "tran 20n 41u 0 50n" \
        "meas tran out_end find v(out) at=41u" \
        "set settle_node = out" "let settle_start = 1.2u" "let settle_target = out_end" \
        ".include $root/benches/settle.inc" \
        "echo \"settle_us = \$&settle_us\" > $file"]
    if {$slopes} {
        lappend lines "let slope_out = deriv(v(out))" "let slope_input = deriv(v($probe::core.tiaout))" \
            "let slope_out_max = vecmax(slope_out)" "let slope_input_max = vecmax(slope_input)" \
            "echo \"slope_out = \$&slope_out_max\" >> $file" "echo \"slope_input = \$&slope_input_max\" >> $file"
    }
    spice::session $dir $name $header $netlist [list [list [join $lines \n] $name.txt [expr {$slopes ? 3 : 1}]]]
    set text [spice::read_file $file]
    set result {}
    foreach key [expr {$slopes ? {settle_us slope_out slope_input} : {settle_us}}] {
        if {![regexp "$key = (\\S+)" $text -> value] || ![spice::is_number $value]} {
            error "model: no $key in $file"
        }
        lappend result $value
    }
    return $result
}

# The buffer's slew limit: the steepest OUT where the buffer fell behind
# its input, else the steepest input, which the buffer then followed.
proc model::slew {out input} {
    if {$out <= 0 || $input <= 0} { error "model: the step gave no rising slope" }
    return [expr {$out < 0.8 * $input ? $out : $input}]
}

# ----------------------------------------------------------------------
# input-referred noise
# ----------------------------------------------------------------------
# vhalf carries d at 1 uA/V, so its input-referred voltage is d in uA.
proc model::noise {dir header netlist name} {
    set lines [list "noise v(out) vhalf dec 20 100 100k" "setplot noise2" \
        "echo \"in_rms_na = \$&inoise_total\" > [file join $dir $name.txt]"]
    spice::session $dir $name $header $netlist [list [list [join $lines \n] $name.txt 1]]
    set text [spice::read_file [file join $dir $name.txt]]
    if {![regexp {in_rms_na = (\S+)} $text -> value] || ![spice::is_number $value] || $value <= 0} {
        error "model: no input-referred noise in [file join $dir $name.txt]"
    }
    return [expr {1e3 * $value}]
}

# ----------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------
proc model::difference_pct {model transistors} {
    return [expr {100.0 * abs($model - $transistors) / abs($transistors)}]
}

# Everything the bench prints, as a dict. Settling and noise are compared
# on nominal devices only, where the model's rows hold them; a mismatch
# sample's card has no swing or dynamics, which its DC sweeps inside the
# range never reach.
proc model::compare {dir header netlist vdd nominal} {
    set data [probe::run $dir $header $netlist [expr {$nominal ? {swing ac} : {}}]]
    set found [probe::parameters $data $vdd]
    set noise {}
    if {$nominal} {
        model::use_transistors
        lassign [model::settling $dir $header $netlist settle_transistors 1] settle out input
        dict set found srate [model::slew $out $input]
        set noise [noise::blocks $dir $header $netlist]
    }
    set card [model::card [file join $dir card.spice] $found $noise]

    set transistor_transfer [probe::column [dict get $data transfer] out]
    set transistor_codes [probe::column [dict get $data codes] out]
    lassign [model::model_sweeps $dir $header $netlist $card] model_transfer model_codes
    set result [dict create \
        rf [dict get $found rf] ratio [dict get $found ratio] again [dict get $found again] \
        fit_residual_na [dict get $found fit_residual_na] \
        gain_transistors [model::gain $transistor_transfer] gain_model [model::gain $model_transfer] \
        untrimmed_transistors [model::untrimmed $transistor_transfer $transistor_codes] \
        untrimmed_model [model::untrimmed $model_transfer $model_codes]]
    dict set result gain_error_pct [model::difference_pct [dict get $result gain_model] [dict get $result gain_transistors]]
    dict set result offset_error_na [expr {abs([dict get $result untrimmed_model] - [dict get $result untrimmed_transistors])}]
    if {!$nominal} { return $result }

    dict set result settle_transistors $settle
    model::use_transistors
    dict set result noise_transistors [model::noise $dir $header $netlist noise_transistors]
    model::use_model $dir $card
    dict set result settle_model [model::settling $dir $header $netlist settle_model]
    dict set result noise_model [model::noise $dir $header $netlist noise_model]
    dict set result settle_error_pct [model::difference_pct [dict get $result settle_model] [dict get $result settle_transistors]]
    dict set result noise_error_pct [model::difference_pct [dict get $result noise_model] [dict get $result noise_transistors]]
    foreach key {pole50_hz pole200_hz pole200_model_hz} {
        dict set result $key [dict get $found $key]
    }
    dict set result slew_v_per_us [expr {1e-6 * [dict get $found srate]}]
    return $result
}

proc model::report {result} {
    set formats {
        rf                    "model_rf_ohm = %.6g"
        ratio                 "model_mirror_ratio = %.6f"
        again                 "model_ota_gain = %.6g"
        fit_residual_na       "model_fit_residual_na = %.4f"
        gain_transistors      "gain_transistors_mv_per_na = %.6f"
        gain_model            "gain_model_mv_per_na = %.6f"
        gain_error_pct        "gain_error_pct = %.4f"
        untrimmed_transistors "offset_untrimmed_transistors_na = %.4f"
        untrimmed_model       "offset_untrimmed_model_na = %.4f"
        offset_error_na       "offset_error_na = %.4f"
        pole50_hz             "mirror_pole_50na_hz = %.6g"
        pole200_hz            "mirror_pole_200na_hz = %.6g"
        pole200_model_hz      "mirror_pole_200na_model_hz = %.6g"
        slew_v_per_us         "buffer_slew_v_per_us = %.4g"
        settle_transistors    "settle_transistors_us = %.3f"
        settle_model          "settle_model_us = %.3f"
        settle_error_pct      "settle_error_pct = %.2f"
        noise_transistors     "noise_transistors_na = %.5f"
        noise_model           "noise_model_na = %.5f"
        noise_error_pct       "noise_error_pct = %.2f"
    }
    foreach {key format} $formats {
        if {[dict exists $result $key]} { puts [format $format [dict get $result $key]] }
    }
}

proc model::bench {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { error "model: $name is not set" }
    }
    # a mismatch sample has a seed; nominal devices have none
    set nominal [expr {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) in {"" 0}}]
    model::report [model::compare $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        $::env(SIGNOFF_VDD) $nominal]
}

if {[info script] eq $::argv0} {
    if {[catch {model::bench} message]} {
        puts stderr $message
        exit 1
    }
}
