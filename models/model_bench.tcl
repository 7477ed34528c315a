#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# model_bench.tcl  -  Verilog-A model against the transistor channel
# ----------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] blocks.tcl]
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
    # the codes whose DAC current a mismatch sample's offset reads
    variable mid_codes {15 16}
    variable card_names {
        vpix vslope convn convc ioffn ioffc gm200 alpha cm ratio ratio1 csum rf cf again gbw vostia
        gbuf vosp vospn vosn vthn vthp vband bw srise sfall vlow vhigh clow chigh idd ipd
    }
}

# ----------------------------------------------------------------------
# parameters and model card
# ----------------------------------------------------------------------
# What the gain, the dynamics and the noise depend on comes from the block
# benches at nominal devices, so on nominal devices the model's gain,
# settling and noise are predictions. The channel's copy gives the DAC's
# current at each code and the supply current, and on a mismatch sample
# also the OTA's and the buffer's offsets and the mirror ratio's
# deviation, which makes the sample's offset a fit. A sample needs the
# blocks' DC sweeps and the DAC at mid-scale alone.
proc model::parameters {dir header netlist nominal} {
    variable mid_codes
    set blocks [blocks::parameters $dir $header $netlist $nominal]
    set codes [expr {$nominal ? [lsearch -all [lrepeat 32 x] x] : $mid_codes}]
    set data [probe::run $dir $header $netlist $codes]
    return [list [dict merge $blocks [probe::terms $data $blocks [expr {!$nominal}]]] $blocks $data]
}

# A parameter that neither the blocks nor the probe took is left out of
# the card, and the model runs with its default there; each DAC code
# named must be present.
proc model::card {path found {noise {}} {codes all}} {
    variable card_names
    variable noise_names
    set words {}
    foreach name $card_names {
        if {[dict exists $found $name]} { lappend words [format "%s=%.10g" $name [dict get $found $name]] }
    }
    if {$codes eq "all"} { set codes [lsearch -all [lrepeat 32 x] x] }
    foreach code $codes {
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
# The model's OUT over the probe's transfer sweep and over the codes from
# first to last at d = 0.
proc model::model_sweeps {dir header netlist card {first 0} {last 31}} {
    model::use_model $dir $card
    set count [expr {$last - $first + 1}]
    set units [list \
        [list [join [list "dc vhalf -0.3 0.3 0.025" [spice::write $dir model_transfer]] \n] model_transfer.txt 25] \
        [list [join [list "dc vcode $first $last 1" [spice::write $dir model_codes]] \n] model_codes.txt $count]]
    spice::session $dir model $header $netlist $units
    return [list [spice::values [file join $dir model_transfer.txt] 25] \
        [spice::values [file join $dir model_codes.txt] $count]]
}

# Gain in mV/nA between d = -225 and +225 nA of a 25-point sweep from
# -300 to +300 nA, and the offset in nA with the DAC at mid-scale, half
# way between codes 15 and 16, from OUT at d = 0 over the codes from
# first on.
proc model::gain {transfer} {
    if {[llength $transfer] != 25} { error "model: a transfer sweep of [llength $transfer] points" }
    set gain [expr {1e3 * ([lindex $transfer 21] - [lindex $transfer 3]) / 450.0}]
    if {$gain <= 0} { error "model: a gain of $gain mV/nA" }
    return $gain
}

proc model::untrimmed {transfer codes {first 0}} {
    variable vref
    if {$first > 15 || $first + [llength $codes] < 17} {
        error "model: codes $first to [expr {$first + [llength $codes] - 1}] leave out 15 or 16"
    }
    set middle [expr {([lindex $codes 15-$first] + [lindex $codes 16-$first]) / 2.0}]
    return [expr {1e3 * ($middle - $vref) / [model::gain $transfer]}]
}

# ----------------------------------------------------------------------
# settling on the window step
# ----------------------------------------------------------------------
# d steps from -300 to +300 nA, the centre falling from 350 to 50 nA,
# with the bench's 200 ns pixel edges, and is judged over 40 us. The run
# starts at d = 0, where the guess was taken, and ramps to -300 nA over
# 2 us first, because an operating point solved at -300 nA from the guess
# failed at ss.
proc model::settling {dir header netlist name {start snapshot.raw}} {
    variable root
    set file [file join $dir $name.txt]
    set lines [list "alter @vhalf\[pwl\] = \[ 0 0 2u -0.3 30u -0.3 30.2u 0.3 \]" \
        "tran 20n 70.2u 0 50n" \
        "meas tran out_end find v(out) at=70.2u" \
        "set settle_node = out" "let settle_start = 30.2u" "let settle_target = out_end" \
        ".include $root/benches/settle.inc" \
        "echo \"settle_us = \$&settle_us\" > $file"]
    spice::session $dir $name $header $netlist [list [list [join $lines \n] $name.txt 1]] $start
    set text [spice::read_file $file]
    if {![regexp {settle_us = (\S+)} $text -> value] || ![spice::is_number $value]} {
        error "model: no settle_us in $file"
    }
    return $value
}

# ----------------------------------------------------------------------
# input-referred noise
# ----------------------------------------------------------------------
# vhalf carries d at 1 uA/V, so its input-referred voltage is d in uA.
proc model::noise {dir header netlist name {start snapshot.raw}} {
    set lines [list "noise v(out) vhalf dec 20 100 100k" "setplot noise2" \
        "echo \"in_rms_na = \$&inoise_total\" > [file join $dir $name.txt]"]
    spice::session $dir $name $header $netlist [list [list [join $lines \n] $name.txt 1]] $start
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
# sample's card has no dynamics, which its DC sweeps never reach.
proc model::compare {dir header netlist nominal} {
    lassign [model::parameters $dir $header $netlist $nominal] found blocks data
    lassign [blocks::header $dir $header] nominal_header - - vref
    set noise {}
    if {$nominal} { set noise [noise::blocks $dir $nominal_header $netlist] }
    set codes [dict get $data code_numbers]
    set first [lindex $codes 0]
    set card [model::card [file join $dir card.spice] $found $noise $codes]

    set transistor_transfer [probe::column [dict get $data transfer] out]
    set transistor_codes [probe::column [dict get $data codes] out]
    lassign [model::model_sweeps $dir $header $netlist $card $first [lindex $codes end]] model_transfer model_codes
    set result [dict merge [dict filter $found key rf cf csum convn convc again gbw gbuf bw srise sfall] \
        [dict create \
            ratio                 [dict get $blocks ratio] \
            gain_transistors      [model::gain $transistor_transfer] \
            gain_model            [model::gain $model_transfer] \
            untrimmed_transistors [model::untrimmed $transistor_transfer $transistor_codes $first] \
            untrimmed_model       [model::untrimmed $model_transfer $model_codes $first]]]
    dict for {name factor} [blocks::shares $blocks $vref] { dict set result share_$name $factor }
    dict set result gain_error_pct [model::difference_pct [dict get $result gain_model] [dict get $result gain_transistors]]
    dict set result offset_error_na [expr {abs([dict get $result untrimmed_model] - [dict get $result untrimmed_transistors])}]
    if {!$nominal} {
        dict set result untrimmed_fit [dict get $result untrimmed_model]
        dict unset result untrimmed_model
        foreach key {vostia ratio_deviation} { dict set result $key [dict get $found $key] }
        return $result
    }

    model::use_transistors
    dict set result settle_transistors [model::settling $dir $header $netlist settle_transistors probe.raw]
    dict set result noise_transistors [model::noise $dir $header $netlist noise_transistors probe.raw]
    model::use_model $dir $card
    dict set result settle_model [model::settling $dir $header $netlist settle_model]
    dict set result noise_model [model::noise $dir $header $netlist noise_model]
    dict set result settle_error_pct [model::difference_pct [dict get $result settle_model] [dict get $result settle_transistors]]
    dict set result noise_error_pct [model::difference_pct [dict get $result noise_model] [dict get $result noise_transistors]]
    foreach key {pole50_hz pole200_hz pole200_model_hz} {
        dict set result $key [dict get $found $key]
    }
    return $result
}

# Block parameters first, then each block's factor of the predicted gain,
# then the comparisons. A mismatch sample's offset is printed as a fit.
proc model::report {result} {
    set formats {
        rf                    "model_rf_ohm = %.7g"
        cf                    "model_cf_pf = %.5f"
        csum                  "model_sum_capacitance_pf = %.5f"
        convn                 "model_conveyance_neighbour = %.8f"
        convc                 "model_conveyance_centre = %.8f"
        ratio                 "model_mirror_ratio = %.7f"
        again                 "model_ota_gain = %.6g"
        gbw                   "model_ota_gbw_mhz = %.4f"
        gbuf                  "model_buffer_gain = %.8f"
        bw                    "model_buffer_bandwidth_mhz = %.4f"
        srise                 "model_buffer_slew_rise_v_per_us = %.4f"
        sfall                 "model_buffer_slew_fall_v_per_us = %.4f"
        share_rf              "gain_share_rf = %.6f"
        share_conveyance      "gain_share_conveyance = %.8f"
        share_mirror          "gain_share_mirror = %.8f"
        share_ota_loop        "gain_share_ota_loop = %.8f"
        share_buffer          "gain_share_buffer = %.8f"
        share_columns         "gain_share_columns = %.8f"
        share_gain            "gain_blocks_mv_per_na = %.6f"
        gain_transistors      "gain_transistors_mv_per_na = %.6f"
        gain_model            "gain_model_mv_per_na = %.6f"
        gain_error_pct        "gain_error_pct = %.5f"
        vostia                "fit_ota_offset_mv = %.4f"
        ratio_deviation       "fit_mirror_ratio_deviation = %.7f"
        untrimmed_transistors "offset_untrimmed_transistors_na = %.4f"
        untrimmed_model       "offset_untrimmed_model_na = %.4f"
        untrimmed_fit         "offset_untrimmed_model_fit_na = %.4f"
        offset_error_na       "offset_error_na = %.4f"
        pole50_hz             "mirror_pole_50na_hz = %.6g"
        pole200_hz            "mirror_pole_200na_hz = %.6g"
        pole200_model_hz      "mirror_pole_200na_model_hz = %.6g"
        settle_transistors    "settle_transistors_us = %.3f"
        settle_model          "settle_model_us = %.3f"
        settle_error_pct      "settle_error_pct = %.2f"
        noise_transistors     "noise_transistors_na = %.5f"
        noise_model           "noise_model_na = %.5f"
        noise_error_pct       "noise_error_pct = %.2f"
    }
    set scales {cf 1e12 csum 1e12 gbw 1e-6 bw 1e-6 srise 1e-6 sfall 1e-6 vostia 1e3}
    foreach {key format} $formats {
        if {![dict exists $result $key]} { continue }
        set value [dict get $result $key]
        if {[dict exists $scales $key]} { set value [expr {$value * [dict get $scales $key]}] }
        puts [format $format $value]
    }
}

proc model::bench {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} { error "model: $name is not set" }
    }
    # a mismatch sample has a seed; nominal devices have none
    set nominal [expr {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) in {"" 0}}]
    model::report [model::compare $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $nominal]
}

if {[info script] eq $::argv0} {
    if {[catch {model::bench} message]} {
        puts stderr $message
        exit 1
    }
}
