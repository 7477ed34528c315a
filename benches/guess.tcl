#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# guess.tcl  -  full-node initial guess of the running channel
# ----------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] lib spice.tcl]

namespace eval guess {
    variable root $spice::root
    variable script [file normalize [info script]]

    # process and passives of every corner and crossing that a deck meets
    variable processes {
        {tt typ}  {ss wcs}  {ff bcs}  {ss bcs}  {ff wcs}
    }
    variable supplies     {3.0 3.3 3.6}
    variable temperatures {-20 27 85}
    variable jobs         4

    # nets of the macro's pins that the guess sets beside its own nodes
    variable pins {pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 out vref en}

    # Output levels of the loop benches away from mid-scale, at the
    # corners and crossings where they run; an operating point there from
    # the mid-scale guess came only by the transient fallback.
    variable levels      {0.17 0.6 2.4 2.83}
    variable loop_conditions {
        {tt typ 3.3 27}  {ss wcs 3.0 -20}  {ff bcs 3.6 85}  {ss wcs 3.0 85}
        {ff bcs 3.0 -20}  {ff bcs 3.0 85}  {ss bcs 3.0 -20}  {ff wcs 3.6 85}
    }

    # At 3.0 V and -20 C with bcs passives, OUT = 2.83 V needs the transient
    # fallback even from its own node voltages, so no guess can spare it
    # there (two crossings, outside CI).
    variable level_skips {{ss bcs 3.0 -20 2.83} {ff bcs 3.0 -20 2.83}}

    # Benches of one block or a few, each guessed from its own netlist at
    # the sign-off corners:
    #   name, its netlist, OUT levels of its level parameter, the node
    #   that must sit at each level (or at a fixed value), the file written
    variable corners {{tt typ 3.3 27} {ss wcs 3.0 -20} {ff bcs 3.6 85}}
    variable decks {
        {tia_alone     benches/tia_alone.sp     {0.17 1.5 2.83}  {out}        guess_tia_alone.inc}
        {buffer_alone  benches/buffer_alone.sp  {0.17 1.5 2.83}  {out}        guess_buffer_alone.inc}
        {dac_step      benches/dac_step.sp      {}               {rd 1.5}     guess_dac_step.inc}
        {block_noise   models/block_noise.inc   {}               {otaout 1.5} guess_block_noise.inc}
        {blocks        models/blocks.inc        {}               {tia_out 1.5} guess_blocks.inc}
        {buffer        models/buffer.inc        {}               {buffer_out 1.5} guess_buffer.inc}
    }
}

# ----------------------------------------------------------------------
# one operating point
# ----------------------------------------------------------------------
# The running channel at code 16, d = 0 and a 200 nA mean, or the centre
# array alone at the 375 nA where its benches start (benches/array.inc),
# on nominal devices. It is solved from the block of an earlier guess file
# at the same condition (seed), where there is one, else from zero. Where
# every homotopy of ngspice fails the supply is ramped up from 0.1 V in a
# DC sweep instead, and where that fails too, the point starts from a
# neighbour's (from, an point.txt of the same fixture at another supply or
# temperature), swept in supply where the neighbour's differs. The result
# is kept only if the channel runs (SUM at VREF and OUT near mid-scale) or
# the array copies its input.
proc guess::solve {dir cells fixture process res vdd temp {from ""} {seed ""}} {
    if {[regexp {^(channel|deck):(.*)$} $fixture -> kind detail] && ($kind eq "deck" || $detail ne "")} {
        return [guess::solve_at $dir $cells $kind $detail $process $res $vdd $temp $seed]
    }
    lassign [guess::prepare $dir $process $res $vdd $temp] header raw

    if {$from ne ""} {
        set method neighbour
        file copy -force $from [file join $dir neighbour.txt]
        set analysis [guess::approach [spice::state $from] $vdd]
        set log [spice::ngspice $dir neighbour [guess::deck $fixture $header $cells $analysis [spice::nodesets $dir neighbour.txt]]]
        if {![file exists $raw]} { error "guess: no operating point at $process $res $vdd V $temp C from $from; see $dir" }
        spice::at_supply $raw $vdd
    } else {
        set nodesets [guess::seed $header $vdd $temp $seed]
        if {[llength $nodesets]} {
            set method seed
            set log [spice::ngspice $dir seed [guess::deck $fixture $header $cells "op" $nodesets]]
        }
        if {![file exists $raw]} {
            set method cold
            set log [spice::ngspice $dir cold [guess::deck $fixture $header $cells "op"]]
        }
    }
    if {![file exists $raw]} {
        set method ramp
        set log [spice::ngspice $dir ramp [guess::deck $fixture $header $cells [format "dc vdd 0.1 %g 0.05" $vdd]]]
        if {![file exists $raw]} { error "guess: no operating point at $process $res $vdd V $temp C; see $dir" }
        spice::at_supply $raw $vdd
    }

    # once more from its own node voltages, so that a point from the
    # transient fallback or a ramp is a settled Newton solution
    set homotopy [expr {[regexp {Transient op started} $log] ? "transient" :
                        [regexp {gmin stepping completed} $log] ? "gmin" : "none"}]
    set count [regexp -all -inline -line {^Total iterations = (\d+)\s*$} $log]
    file rename -force $raw [file join $dir start.txt]
    set polish [spice::ngspice $dir polish [guess::deck $fixture $header $cells "op" [spice::nodesets $dir start.txt]]]
    if {![file exists $raw] || [regexp {gmin stepping|Transient op started} $polish]} {
        error "guess: the operating point at $process $res $vdd V $temp C does not solve from itself; see $dir"
    }
    guess::running $fixture [spice::state $raw] $polish "$fixture at $process $res $vdd V $temp C"
    set result [list $method $homotopy [expr {[llength $count] ? [lindex $count end] : "?"}]]
    set channel [open [file join $dir result] w]
    puts $channel $result
    close $channel
    return $result
}

# A point of a level fixture (channel:LEVEL, the running channel with d
# swept until OUT reaches LEVEL) or of a deck fixture (deck:NAME:LEVEL).
# Either is solved from the mid-scale seed, by the transient fallback if
# it must, and kept only once it solves again from its own node voltages
# with neither gmin stepping nor the fallback.
proc guess::solve_at {dir cells kind detail process res vdd temp seed} {
    lassign [guess::prepare $dir $process $res $vdd $temp] header raw

    if {$kind eq "channel"} {
        set level $detail
        set end [expr {$level < 1.5 ? -0.4 : 0.4}]
        set find [list [format "dc vhalf 0 %g %g" $end [expr {$end / 40.0}]] \
            "meas dc level_at when v(out)=$level" "let level_vhalf = level_at" \
            {echo level_vhalf = $&level_vhalf} {alter vhalf dc = $&level_vhalf} "op"]
        set log [spice::ngspice $dir level [guess::deck channel $header $cells [join $find \n] \
            [spice::nodesets [file dirname $seed] [file tail $seed]]]]
        if {![regexp -line {^level_vhalf = (\S+)\s*$} $log -> vhalf] || ![spice::is_number $vhalf]} {
            error "guess: OUT never reaches $level V at $process $res $vdd V $temp C; see $dir"
        }
        set setup "alter vhalf dc = $vhalf"
        set make [list guess::deck channel $header $cells]
    } else {
        lassign [split $detail :] name level
        set setup [expr {$level eq "" ? "" : "alterparam level = $level\nreset"}]
        set make [list guess::deck_fixture $name $header $cells]
        set log [spice::ngspice $dir cold [{*}$make "$setup\nop"]]
    }
    if {![file exists $raw]} { error "guess: no operating point for $kind $detail at $process $res $vdd V $temp C; see $dir" }
    set homotopy [expr {[regexp {Transient op started} $log] ? "transient" :
                        [regexp {gmin stepping completed} $log] ? "gmin" : "none"}]
    file rename -force $raw [file join $dir start.txt]
    set polish [spice::ngspice $dir polish [{*}$make "$setup\nop" [spice::nodesets $dir start.txt]]]
    if {![file exists $raw] || [regexp {gmin stepping|Transient op started} $polish]} {
        error "guess: the operating point for $kind $detail at $process $res $vdd V $temp C does not solve from itself; see $dir"
    }
    guess::at_level $kind $detail [spice::state $raw] "$kind $detail at $process $res $vdd V $temp C"
    set count [regexp -all -inline -line {^Total iterations = (\d+)\s*$} $polish]
    set result [list $kind $homotopy [expr {[llength $count] ? [lindex $count end] : "?"}]]
    set channel [open [file join $dir result] w]
    puts $channel $result
    close $channel
    return $result
}

# The node that a level fixture sets must lie at its level, within 30 mV.
proc guess::at_level {kind detail state what} {
    variable decks
    if {$kind eq "channel"} {
        set node out
        set value $detail
    } else {
        lassign [split $detail :] name level
        lassign [lindex [lsearch -inline -index 0 $decks $name] 3] node value
        if {$value eq ""} { set value $level }
    }
    if {![dict exists $state $node]} { error "guess: the operating point of the $what has no node $node" }
    if {abs([dict get $state $node] - $value) > 0.03} {
        error "guess: $node of the $what is [dict get $state $node] V, not $value V"
    }
}

# A deck fixture: the netlist of a bench deck, or a netlist include, on
# the cells judged, with the deck's own guess left out.
proc guess::deck_fixture {name header cells control {nodesets {}}} {
    variable decks
    variable root
    set found [lsearch -inline -index 0 $decks $name]
    if {$found eq ""} { error "guess: no deck fixture $name" }
    set path [file join $root [lindex $found 1]]
    set folder [file dirname $path]
    set lines [list "* smoothread $name guess" ".include \"$header\"" ".include \"$cells\""]
    if {[file extension $path] eq ".inc"} {
        lappend lines [lsearch -inline -regexp [split [spice::read_file [file join $root benches channel.inc]] \n] {^\.model\s+pixmod\s}]
        lappend lines ".include \"$path\""
    } else {
        foreach line [lrange [split [spice::read_file $path] \n] 1 end] {
            if {[regexp -nocase {^\.control} $line]} { break }
            if {[regexp -nocase {^\.include\s+(\S+)} $line -> file]} {
                if {[string match *smoothread.spice $file]} {
                    lappend lines [spice::top_text [file join $root cells smoothread.spice]]
                    continue
                }
                if {[string match guess* [file tail $file]]} { continue }
                set line ".include \"[file normalize [file join $folder $file]]\""
            }
            lappend lines $line
        }
    }
    set dir [file dirname $header]
    lappend lines {*}$nodesets ".control" $control [spice::save $dir point.txt] "rusage totiter" ".endc" ".end"
    return [join $lines \n]
}

# The run folder of one point, its header and the point file it writes.
proc guess::prepare {dir process res vdd temp} {
    file mkdir $dir
    set spice::top [file join $guess::root cells smoothread.spice]
    set entry [dict create process $process res $res cap typ hbt typ vdd $vdd temp $temp param_vref 1.5]
    lassign [spice::header $dir $entry 0] header
    set raw [file join $dir point.txt]
    file delete $raw [file join $dir result]
    return [list $header $raw]
}

# The first analysis from a neighbour's point: an op where it lies at the
# same supply, else a DC sweep of the supply from the neighbour's to this
# one, because a jump of 0.3 V left the rppd segments' Newton steps
# wandering where each small step converges.
proc guess::approach {state vdd} {
    if {![dict exists $state vdd]} { error "guess: the neighbour's point has no supply node" }
    set near [dict get $state vdd]
    if {abs($near - $vdd) < 1e-6} { return "op" }
    return [format "dc vdd %g %g %g" $near $vdd [expr {$vdd > $near ? 0.025 : -0.025}]]
}

# The block of an earlier guess file at the header's condition, or none
# where the file or that block is missing. Nodes that the cells no longer
# have are only a start, so a changed cell can take its old guess.
proc guess::seed {header vdd temp path} {
    if {$path eq "" || ![file exists $path]} { return {} }
    if {[catch {spice::guess $header $vdd $temp $path} lines]} {
        if {[string match "*has no guess for*" $lines]} { return {} }
        error $lines
    }
    return $lines
}

# A deck of the fixture whose first analysis is given, writing point.txt.
proc guess::deck {fixture header cells analysis {nodesets {}}} {
    set dir [file dirname $header]
    set control [list $analysis [spice::save $dir point.txt] "rusage totiter"]
    if {$fixture eq "channel"} {
        return [spice::deck $header $cells [join $control \n] $nodesets]
    }
    if {$fixture ne "array"} { error "guess: no fixture $fixture" }
    set control [linsert $control 0 "alter vctl dc = 0.375"]
    lappend control "print i(vin)"
    return [join [list "* smoothread array guess" ".include \"$header\"" ".include \"$cells\"" \
        ".include \"[file join $guess::root benches array.inc]\"" {*}$nodesets \
        ".control" {*}$control ".endc" ".end"] \n]
}

proc guess::running {fixture state log what} {
    if {$fixture eq "channel"} {
        foreach node {xdut.sum out vref} {
            if {![dict exists $state $node]} { error "guess: the operating point of the $what has no node $node" }
        }
        if {abs([dict get $state xdut.sum] - [dict get $state vref]) > 0.01 ||
            abs([dict get $state out] - [dict get $state vref]) > 0.1} {
            error "guess: the $what is not running (SUM [dict get $state xdut.sum] V, OUT [dict get $state out] V)"
        }
        return
    }
    if {![regexp -line {^i\(vin\) = (\S+)\s*$} $log -> current] || ![spice::is_number $current] ||
        abs(abs($current) - 375e-9) > 40e-9} {
        error "guess: the $what does not carry its 375 nA input"
    }
}

# ----------------------------------------------------------------------
# the grid of conditions, several ngspice runs at a time
# ----------------------------------------------------------------------
proc guess::conditions {} {
    variable processes
    variable supplies
    variable temperatures
    set conditions {}
    foreach pair $processes {
        foreach vdd $supplies {
            foreach temp $temperatures { lappend conditions [list {*}$pair $vdd $temp] }
        }
    }
    return $conditions
}

proc guess::folder {work condition} {
    return [file join $work [join $condition _]]
}

# Each condition is solved by a child process of this script; at most
# jobs run at once.
proc guess::solve_all {work cells fixture {seed ""}} {
    variable failed {}
    guess::run_children $work $cells $fixture [lmap condition [guess::conditions] {list $condition "" $seed}]

    # a point that found no way from zero starts from its nearest solved
    # neighbour, the same temperature first
    if {![llength $failed]} { return }
    set retries {}
    foreach entry $failed {
        lassign $entry condition
        set neighbour [guess::neighbour $condition [lmap entry $failed {lindex $entry 0}]]
        if {$neighbour eq ""} { error "guess: $condition: [lindex $entry 1], and no neighbour solved" }
        lappend retries [list $condition [file join [guess::folder $work $neighbour] point.txt]]
    }
    set failed {}
    guess::run_children $work $cells $fixture $retries
    if {[llength $failed]} { error "guess: [join [lmap entry $failed {join $entry {: }}] {; }]" }
}

proc guess::run_children {work cells fixture entries} {
    variable jobs
    variable script
    variable running 0
    while {[llength $entries] || $running} {
        while {[llength $entries] && $running < $jobs} {
            lassign [lindex $entries 0] condition from seed each
            set entries [lrange $entries 1 end]
            set folder [guess::folder $work $condition]
            set what $fixture
            if {$each ne ""} {
                set folder [guess::folder [file join $work $each] $condition]
                set what $each
            }
            set command [list [info nameofexecutable] $script solve $cells $folder $what {*}$condition $from $seed]
            set pipe [open "|$command 2>@1" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list guess::collect $pipe $condition]
            incr running
        }
        vwait guess::running
    }
}

# The solved condition of the same process and passives nearest to one
# that failed: another supply at its temperature, else another
# temperature at its supply, else any.
proc guess::neighbour {condition failed} {
    lassign $condition process res vdd temp
    set best ""
    foreach other [guess::conditions] {
        lassign $other p r v t
        if {$p ne $process || $r ne $res || $other in $failed || $other eq $condition} { continue }
        set distance [expr {abs($v - $vdd) / 0.3 + abs($t - $temp) / 47.0 * 10}]
        if {$best eq "" || $distance < $bestdistance} { set best $other; set bestdistance $distance }
    }
    return $best
}

proc guess::collect {pipe condition} {
    variable running
    variable failed
    append ::guess::output($pipe) [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} { lappend failed [list $condition [string trim $::guess::output($pipe)]] }
    unset ::guess::output($pipe)
    incr running -1
}

# ----------------------------------------------------------------------
# the include files
# ----------------------------------------------------------------------
# Kit parameters that tell a deck's process and passives apart, read
# from the kit's corner libraries.
proc guess::kit_keys {} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set keys [dict create]
    foreach {file prefix name} {cornerMOShv.lib mos_ sg13g2_hv_nmos_mueo cornerRES.lib res_ rsh_rppd} {
        set section ""
        foreach line [split [spice::read_file [file join $models $file]] \n] {
            if {[regexp -nocase {^\.lib\s+(\S+)} $line -> section]} { continue }
            if {[regexp "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)" $line -> value] && [string match $prefix* $section]} {
                dict set keys [string range $section [string length $prefix] end] $value
            }
        }
    }
    return $keys
}

# The node's name in a deck that instantiates the core as xdut.
proc guess::core_name {node} {
    if {[regsub {^xdut\.xcore\.} $node xdut. node]} { return $node }
    if {$node in {xdut.sum xdut.dacrd}} { return [string range $node 5 end] }
    if {[string match xdut.* $node]} { error "guess: no core name for $node" }
    return $node
}

proc guess::write {work path variant conditions {keys {}}} {
    variable pins
    if {![dict size $keys]} { set keys [guess::kit_keys] }
    set name [file tail $path]
    set what [dict get {
        channel "decks that instantiate the macro as xdut, from the running channel at code 16, d = 0 and a 200 nA mean"
        core    "decks that instantiate the core as xdut, from the running channel at code 16, d = 0 and a 200 nA mean"
        channel_schematic "runs of the trim procedure on the schematic array, from the running channel at code 16, d = 0 and a 200 nA mean"
        array   "the centre array's benches (benches/array.inc), at the 375 nA where their sweeps start"
    } $variant]
    set lines [list \
        "* ----------------------------------------------------------------------" \
        "* $name  -  full-node guess of the running channel" \
        "* ----------------------------------------------------------------------"]
    set text "Generated by benches/guess.tcl (make guess); do not edit. Operating\
        points on nominal devices for $what. A deck's control block sets guess_temp\
        to its temperature and resets before its first analysis, because a netlist\
        parameter cannot see the temperature."
    lappend lines {*}[guess::comment $text] ".param guess_temp = 27" ""
    set first 1
    foreach condition $conditions {
        lassign $condition process res vdd temp
        foreach key [list $process $res] {
            if {![dict exists $keys $key]} { error "guess: the kit has no corner $key" }
        }
        set state [spice::state [file join [guess::folder $work $condition] point.txt]]
        lappend lines "* guess $process $res $vdd $temp"
        lappend lines [format ".%s (guess_temp == %g && abs(vdd - %g) < 1e-3 && abs(sg13g2_hv_nmos_mueo - %s) < 1e-6 && abs(rsh_rppd - %s) < 1e-6)" \
            [expr {$first ? "if" : "elseif"}] $temp $vdd [dict get $keys $process] [dict get $keys $res]]
        set first 0
        foreach node [lsort [dict keys $state]] {
            set shown $node
            if {[string match *#* $node]} { continue }
            if {$variant eq "array"} {
                if {$node eq "vdd"} { continue }
            } elseif {!([string match xdut.* $node] || $node in $pins)} {
                continue
            } elseif {$variant eq "core"} {
                set shown [guess::core_name $node]
            }
            lappend lines [format ".nodeset v(%s)=%.6f" $shown [dict get $state $node]]
        }
    }
    lappend lines ".endif"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The loop benches' levels, their blocks put first in guess_core.inc, and
# the deck fixtures, each in its own file.
proc guess::levels_and_decks {work cells out} {
    variable failed {}
    set entries [guess::level_entries $work]
    guess::run_children $work $cells "" $entries
    if {[llength $failed]} { error "guess: [join [lmap entry $failed {join $entry {: }}] {; }]" }
    guess::write_level_files $work $out
    foreach entry $entries {
        lassign $entry condition - - fixture
        set result [spice::read_file [file join [guess::folder [file join $work $fixture] $condition] result]]
        puts "$fixture [join $condition { }]: [string trim $result]"
    }
}

# Every point, {condition from seed fixture}, one child each. A level
# point starts from the mid-scale point of its condition.
proc guess::level_entries {work} {
    variable levels
    variable loop_conditions
    variable level_skips
    variable decks
    variable corners
    set entries {}
    foreach condition $loop_conditions {
        set mid [file join [guess::folder [file join $work channel] $condition] point.txt]
        foreach level $levels {
            if {[list {*}$condition $level] in $level_skips} { continue }
            lappend entries [list $condition "" $mid channel:$level]
        }
    }
    foreach deck $decks {
        lassign $deck name - deck_levels
        foreach condition $corners {
            foreach level [expr {[llength $deck_levels] ? $deck_levels : {""}}] {
                lappend entries [list $condition "" "" [string trimright deck:$name:$level :]]
            }
        }
    }
    return $entries
}

proc guess::write_level_files {work out} {
    variable levels
    variable loop_conditions
    variable level_skips
    variable decks
    variable corners
    set keys [guess::kit_keys]
    set blocks {}
    foreach condition $loop_conditions {
        foreach level $levels {
            if {[list {*}$condition $level] in $level_skips} { continue }
            lappend blocks [list $condition channel:$level $level]
        }
    }
    guess::write_levels $work [file join $out guess_core.inc] $blocks $keys core guess_level
    foreach deck $decks {
        lassign $deck name path deck_levels - file
        set blocks {}
        foreach condition $corners {
            foreach level [expr {[llength $deck_levels] ? $deck_levels : {""}}] {
                lappend blocks [list $condition [string trimright deck:$name:$level :] $level]
            }
        }
        guess::write_levels $work [file join $out $file] $blocks $keys deck level $path
    }
}

# Comment lines of at most 72 characters.
proc guess::comment {text} {
    set lines {}
    set line "*"
    foreach word $text {
        if {[string length "$line $word"] > 72} { lappend lines $line; set line "*" }
        append line " $word"
    }
    lappend lines $line
    return $lines
}

# Level blocks ahead of the mid-scale blocks of a core guess, or a deck
# fixture's whole file. Each block's condition adds its level parameter.
proc guess::write_levels {work path blocks keys variant parameter {source ""}} {
    if {$variant eq "core"} {
        set lines [split [string trimright [spice::read_file $path] \n] \n]
        set first [lsearch -regexp $lines {^\.if }]
        if {$first < 0} { error "guess: $path has no mid-scale blocks" }
        set head [lrange $lines 0 $first-1]
        set tail [lreplace [lrange $lines $first end] 0 0 [regsub {^\.if } [lindex $lines $first] ".elseif "]]
        set param [lsearch -exact $head ".param guess_temp = 27"]
        set head [concat [lrange $head 0 2] [guess::comment "Generated by benches/guess.tcl (make guess); do not edit.\
            Operating points on nominal devices for decks that instantiate the core as xdut: first\
            at the loop benches' far output levels, where a deck sets guess_level, then from the\
            running channel at code 16, d = 0 and a 200 nA mean. A deck's control block sets\
            guess_temp to its temperature and resets before its first analysis, because a netlist\
            parameter cannot see the temperature."] [list ".param guess_temp = 27" ".param guess_level = 1.5"]]
    } else {
        set name [file tail $path]
        set head [list \
            "* ----------------------------------------------------------------------" \
            "* $name  -  full-node guess of a bench of one block" \
            "* ----------------------------------------------------------------------"]
        lappend head {*}[guess::comment "Generated by benches/guess.tcl (make guess); do not edit.\
            Operating points on nominal devices for $source at the sign-off corners. The deck\
            sets guess_temp to its temperature, and its level where it has one, and resets\
            before each analysis."] ".param guess_temp = 27"
        set tail {}
    }
    lappend head ""
    set first 1
    foreach block $blocks {
        lassign $block condition fixture level
        lassign $condition process res vdd temp
        set state [spice::state [file join [guess::folder [file join $work $fixture] $condition] point.txt]]
        set test [format "guess_temp == %g && abs(vdd - %g) < 1e-3 && abs(sg13g2_hv_nmos_mueo - %s) < 1e-6 && abs(rsh_rppd - %s) < 1e-6" \
            $temp $vdd [dict get $keys $process] [dict get $keys $res]]
        if {$level ne ""} { set test "abs($parameter - $level) < 1e-3 && $test" }
        lappend head [expr {$level eq "" ? "* guess $process $res $vdd $temp" : "* guess level $level $process $res $vdd $temp"}] \
            ".[expr {$first ? "if" : "elseif"}] ($test)"
        set first 0
        foreach node [lsort [dict keys $state]] {
            if {![spice::code_free $node] || $node eq "vdd"} { continue }
            set shown $node
            if {$variant eq "core"} {
                if {!([string match xdut.* $node] || $node in $guess::pins)} { continue }
                set shown [guess::core_name $node]
            }
            lappend head [format ".nodeset v(%s)=%.6f" $shown [dict get $state $node]]
        }
    }
    if {$variant ne "core"} { lappend tail ".endif" }
    set channel [open $path w]
    puts $channel [join [concat $head $tail] \n]
    close $channel
}

# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
# Schematic cells: those of the array's fixture, for the bench that reads
# device quantities, or of the whole channel, for the operators' trim.
proc guess::schematic_cells {work name cells} {
    set text ""
    foreach cell $cells {
        append text [spice::read_file [file join $guess::root cells $cell.spice]] \n
    }
    set path [file join $work $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc guess::main {argv} {
    switch -- [lindex $argv 0] {
        solve {
            lassign [lrange $argv 1 end] cells dir fixture process res vdd temp from seed
            puts [guess::solve $dir [file normalize $cells] $fixture $process $res $vdd $temp $from $seed]
        }
        all {
            lassign [lrange $argv 1 end] cells work out
            if {![file readable $cells]} { error "guess: cannot read the cells netlist $cells" }
            set work [file normalize $work]
            set cells [file normalize $cells]
            file mkdir $out $work
            set conditions [guess::conditions]
            set channel_cells {sr_bias sr_input sr_mirror sr_dac sr_tia sr_buffer}
            set runs [list \
                channel $cells [list guess.inc channel guess_core.inc core] \
                channel_schematic [guess::schematic_cells $work channel_schematic $channel_cells] \
                    [list guess_schematic.inc channel_schematic] \
                array $cells [list guess_array.inc array] \
                array_schematic [guess::schematic_cells $work array_schematic {sr_bias sr_input sr_mirror}] \
                    [list guess_array_schematic.inc array]]
            # Each fixture starts from the file that it writes, as committed.
            foreach {fixture netlist files} $runs {
                set seed [file normalize [file join $out [lindex $files 0]]]
                guess::solve_all [file join $work $fixture] $netlist [lindex [split $fixture _] 0] $seed
                foreach {file variant} $files {
                    guess::write [file join $work $fixture] [file join $out $file] $variant $conditions
                }
                foreach condition $conditions {
                    set result [spice::read_file [file join [guess::folder [file join $work $fixture] $condition] result]]
                    puts "$fixture [join $condition { }]: [string trim $result]"
                }
            }
            guess::levels_and_decks $work $cells $out
        }
        default {
            error "usage: guess.tcl all CELLS WORK OUT | solve CELLS DIR FIXTURE PROCESS RES VDD TEMP ?FROM? ?SEED?"
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {guess::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
