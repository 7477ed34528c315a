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
    variable pins {pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 out vref}
}

# ----------------------------------------------------------------------
# one operating point
# ----------------------------------------------------------------------
# The running channel at code 16, d = 0 and a 200 nA mean, solved from
# zero on nominal devices. Where every homotopy of ngspice fails the
# supply is ramped up from 0.1 V in a DC sweep instead. The result is
# kept only if the channel runs: SUM at VREF and OUT near mid-scale.
proc guess::solve {dir cells process res vdd temp} {
    file mkdir $dir
    set spice::top [file join $guess::root cells smoothread.spice]
    set entry [dict create process $process res $res cap typ hbt typ vdd $vdd temp $temp param_vref 1.5]
    lassign [spice::header $dir $entry 0] header
    set raw [file join $dir op.raw]
    file delete $raw

    set log [spice::ngspice $dir cold [spice::deck $header $cells \
        [join [list "op" [spice::save $dir op.raw] "rusage totiter"] \n]]]
    set method cold
    if {![file exists $raw]} {
        set method ramp
        set log [spice::ngspice $dir ramp [spice::deck $header $cells \
            [join [list [format "dc vdd 0.1 %g 0.05" $vdd] [spice::save $dir op.raw] "rusage totiter"] \n]]]
        if {![file exists $raw]} { error "guess: no operating point at $process $res $vdd V $temp C; see $dir" }
        spice::at_supply $raw $vdd
    }

    # once more from its own node voltages, so that a point from the
    # transient fallback or a ramp is a settled Newton solution
    set homotopy [expr {[regexp {Transient op started} $log] ? "transient" :
                        [regexp {gmin stepping completed} $log] ? "gmin" : "none"}]
    set count [regexp -all -inline -line {^Total iterations = (\d+)\s*$} $log]
    file rename -force $raw [file join $dir start.raw]
    set polish [spice::ngspice $dir polish [spice::deck $header $cells \
        [join [list "op" [spice::save $dir op.raw] "rusage totiter"] \n] [spice::nodesets $dir start.raw]]]
    if {![file exists $raw] || [regexp {gmin stepping|Transient op started} $polish]} {
        error "guess: the operating point at $process $res $vdd V $temp C does not solve from itself; see $dir"
    }

    set state [spice::state $raw]
    foreach node {xdut.sum out vref} {
        if {![dict exists $state $node]} { error "guess: the operating point at $dir has no node $node" }
    }
    if {abs([dict get $state xdut.sum] - [dict get $state vref]) > 0.01 ||
        abs([dict get $state out] - [dict get $state vref]) > 0.1} {
        error "guess: the channel at $process $res $vdd V $temp C is not running (SUM [dict get $state xdut.sum] V, OUT [dict get $state out] V)"
    }
    set result [list $method $homotopy [expr {[llength $count] ? [lindex $count end] : "?"}]]
    set channel [open [file join $dir result] w]
    puts $channel $result
    close $channel
    return $result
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
proc guess::solve_all {work cells} {
    variable jobs
    variable script
    variable running 0
    variable failed {}
    set waiting [guess::conditions]
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $jobs} {
            set condition [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set command [list [info nameofexecutable] $script solve $cells [guess::folder $work $condition] {*}$condition]
            set pipe [open "|$command 2>@1" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list guess::collect $pipe $condition]
            incr running
        }
        vwait guess::running
    }
    if {[llength $failed]} { error "guess: [join $failed {; }]" }
}

proc guess::collect {pipe condition} {
    variable running
    variable failed
    append ::guess::output($pipe) [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} { lappend failed "$condition: [string trim $::guess::output($pipe)]" }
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
    set hierarchy [expr {$variant eq "core" ? "the core as xdut" : "the macro as xdut"}]
    set lines [list \
        "* ----------------------------------------------------------------------" \
        "* $name  -  full-node guess of the running channel" \
        "* ----------------------------------------------------------------------" \
        "* Generated by benches/guess.tcl (make guess); do not edit. Operating" \
        "* points of the channel at code 16, d = 0 and a 200 nA mean, nominal" \
        "* devices, for decks that instantiate $hierarchy. A deck's control" \
        "* block sets guess_temp to its temperature and resets before its first" \
        "* analysis, because a netlist parameter cannot see the temperature." \
        ".param guess_temp = 27" ""]
    set first 1
    foreach condition $conditions {
        lassign $condition process res vdd temp
        foreach key [list $process $res] {
            if {![dict exists $keys $key]} { error "guess: the kit has no corner $key" }
        }
        set state [spice::state [file join [guess::folder $work $condition] op.raw]]
        lappend lines "* guess $process $res $vdd $temp"
        lappend lines [format ".%s (guess_temp == %g && abs(vdd - %g) < 1e-3 && abs(sg13g2_hv_nmos_mueo - %s) < 1e-6 && abs(rsh_rppd - %s) < 1e-6)" \
            [expr {$first ? "if" : "elseif"}] $temp $vdd [dict get $keys $process] [dict get $keys $res]]
        set first 0
        foreach node [lsort [dict keys $state]] {
            if {[string match *#* $node] || !([string match xdut.* $node] || $node in $pins)} { continue }
            if {$variant eq "core"} { set shown [guess::core_name $node] } else { set shown $node }
            lappend lines [format ".nodeset v(%s)=%.6f" $shown [dict get $state $node]]
        }
    }
    lappend lines ".endif"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
proc guess::main {argv} {
    switch -- [lindex $argv 0] {
        solve {
            lassign [lrange $argv 1 end] cells dir process res vdd temp
            puts [guess::solve $dir [file normalize $cells] $process $res $vdd $temp]
        }
        all {
            lassign [lrange $argv 1 end] cells work out
            if {![file readable $cells]} { error "guess: cannot read the cells netlist $cells" }
            set work [file normalize $work]
            file mkdir $out
            guess::solve_all $work [file normalize $cells]
            guess::write $work [file join $out guess.inc] channel [guess::conditions]
            guess::write $work [file join $out guess_core.inc] core [guess::conditions]
            foreach condition [guess::conditions] {
                puts "[join $condition { }]: [string trim [spice::read_file [file join [guess::folder $work $condition] result]]]"
            }
        }
        default {
            error "usage: guess.tcl all CELLS WORK OUT | solve CELLS DIR PROCESS RES VDD TEMP"
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {guess::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
