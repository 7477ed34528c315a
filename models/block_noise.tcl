#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# block_noise.tcl  -  white and 1/f noise terms of the blocks
# ----------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] lib spice.tcl]

namespace eval noise {
    variable root      $spice::root
    variable bound     0.10    ;# largest relative deviation of a fit in its band
    variable rounding  1e-6    ;# share of the spectrum below which a negative term is rounding
    variable decade    10      ;# points per decade
    variable cells     {sr_bias sr_input sr_mirror sr_dac sr_tia sr_buffer}

    # The sg13_hv PMOS flicker falls as 1/f^1.15, so a white plus 1/f fit
    # holds the bound only over about two decades. A band with both terms
    # is therefore centred on the block's own corner frequency, and every
    # band ends about a decade below the block's first pole or zero.
    #
    #  block   quantity  source   node    terms            low    high
    variable fixtures {
        {mirror  current  vmirout  -       {white flicker}  200    20e3}
        {input   current  vinout   -       {flicker}        1      10}
        {ota     voltage  votaref  otaout  {white flicker}  2e3    200e3}
        {rf      current  vrfsum   -       {white}          1      100e3}
        {dac     current  vdacsum  -       {white flicker}  10     10e3}
    }
    # mirror  input pole near 150 kHz, corner near 1 kHz
    # input   The column zero gout/Ccol lies at 160 Hz. Below it the stage
    #         passes only the noise voltage of the pixel node times 1 nS,
    #         whose white part is lost under its 1/f, so only 1/f is fitted.
    # ota     follower peaking above 2 MHz, corner near 15 kHz
    # rf      no DC through Rf, so no flicker term
    # dac     first pole near 1 MHz, corner near 300 Hz

    # Operating point of each fixture, so that a block that is off is
    # never fitted.
    #
    #  block   expression        low      high
    variable levels {
        {mirror  abs(i(vmirout))  1.4e-6   1.8e-6}
        {input   abs(i(vinout))   180e-9   220e-9}
        {ota     v(otaout)        1.49     1.51}
        {dac     v(dacrd)         1.49     1.51}
    }
}

# ----------------------------------------------------------------------
# spectra
# ----------------------------------------------------------------------
# Frequency and power spectral density of every line of a wrdata file.
proc noise::read_spectrum {path} {
    set points {}
    foreach line [spice::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![spice::is_number [lindex $words 0]] || ![spice::is_number [lindex $words 1]]} {
            error "noise: garbled line '$line' in $path"
        }
        lassign $words frequency density
        if {$frequency <= 0 || $density <= 0} { error "noise: non-positive point '$line' in $path" }
        lappend points [list [expr {double($frequency)}] [expr {double($density)}]]
    }
    if {[llength $points] < 3} { error "noise: [llength $points] points in $path, at least 3 are needed" }
    return $points
}

# Largest relative deviation of white + flicker/f from the points.
proc noise::deviation {points white flicker} {
    set worst 0.0
    foreach point $points {
        lassign $point frequency density
        set worst [expr {max($worst, abs(($white + $flicker / $frequency) / $density - 1))}]
    }
    return $worst
}

# ----------------------------------------------------------------------
# fit
# ----------------------------------------------------------------------
# Weighted least squares of S(f) = white + flicker/f, each residual taken
# relative to S, on the log-spaced points of ngspice. The spectrum is
# normalised to its largest value and the frequency to the band's
# geometric mean, which keeps the normal equations near unity.
proc noise::fit {points {terms {white flicker}} {limit ""}} {
    variable bound
    variable rounding
    if {$limit eq ""} { set limit $bound }
    foreach term $terms {
        if {$term ni {white flicker}} { error "noise: unknown term $term" }
    }
    if {[llength $terms] == 0} { error "noise: no term to fit" }

    # scales
    set low  Inf
    set high 0.0
    set peak 0.0
    foreach point $points {
        lassign $point frequency density
        set low  [expr {min($low, $frequency)}]
        set high [expr {max($high, $frequency)}]
        set peak [expr {max($peak, $density)}]
    }
    if {$high <= $low} { error "noise: the points span no band" }
    set centre [expr {sqrt($low * $high)}]

    # normal equations
    set pp 0.0
    set pq 0.0
    set qq 0.0
    set p1 0.0
    set q1 0.0
    foreach point $points {
        lassign $point frequency density
        set p [expr {$peak / $density}]
        set q [expr {$p * $centre / $frequency}]
        set pp [expr {$pp + $p * $p}]
        set pq [expr {$pq + $p * $q}]
        set qq [expr {$qq + $q * $q}]
        set p1 [expr {$p1 + $p}]
        set q1 [expr {$q1 + $q}]
    }

    # free solution
    set white   0.0
    set flicker 0.0
    if {[llength $terms] == 2} {
        set determinant [expr {$pp * $qq - $pq * $pq}]
        if {$determinant <= 1e-12 * $pp * $qq} { error "noise: white and 1/f cannot be told apart in this band" }
        set white   [expr {($p1 * $qq - $q1 * $pq) / $determinant}]
        set flicker [expr {($q1 * $pp - $p1 * $pq) / $determinant}]

        # A negative term is refused, unless it is so small against the
        # spectrum that it is rounding; then the other term is fitted alone.
        set top    [expr {$white + $flicker * $centre / $high}]
        set bottom [expr {$white + $flicker * $centre / $low}]
        if {$white < 0 && ($top <= 0 || -$white > $rounding * $top)} {
            error [format "noise: the fit needs a negative white term (%.3g against %.3g at %g Hz)" \
                [expr {$white * $peak}] [expr {$top * $peak}] $high]
        }
        if {$flicker < 0 && ($bottom <= 0 || -$flicker * $centre / $low > $rounding * $bottom)} {
            error [format "noise: the fit needs a negative flicker term (%.3g/f against %.3g at %g Hz)" \
                [expr {$flicker * $peak * $centre}] [expr {$bottom * $peak}] $low]
        }
        if {$white < 0}   { set terms flicker }
        if {$flicker < 0} { set terms white }
    }
    if {$terms eq "white"} {
        set white   [expr {$p1 / $pp}]
        set flicker 0.0
    } elseif {$terms eq "flicker"} {
        set white   0.0
        set flicker [expr {$q1 / $qq}]
    }

    # back to A^2/Hz and A^2, or V^2/Hz and V^2
    set white   [expr {$white * $peak}]
    set flicker [expr {$flicker * $peak * $centre}]
    set worst [noise::deviation $points $white $flicker]
    if {$worst > $limit} {
        error [format "noise: the fit deviates by %.1f %% between %g and %g Hz, more than %.1f %%" \
            [expr {100 * $worst}] $low $high [expr {100 * $limit}]]
    }
    return [dict create white $white flicker $flicker low $low high $high deviation $worst]
}

# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------
# One deck holds the circuit lines and one .noise for each fixture, in the
# form of the fixtures table. A current is read through a unit H element
# on its holding source, so v() of that node is the current in A/rtHz. A
# voltage is referred to its source. Every source named here needs an AC
# value, because ngspice takes the noise gain from it.
proc noise::run {dir name circuit fixtures {levels {}} {start {}}} {
    variable decade
    set netlist [list "* smoothread block noise" {*}$circuit]
    set control $start
    foreach fixture $fixtures {
        lassign $fixture block quantity source node - low high
        set file [file join $dir $block.txt]
        file delete $file
        if {$quantity eq "current"} {
            lappend netlist [format "h%-8s  %-12s  0  %s  1" $block ${block}noise $source]
            set output  v(${block}noise)
            set vector  onoise_spectrum
        } elseif {$quantity eq "voltage"} {
            set output  v($node)
            set vector  inoise_spectrum
        } else {
            error "noise: unknown quantity $quantity of $block"
        }
        lappend control "noise $output $source dec $decade $low $high" "setplot previous" \
            "let psd = $vector*$vector" "wrdata $file psd" "destroy all"
    }
    lappend control "op"
    foreach level $levels {
        lassign $level block expression
        lappend control "let level_$block = $expression" "print level_$block"
    }
    set log [spice::ngspice $dir $name [join [list {*}$netlist ".control" {*}$control ".endc" ".end"] \n]]

    # operating points
    foreach level $levels {
        lassign $level block expression low high
        if {![regexp -line "^level_$block = (\\S+)\\s*\$" $log -> value] || ![spice::is_number $value]} {
            error "noise: no operating point of $block; see [file join $dir $name.log]"
        }
        if {$value < $low || $value > $high} {
            error "noise: $expression of the $block fixture is $value, outside $low to $high"
        }
    }

    # spectra and fits
    set found [dict create]
    foreach fixture $fixtures {
        lassign $fixture block - - - terms
        if {![spice::written $dir [list $block.txt]]} {
            error "noise: no spectrum of $block; see [file join $dir $name.log]"
        }
        dict set found $block [noise::fit [noise::read_spectrum [file join $dir $block.txt]] $terms]
    }
    return $found
}

# The terms of every block at the corner that header sets, from the leaf
# cells in netlist.
proc noise::blocks {dir header netlist} {
    variable root
    variable fixtures
    variable levels
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "noise: cannot read $path" }
    }
    set pixel [lsearch -inline -regexp [split [spice::read_file [file join $root benches channel.inc]] \n] {^\.model\s+pixmod\s}]
    if {$pixel eq ""} { error "noise: no pixmod model in benches/channel.inc" }
    set circuit [list ".include \"$header\"" ".include \"$netlist\"" $pixel \
        ".include \"[file join $root models block_noise.inc]\"" \
        ".include \"[file join $root benches guess_block_noise.inc]\""]

    # every analysis from the full-node guess at the header's temperature
    lassign [spice::header_condition $header] - temp
    set start [list "alterparam guess_temp = $temp" "reset"]

    set terms [dict create]
    dict for {block fit} [noise::run $dir blocks $circuit $fixtures $levels $start] {
        dict set terms ${block}_white     [dict get $fit white]
        dict set terms ${block}_flicker   [dict get $fit flicker]
        dict set terms ${block}_low_hz    [dict get $fit low]
        dict set terms ${block}_high_hz   [dict get $fit high]
        dict set terms ${block}_deviation [dict get $fit deviation]
    }
    return $terms
}

# ----------------------------------------------------------------------
# run by hand at one corner
# ----------------------------------------------------------------------
proc noise::main {arguments} {
    variable root
    variable cells
    set options [dict create --corner "" --seed 0 --out "" --netlist ""]
    foreach {key value} $arguments {
        if {![dict exists $options $key] || $value eq ""} {
            error "usage: tclsh models/block_noise.tcl --corner NAME ?--seed N? ?--out DIR? ?--netlist FILE?"
        }
        dict set options $key $value
    }
    set corner [dict get $options --corner]
    if {$corner eq ""} { error "noise: --corner is required" }
    set dir [dict get $options --out]
    if {$dir eq ""} { set dir [file join $root build noise $corner] }
    set dir [file normalize $dir]
    file mkdir $dir
    lassign [spice::corner_header $dir $corner [dict get $options --seed]] header

    # schematic leaf cells unless a netlist is given
    set netlist [dict get $options --netlist]
    if {$netlist eq ""} {
        set netlist [file join $dir cells.spice]
        set channel [open $netlist w]
        foreach cell $cells { puts $channel ".include \"[file join $root cells $cell.spice]\"" }
        close $channel
    }
    set netlist [file normalize $netlist]

    dict for {key value} [noise::blocks $dir $header $netlist] {
        puts [format "%s = %.6g" $key $value]
    }
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {noise::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
