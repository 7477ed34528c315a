# ----------------------------------------------------------------------
# spice.tcl  -  channel decks, ngspice runs and their output files
# ----------------------------------------------------------------------
package require Tcl 8.6

namespace eval spice {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable top        ""
    variable iterations 0
    variable uncounted  0
}

# ----------------------------------------------------------------------
# deck assembly and ngspice
# ----------------------------------------------------------------------
# The top level is read without its .include lines, because the leaf
# cells come from the netlist that is being judged.
proc spice::top_text {path} {
    if {$path eq ""} { return "" }
    set text ""
    foreach line [split [spice::read_file $path] \n] {
        if {![regexp -nocase {^\s*\.include\s} $line]} { append text $line \n }
    }
    return $text
}

proc spice::read_file {path} {
    if {![file readable $path]} { error "spice: cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::deck {header netlist control {extra {}}} {
    variable root
    variable top
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "spice: cannot read $path" }
    }
    set lines [list "* smoothread channel run" \
        ".include \"$header\"" ".include \"$netlist\"" [spice::top_text $top] \
        ".include \"$root/benches/channel.inc\"" ".include \"$root/benches/sweep.inc\"" \
        ".include \"$root/benches/enable.inc\"" \
        "vdd  vdd  0  {vdd}" \
        "xdut vdd 0 vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8" \
        "+    trim4 trim3 trim2 trim1 trim0 en out smoothread" \
        "" "* trim pins decoded from one code source, at the rails of VDD as it is swept" \
        "vcode  code  0  dc 16"]
    foreach bit {4 3 2 1 0} {
        set weight [expr {1 << $bit}]
        lappend lines [format "btrim%d  trim%d  0  v = v(vdd)*(floor(v(code)/%d + 1e-3) - 2*floor(v(code)/%d + 1e-3))" \
            $bit $bit $weight [expr {2 * $weight}]]
    }
    lappend lines {*}$extra ".control" $control ".endc" ".end"
    return [join $lines \n]
}

# Runs one deck and returns its log. Whether each analysis gave its
# result is judged by the files it was to write, never by the exit code.
proc spice::ngspice {dir name text} {
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    catch {exec ngspice -b $deck >& $log}
    return [spice::read_file $log]
}

# Runs units, each {control files ?counts?}, in one deck. The kit's
# transistor and rppd models carry no Newton limiting, so ngspice reaches
# an operating point from zero only by gmin stepping, some 3000 Newton
# iterations a time. The deck therefore starts every analysis from a
# snapshot of this run (a file name) or from the committed full-node
# guess of the running channel ({guess VDD TEMP}, at the header's
# process). A unit whose files are missing, or short of their counts of
# values (a sweep that ngspice aborted part way), runs again alone. A
# unit that fails twice is an error.
proc spice::session {dir name header netlist units {start snapshot.raw}} {
    set control {}
    foreach unit $units {
        lassign $unit lines files
        foreach file $files { file delete [file join $dir $file] }
        lappend control "destroy all" $lines
    }
    lappend control "rusage totiter"
    if {[lindex $start 0] eq "guess"} {
        set nodesets [spice::guess $header {*}[lrange $start 1 end] [spice::guess_path $netlist]]
    } else {
        set nodesets [spice::nodesets $dir $start]
    }
    spice::count [spice::ngspice $dir $name [spice::deck $header $netlist [join $control \n] $nodesets]]
    set index 0
    foreach unit $units {
        lassign $unit lines files counts
        if {[spice::written $dir $files $counts]} { continue }
        foreach file $files { file delete [file join $dir $file] }
        set retry $name.retry[incr index]
        spice::count [spice::ngspice $dir $retry [spice::deck $header $netlist "$lines\nrusage totiter" $nodesets]]
        if {![spice::written $dir $files $counts]} {
            error "spice: ngspice found no operating point for [join $files {, }]; see [file join $dir $retry.log]"
        }
    }
}

# Newton iterations of one ngspice run, from its last rusage line, added
# to the running total. A run that stopped before that line is counted
# apart, so that the total is never reported short.
proc spice::count {log} {
    variable iterations
    variable uncounted
    set found [regexp -all -inline -line {^Total iterations = (\d+)\s*$} $log]
    if {![llength $found]} {
        incr uncounted
        return ""
    }
    incr iterations [lindex $found end]
    return [lindex $found end]
}

# Every file is there and not empty, and holds its count of lines, if given.
proc spice::written {dir files {counts {}}} {
    foreach file $files count $counts {
        set path [file join $dir $file]
        if {![file exists $path] || [file size $path] == 0} { return 0 }
        if {$count ne "" && [llength [spice::lines $path]] != $count} { return 0 }
    }
    return 1
}

# The lines of a file that are not blank.
proc spice::lines {path} {
    return [lsearch -all -inline -not -regexp [split [spice::read_file $path] \n] {^\s*$}]
}

# A finite real number; Tcl's own test also takes nan and inf.
proc spice::is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# Node voltages at the last point of an ASCII rawfile, as a dict. A file
# that is cut short or holds a value that is not a number is refused.
proc spice::state {path} {
    set lines [split [spice::read_file $path] \n]
    set start [lsearch -exact $lines "Variables:"]
    set values [lsearch -exact $lines "Values:"]
    set count ""
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)$} $line -> count]} { break }
    }
    if {$start < 0 || $values < $start || $count eq "" || $values - $start - 1 != $count} {
        error "spice: $path is not an ASCII rawfile"
    }
    set names {}
    foreach line [lrange $lines $start+1 $values-1] {
        lassign [regexp -all -inline {\S+} $line] - name kind
        lappend names $name $kind
    }
    set numbers [regexp -all -inline {\S+} [join [lrange $lines $values+1 end] " "]]
    set width [expr {$count + 1}]
    if {[llength $numbers] == 0 || [llength $numbers] % $width != 0} {
        error "spice: $path holds no whole point"
    }
    set state [dict create]
    foreach {name kind} $names value [lrange $numbers end-[expr {$count - 1}] end] {
        if {![spice::is_number $value]} { error "spice: garbled value '$value' in $path" }
        if {$kind eq "voltage" && [regexp {^v\((.*)\)$} $name -> node]} { dict set state $node $value }
    }
    return $state
}

# The supply and temperature that a header sets.
proc spice::header_condition {header} {
    set text [spice::read_file $header]
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd] || ![spice::is_number $vdd]} {
        error "spice: $header sets no supply"
    }
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temp] || ![spice::is_number $temp]} {
        error "spice: $header sets no temperature"
    }
    return [list $vdd $temp]
}

# Control lines that save the current plot as the snapshot file name
proc spice::save {dir name} {
    return "set filetype=ascii\nwrite [file join $dir $name]"
}

# A snapshot kept from a DC sweep of VDD must lie at the supply it stands
# for; a sweep that stopped short is refused.
proc spice::at_supply {path vdd} {
    set state [spice::state $path]
    if {![dict exists $state vdd] || abs([dict get $state vdd] - $vdd) > 1e-6} {
        error "spice: the snapshot $path is not at $vdd V"
    }
}

# .nodeset lines from a snapshot, less the sweep variable and the nodes
# that a code sets. The DAC's trim complements are left out too, because
# held at their old rail they stall Newton at every other code.
proc spice::nodesets {dir {snapshot snapshot.raw}} {
    set path [file join $dir $snapshot]
    if {![file exists $path]} { return {} }
    set lines {}
    dict for {node value} [spice::state $path] {
        if {[spice::code_free $node]} { lappend lines ".nodeset v($node)=$value" }
    }
    return $lines
}

proc spice::code_free {node} {
    return [expr {![string match *#* $node] && ![regexp {^(v-sweep|code|trim\d)$|\.t\dn$} $node]}]
}

# ----------------------------------------------------------------------
# full-node guess of the running channel
# ----------------------------------------------------------------------
# The guess for the view of the centre array that a netlist holds: the
# schematic names its units' inner nets (u11s1 and so on), while the
# extracted array names them by position. A netlist without the array (a
# synthetic channel) takes the channel's own guess, whose nodes it lacks.
proc spice::guess_path {netlist} {
    variable root
    set inside 0
    set found ""
    foreach line [split [spice::read_file $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+sr_mirror\s} $line]} {
            set inside 1
            set found extracted
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {\mu11s1\M} $line]} {
            set found schematic
        }
    }
    set name [expr {$found eq "schematic" ? "guess_schematic.inc" : "guess.inc"}]
    return [file join $root benches $name]
}

# benches/guess.inc holds one block of .nodeset lines for each process,
# passives, supply and temperature, each under a line
# "* guess PROCESS RES VDD TEMP". The blocks read here are those of the
# header's process and passives, less the nodes that a code sets.
proc spice::guess {header vdd temp {path ""}} {
    variable root
    if {$path eq ""} { set path [file join $root benches guess.inc] }
    set text [spice::read_file $header]
    if {![regexp -line {cornerMOShv\.lib\s+mos_(\w\w)(_mismatch)?\s*$} $text -> process] ||
        ![regexp -line {cornerRES\.lib\s+res_(\w+?)(_mismatch)?\s*$} $text -> res]} {
        error "spice: $header names no MOS or resistor corner"
    }
    set lines {}
    set inside 0
    foreach line [split [spice::read_file $path] \n] {
        if {[regexp {^\* guess (\S+) (\S+) (\S+) (\S+)$} $line -> p r v t]} {
            set inside [expr {$p eq $process && $r eq $res && abs($v - $vdd) < 1e-6 && abs($t - $temp) < 1e-6}]
            if {$inside && [llength $lines]} { error "spice: $path has two guesses for $process $res $vdd V $temp C" }
        } elseif {$inside && [regexp {^\.nodeset v\(([^)]+)\)=(\S+)$} $line -> node value]} {
            if {![spice::is_number $value]} { error "spice: garbled line '$line' in $path" }
            if {[spice::code_free $node]} { lappend lines $line }
        } elseif {$inside && ![regexp {^(\.if|\.elseif|\.endif|\*|\s*$)} $line]} {
            error "spice: garbled line '$line' in $path"
        }
    }
    if {![llength $lines]} { error "spice: $path has no guess for $process, res $res, $vdd V, $temp C" }
    return $lines
}

# The output column of a file from wrdata. A value that is not a number,
# or a count other than expected, makes the run void.
proc spice::values {path count} {
    set found {}
    foreach line [spice::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set value [lindex $words end]
        if {[llength $words] != 2 || ![spice::is_number $value]} { error "spice: garbled line '$line' in $path" }
        lappend found $value
    }
    if {[llength $found] != $count} {
        error "spice: expected $count values in $path, ngspice gave [llength $found]"
    }
    return $found
}

# wrdata of the output, one value a line after the sweep value
proc spice::write {dir name} {
    return "wrdata [file join $dir $name.txt] v(out)"
}

proc spice::condition {vdd temp} {
    return "option temp=$temp\nalter vdd dc = $vdd"
}

# ----------------------------------------------------------------------
# corners outside the sign-off command
# ----------------------------------------------------------------------
# The [[corner]] tables of the locked limits file, as a dict of dicts.
proc spice::corners {path} {
    set table [dict create]
    set name ""
    foreach line [split [spice::read_file $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set name ""
            set inside [expr {$line eq {[[corner]]}}]
            continue
        }
        if {![info exists inside] || !$inside} { continue }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
            if {$key eq "name"} { set name $value; dict set table $name [dict create res typ cap typ hbt typ] }
            if {$name ne ""} { dict set table $name $key $value }
        } elseif {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value] && $name ne ""} {
            dict set table $name $key $value
        } elseif {[regexp {^params\s*=\s*\{(.*)\}} $line -> inner] && $name ne ""} {
            foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+)} $inner] {
                dict set table $name param_$key $value
            }
        }
    }
    return $table
}

# Model header and start-up file for one corner and mismatch seed, as
# the sign-off command writes them.
proc spice::corner_header {dir corner seed} {
    variable root
    set corners [spice::corners [file join $root signoff smoothread.limits.toml]]
    if {![dict exists $corners $corner]} { error "spice: no corner $corner in the limits file" }
    return [spice::header $dir [dict get $corners $corner] $seed]
}

# The same for a condition given as a dict of process, res, cap, hbt,
# vdd, temp and param_NAME entries.
proc spice::header {dir entry seed} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} { error "spice: PDK_ROOT is not set" }
    set process [dict get $entry process]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set end [expr {$seed > 0 ? "_mismatch" : ""}]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines [list \
        ".lib $models/cornerMOSlv.lib mos_$process$end" \
        ".lib $models/cornerMOShv.lib mos_$process$end" \
        ".lib $models/cornerRES.lib res_[dict get $entry res]$end" \
        ".lib $models/cornerCAP.lib cap_[dict get $entry cap]$end" \
        ".lib $models/cornerHBT.lib hbt_[dict get $entry hbt]$end" \
        ".lib $models/cornerDIO.lib dio_$diode" \
        ".include $models/sg13g2_bondpad.lib" \
        ".option seed=[expr {max($seed, 1)}] method=gear reltol=1e-4 itl1=500" \
        ".temp [dict get $entry temp]" \
        ".param vdd=[dict get $entry vdd]"]
    dict for {key value} $entry {
        if {[string match param_* $key]} { lappend lines ".param [string range $key 6 end]=$value" }
    }
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel [join $lines \n]
    close $channel

    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach file [lsort [glob -directory $osdi *.osdi]] { lappend init "osdi $file" }
    foreach file {pixel.osdi smoothread.osdi} { lappend init "osdi [file join $root build $file]" }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $init \n]
    close $channel
    set ::env(SPICE_USERINIT_DIR) $dir
    return [list $header [dict get $entry vdd] [dict get $entry temp]]
}

# ----------------------------------------------------------------------
# parallel reduction of an extracted netlist
# ----------------------------------------------------------------------
# A copy of the netlist in which, within each subcircuit, a MOS device
# with every terminal on one net is dropped, and MOS devices of one model
# and length in parallel (the same gate, bulk and pair of source and
# drain nets) become one device of their summed width, fingers, junction
# areas and perimeters, as LVS merges them. The copy's operating points
# are the netlist's. A merged device draws one mismatch for its whole
# area, which has the statistics of its fingers' separate draws.
proc spice::reduce {netlist path} {
    set lines {}
    foreach line [split [spice::read_file $netlist] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set out {}
    set groups [dict create]
    set dropped 0
    set merged 0
    set cell ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} { set cell [lindex $words 1] }
        if {[regexp -nocase {^x} [lindex $words 0]] && [lindex $words 5] in {sg13_hv_pmos sg13_hv_nmos}} {
            lassign $words name drain gate source bulk model
            set values [dict create ng 1 as 0 ad 0 ps 0 pd 0 junctions 0]
            set kept {}
            foreach word [lrange $words 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $word -> key value]} { error "spice: garbled device line '$line' in $netlist" }
                if {$key in {w ng as ad ps pd}} {
                    dict set values $key [spice::number $value $line $netlist]
                    if {$key in {as ad ps pd}} { dict set values junctions 1 }
                } else {
                    lappend kept $word
                }
            }
            if {![dict exists $values w]} { error "spice: device line '$line' in $netlist has no width" }
            if {$drain eq $gate && $gate eq $source && $source eq $bulk} { incr dropped; continue }
            set ends [lsort [list $drain $source]]
            set key [list $ends $gate $bulk $model $kept $cell]
            if {![dict exists $groups $key]} {
                dict set groups $key [dict create name $name drain [lindex $ends 0] source [lindex $ends 1] \
                    w 0 ng 0 as 0 ad 0 ps 0 pd 0 junctions 0]
                lappend out [list device $key]
            } else {
                incr merged
            }

            # junctions follow their net, whichever end the device calls its drain
            set flip [expr {$drain ne [lindex $ends 0]}]
            set group [dict get $groups $key]
            foreach field {w ng} { dict set group $field [expr {[dict get $group $field] + [dict get $values $field]}] }
            dict set group junctions [expr {[dict get $group junctions] || [dict get $values junctions]}]
            foreach {to from_drain from_source} {ad ad as pd pd ps as as ad ps ps pd} {
                set from [expr {$flip ? $from_source : $from_drain}]
                dict set group $to [expr {[dict get $group $to] + [dict get $values $from]}]
            }
            dict set groups $key $group
            continue
        }
        lappend out [list text $line]
    }

    set text {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "text"} { lappend text $value; continue }
        lassign $value - gate bulk model kept -
        set group [dict get $groups $value]
        set words [list [dict get $group name] [dict get $group drain] $gate [dict get $group source] $bulk $model]
        if {[dict get $group junctions]} {
            foreach field {ad pd as ps} { lappend words [format "%s=%.6g" $field [dict get $group $field]] }
        }
        lappend words [format "w=%.6g" [dict get $group w]] {*}$kept [format "ng=%d" [expr {round([dict get $group ng])}]]
        lappend text [join $words " "]
    }
    set channel [open $path w]
    puts $channel [join $text \n]
    close $channel
    return [list $dropped $merged]
}

# A SPICE number with its scale suffix.
proc spice::number {word line path} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $word -> mantissa suffix] ||
        ![string is double -strict $mantissa]} {
        error "spice: garbled number '$word' in '$line' of $path"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {double($mantissa) * $scale}]
}
