# ----------------------------------------------------------------------
# blocks.tcl  -  model parameters from benches of each block
# ----------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] channel_probe.tcl]

namespace eval blocks {
    variable root   $spice::root
    variable iref   200e-9
    variable twopi  [expr {8 * atan(1)}]

    # wire loads of the top level carried onto the fixtures' nets
    #  top net  fixture net
    variable wires {
        sum      tia_sum
        tiaout   tia_out
        cin      array_cin
    }

    # The gain figure takes d = -225 and +225 nA about a 200 nA mean, so
    # each pixel carries 87.5 or 312.5 nA there.
    variable levels     {87.5e-9 312.5e-9}
    variable nominal    4.0     ;# mV/nA, 8 x 500 kOhm
    variable rf_nominal 500e3

    # sweeps
    #  name     source   middle  span    step
    variable sweeps {
        tia     itia     0       2.4e-6  0.2e-6
        pixels  vpixel   0.2     0.15    0.025
    }
    # The buffer runs out from VREF to 0.1 V inside the rails, and in full
    # to 0.1 V past them, where its clip shows.
    variable buffer_step  0.02
    variable buffer_reach 0.1

    # the step of buffer.inc and the frequency of the feedback network's
    # admittance and the port capacitances
    variable rise_time    1e-6
    variable fall_time    4e-6
    variable end_time     6e-6
    variable feedback_hz  100e3
    variable port_hz      1e6
}

# ----------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------
# The run's header with nominal devices, each mismatch section of the kit
# swapped for its nominal one. A supply and a temperature, where
# given, replace the header's own. Returns the new header's path, supply,
# temperature and VREF.
proc blocks::header {dir header {vdd ""} {temp ""}} {
    set found [dict create lib 0 vdd "" temp "" vref ""]
    set lines {}
    foreach line [split [spice::read_file $header] \n] {
        if {[regexp -nocase {^\.lib\s} $line]} {
            dict incr found lib
            set line [regsub {_mismatch(\s*)$} $line {\1}]
        } elseif {[regexp {^\.param\s+vdd\s*=\s*(\S+)\s*$} $line -> value]} {
            if {$vdd ne ""} { set value $vdd; set line ".param vdd=$vdd" }
            dict set found vdd $value
        } elseif {[regexp {^\.temp\s+(\S+)\s*$} $line -> value]} {
            if {$temp ne ""} { set value $temp; set line ".temp $temp" }
            dict set found temp $value
        } elseif {[regexp {^\.param\s+vref\s*=\s*(\S+)\s*$} $line -> value]} {
            dict set found vref $value
        }
        lappend lines $line
    }
    if {![dict get $found lib]} { error "blocks: $header loads no model library" }
    foreach key {vdd temp vref} {
        if {![spice::is_number [dict get $found $key]]} { error "blocks: $header sets no $key" }
    }
    set path [file join $dir [string map {- m . p} "nominal_[dict get $found vdd]_[dict get $found temp]"].spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [list $path [dict get $found vdd] [dict get $found temp] [dict get $found vref]]
}

# Capacitors of the top level's wire loads on the fixture's nets.
proc blocks::wire_loads {map} {
    variable root
    set text [spice::read_file [file join $root cells smoothread.spice]]
    set lines {}
    foreach {net fixture} $map {
        if {![regexp -line "^(cw_$net)\\s+$net\\s+vss\\s+(\\S+)\\s*\$" $text -> name value]} {
            error "blocks: the top level has no wire load on $net"
        }
        lappend lines [format "%-12s %-10s 0  %s" $name $fixture $value]
    }
    return $lines
}

proc blocks::deck {header netlist fixture wires control {nodesets {}}} {
    variable root
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "blocks: cannot read $path" }
    }
    set pixel [lsearch -inline -regexp [split [spice::read_file [file join $root benches channel.inc]] \n] {^\.model\s+pixmod\s}]
    if {$pixel eq ""} { error "blocks: no pixmod model in benches/channel.inc" }
    set lines [list "* smoothread block fixtures" ".include \"$header\"" ".include \"$netlist\"" $pixel \
        ".include \"[file join $root models $fixture]\"" {*}[blocks::wire_loads $wires] {*}$nodesets \
        ".control" $control ".endc" ".end"]
    return [join $lines \n]
}

# .nodeset lines from a snapshot. The resistors' thermal nodes take none.
proc blocks::nodesets {path} {
    set lines {}
    dict for {node value} [spice::state $path] {
        if {![regexp {\.dt$|#} $node]} { lappend lines ".nodeset v($node)=$value" }
    }
    return $lines
}

# Runs one fixture: its operating point from the fixture's full-node guess
# (benches/guess_FIXTURE.inc), kept as a snapshot, then every analysis in
# one deck from the snapshot's node voltages, because each analysis from
# zero would repeat the kit's gmin stepping.
# Each analysis is {lines files counts}, and a file that ngspice left
# unwritten or short fails the run.
proc blocks::session {dir name header netlist fixture wires analyses} {
    variable root
    set snapshot [file join $dir $name.raw]
    file delete $snapshot
    lassign [spice::header_condition $header] - temp
    set guess [file join $root benches guess_[file rootname $fixture].inc]
    spice::ngspice $dir ${name}_op [blocks::deck $header $netlist $fixture $wires \
        [join [list "alterparam guess_temp = $temp" reset op [spice::save $dir $name.raw]] \n] \
        [list ".include \"$guess\""]]
    if {![file exists $snapshot]} {
        error "blocks: no operating point of $fixture; see [file join $dir ${name}_op.log]"
    }
    set control {}
    foreach analysis $analyses {
        lassign $analysis lines files
        foreach file $files { file delete [file join $dir $file] }
        lappend control "destroy all" $lines
    }
    spice::ngspice $dir $name [blocks::deck $header $netlist $fixture $wires [join $control \n] \
        [blocks::nodesets $snapshot]]
    foreach analysis $analyses {
        lassign $analysis - files counts
        if {![spice::written $dir $files $counts]} {
            error "blocks: ngspice wrote no whole [join $files {, }]; see [file join $dir $name.log]"
        }
    }
}

# ----------------------------------------------------------------------
# analyses
# ----------------------------------------------------------------------
# A DC sweep from middle out by span either way, as two halves that each
# start at the snapshot's point. vectors is a list of name and expression.
proc blocks::halves {dir name source middle span step vectors} {
    set count [expr {int(round($span / $step)) + 1}]
    set lets [lmap {vector expression} $vectors {string cat "let b_$vector = $expression"}]
    set names [join [lmap {vector -} $vectors {string cat b_$vector}]]
    set lines {}
    foreach half {low high} sign {-1 1} {
        lappend lines [format "dc %s %.9g %.9g %.9g" $source $middle [expr {$middle + $sign * $span}] \
            [expr {$sign * $step}]] {*}$lets "wrdata [file join $dir ${name}_$half.txt] $names" "destroy all"
    }
    return [list [join $lines \n] [list ${name}_low.txt ${name}_high.txt] [list $count $count]]
}

# An AC run with the named source at 1, each complex vector written as
# its real and imaginary parts.
proc blocks::ac {dir name source sweep vectors {count 61} {prefix {}}} {
    set lines [list {*}$prefix "alter @$source\[acmag\] = 1" "ac $sweep"]
    set names {}
    foreach {vector expression} $vectors {
        lappend lines "let b_${vector}_re = real($expression)" "let b_${vector}_im = imag($expression)"
        lappend names b_${vector}_re b_${vector}_im
    }
    lappend lines "wrdata [file join $dir $name.txt] [join $names]" "alter @$source\[acmag\] = 0"
    return [list [join $lines \n] $name.txt $count]
}

# The analyses of blocks.inc. A mismatch sample needs the DC sweeps only.
proc blocks::fixture_analyses {dir full} {
    variable sweeps
    variable port_hz
    set vectors [dict create \
        tia    {out v(tia_out) sum v(tia_sum) vref v(vref)} \
        pixels {centre i(vcentre) diode i(vdiode) array i(varray) gate v(array_in)
                stage i(vstage) stage_out -i(vstageout) column v(stage_col)}]
    set analyses {}
    foreach {name source middle span step} $sweeps {
        lappend analyses [blocks::halves $dir $name $source $middle $span $step [dict get $vectors $name]]
    }
    if {!$full} { return $analyses }
    lappend analyses \
        [blocks::ac $dir tia_ac itia "dec 10 100 100meg" {out v(tia_out) sum v(tia_sum)}] \
        [blocks::ac $dir array_ac200 vpixel "dec 10 100 100meg" {array i(varray) centre i(vcentre)}]
    # Every port held at VREF swings at once. The fixtures share only the
    # supply, VREF and the bias.
    set ports [list "alter @vstageout\[acmag\] = 1" "alter @varray\[acmag\] = 1" "alter @vdac\[acmag\] = 1" \
        "ac lin 1 $port_hz $port_hz"]
    foreach {vector expression} {stage i(vstageout) array i(varray) dac i(vdac)} {
        lappend ports "let b_$vector = imag($expression)"
    }
    lappend ports "wrdata [file join $dir ports.txt] b_stage b_array b_dac" \
        "alter @vstageout\[acmag\] = 0" "alter @varray\[acmag\] = 0" "alter @vdac\[acmag\] = 0"
    lappend analyses [list [join $ports \n] ports.txt 1]

    # last, since it leaves the pixels at 50 nA
    lappend analyses [blocks::ac $dir array_ac50 vpixel "dec 10 100 100meg" {array i(varray) centre i(vcentre)} 61 \
        {"alter vpixel dc = 0.05"}]
    return $analyses
}

# The analyses of buffer.inc: its transfer, and in full beyond the rails,
# its AC response and its step.
proc blocks::buffer_analyses {dir vdd vref full} {
    variable buffer_step
    variable buffer_reach
    variable end_time
    set reach [expr {$full ? -$buffer_reach : $buffer_reach}]
    set vectors {out v(buffer_out) switch_n v(xbuffer.switch_n) switch_p v(xbuffer.switch_p)}
    set analyses {}
    foreach half {low high} end [list $reach [expr {$vdd - $reach}]] {
        set count [expr {int(floor(abs($end - $vref) / $buffer_step + 1e-6)) + 1}]
        set stop [expr {$vref + ($end > $vref ? 1 : -1) * ($count - 1) * $buffer_step}]
        set lines [list [format "dc vsource %.9g %.9g %.9g" $vref $stop [expr {$end > $vref ? $buffer_step : -$buffer_step}]]]
        foreach {vector expression} $vectors { lappend lines "let b_$vector = $expression" }
        lappend lines "wrdata [file join $dir buffer_$half.txt] [join [lmap {vector -} $vectors {string cat b_$vector}]]"
        lappend analyses [list [join $lines \n] buffer_$half.txt $count]
    }
    if {!$full} { return $analyses }
    lappend analyses [blocks::ac $dir buffer_ac vsource "dec 10 1k 100meg" {out v(buffer_out) in v(buffer_in)} 51]
    # step at 5 ns, of as many rows as time steps
    lappend analyses [list [join [list "tran 5n $end_time" \
        "wrdata [file join $dir buffer_step.txt] v(buffer_out)"] \n] buffer_step.txt]
    return $analyses
}

# ----------------------------------------------------------------------
# file readers
# ----------------------------------------------------------------------
# Rows of a wrdata file, each the sweep value then one value a vector.
proc blocks::rows {path {count ""}} {
    set rows {}
    set width ""
    foreach line [spice::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {$width eq ""} { set width [llength $words] }
        if {[llength $words] != $width || $width < 2 || $width % 2} { error "blocks: garbled line '$line' in $path" }
        set row [list [lindex $words 0]]
        foreach {scale value} $words {
            if {![spice::is_number $scale] || ![spice::is_number $value] || $scale != [lindex $words 0]} {
                error "blocks: garbled line '$line' in $path"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {$count ne "" && [llength $rows] != $count} {
        error "blocks: expected $count rows in $path, ngspice gave [llength $rows]"
    }
    if {![llength $rows]} { error "blocks: no rows in $path" }
    return $rows
}

# The two halves of a sweep joined in ascending order of the sweep value,
# each of its count of rows where one is given.
proc blocks::halves_rows {dir name {count ""}} {
    set low  [blocks::rows [file join $dir ${name}_low.txt] $count]
    set high [blocks::rows [file join $dir ${name}_high.txt] $count]
    return [concat [lreverse $low] [lrange $high 1 end]]
}

# Column index of rows: 0 is the sweep value, 1 the first vector.
proc blocks::column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

# ----------------------------------------------------------------------
# transimpedance stage
# ----------------------------------------------------------------------
# Rf as the slope of the voltage across the feedback against the current
# driven at SUM, and the OTA's gain and input offset from SUM - VREF =
# vostia - out/again, over the points whose output lies within 0.3 V of
# VREF's side of each rail. An Rf drawn long drives the sweep's ends into
# the rails, where the OTA's gain collapses.
proc blocks::transimpedance {currents outputs sums vrefs vdd} {
    set kept {}
    foreach current $currents output $outputs sum $sums vref $vrefs {
        if {$output >= 0.3 && $output <= $vdd - 0.3} { lappend kept [list $current $output $sum $vref] }
    }
    if {[llength $kept] < 5} { error "blocks: [llength $kept] points of the transimpedance sweep lie inside the swing" }
    set x [lmap point $kept {list [lindex $point 0] 1.0}]
    set y [lmap point $kept {expr {[lindex $point 1] - [lindex $point 2]}}]
    lassign [probe::fit $x $y] rf -
    if {$rf <= 0} { error "blocks: Rf came out as $rf ohm" }
    set x [lmap point $kept {list [lindex $point 1] 1.0}]
    set y [lmap point $kept {expr {[lindex $point 2] - [lindex $point 3]}}]
    lassign [probe::fit $x $y] slope vostia
    if {$slope >= 0} { error "blocks: the OTA's gain is not positive" }
    return [dict create rf $rf again [expr {-1.0 / $slope}] vostia $vostia]
}

# Cf and SUM's capacitance on the stage's side from the AC run, where 1 A
# leaves SUM: (out - sum)(1/rf + jw cf) = 1 + jw csum sum. The real and
# imaginary parts give the two capacitances at one frequency. The OTA's
# gain-bandwidth is the mean of its gain times frequency where the gain
# lies between 3 and 30. rows are {frequency out_re out_im sum_re sum_im}.
proc blocks::feedback {rows rf frequency} {
    variable twopi
    set row [blocks::nearest $rows $frequency]
    lassign $row f outre outim sumre sumim
    set omega [expr {$twopi * $f}]
    set ar [expr {$outre - $sumre}]
    set ai [expr {$outim - $sumim}]
    set xr [expr {-$ai / $rf / $omega}]
    set xi [expr {-(1.0 - $ar / $rf) / $omega}]
    set determinant [expr {$sumre * $ai - $ar * $sumim}]
    if {$determinant == 0} { error "blocks: the feedback network cannot be told from SUM" }
    set cf [expr {($sumre * $xi - $sumim * $xr) / $determinant}]
    set csum [expr {($ar * $xi - $ai * $xr) / $determinant}]
    if {$cf <= 0 || $csum <= 0} { error "blocks: Cf of $cf F or SUM capacitance of $csum F" }

    set products {}
    foreach row $rows {
        lassign $row f outre outim sumre sumim
        set gain [expr {hypot($outre, $outim) / hypot($sumre, $sumim)}]
        if {$gain > 3 && $gain < 30} { lappend products [expr {$gain * $f}] }
    }
    if {![llength $products]} { error "blocks: the OTA's gain never falls through 3 to 30" }
    return [dict create cf $cf csum_tia $csum gbw [probe::mean $products]]
}

# The bench pixel's output conductance, from its model line.
proc blocks::pixel_conductance {} {
    variable root
    set text [spice::read_file [file join $root benches channel.inc]]
    if {![regexp -line {^\.model\s+pixmod\s.*\mgout=(\S+)} $text -> value]} {
        error "blocks: the pixel model in benches/channel.inc gives no gout"
    }
    return [blocks::number $value]
}

# A SPICE number with its scale suffix.
proc blocks::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $word -> mantissa suffix]
        || ![spice::is_number $mantissa]} {
        error "blocks: '$word' is not a SPICE number"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc blocks::nearest {rows frequency} {
    set best ""
    foreach row $rows {
        set distance [expr {abs(log([lindex $row 0] / $frequency))}]
        if {$best eq "" || $distance < $bestdistance} { set best $row; set bestdistance $distance }
    }
    return $best
}

# ----------------------------------------------------------------------
# input stages and array
# ----------------------------------------------------------------------
# Output current against input current as conveyance times input plus
# an offset, which is the stage's leakage.
proc blocks::conveyance {inputs outputs} {
    lassign [probe::fit [lmap input $inputs {list $input 1.0}] $outputs] conveyance offset
    if {$conveyance <= 0} { error "blocks: a conveyance of $conveyance" }
    return [list $conveyance $offset]
}

# The array's ratio, output over eight times the diode current, as
# ratio + ratio1 ln(i/iref).
proc blocks::ratio_law {diodes outputs} {
    variable iref
    set x {}
    set y {}
    foreach diode $diodes output $outputs {
        if {$diode <= 0} { error "blocks: a diode current of $diode A" }
        lappend x [list 1.0 [expr {log($diode / $iref)}]]
        lappend y [expr {$output / (8.0 * $diode)}]
    }
    return [probe::fit $x $y]
}

# The column held by a stage, vpix - vslope ln(i/iref).
proc blocks::column_law {currents columns} {
    variable iref
    set x {}
    foreach current $currents {
        if {$current <= 0} { error "blocks: a pixel current of $current A" }
        lappend x [list 1.0 [expr {log($current / $iref)}]]
    }
    lassign [probe::fit $x $columns] vpix slope
    if {$slope >= 0} { error "blocks: the column level rises with its current" }
    return [list $vpix [expr {-$slope}]]
}

# Corner of a transfer, the first row's magnitude taken as its DC value.
# rows are {frequency out_re out_im in_re in_im}.
proc blocks::corner {rows} {
    set points [lmap row $rows {
        lassign $row f outre outim inre inim
        list $f [expr {hypot($outre, $outim) / hypot($inre, $inim)}]
    }]
    return [probe::corner_frequency $points [expr {1 / sqrt(2)}]]
}

# Capacitance at a port held by a source at 1 V of AC, from the imaginary
# part of the source's current.
proc blocks::capacitance {imaginary frequency} {
    variable twopi
    set value [expr {-$imaginary / ($twopi * $frequency)}]
    if {$value <= 0} { error "blocks: a port capacitance of $value F" }
    return $value
}

# ----------------------------------------------------------------------
# buffer
# ----------------------------------------------------------------------
# Gain and the offset of each pair region, OUT = gbuf in - vos, from the
# levels at least 0.15 V from the switch levels and 0.1 V inside the
# rails, then the handover width, the best of a grid.
proc blocks::buffer_transfer {levels outputs vthn vthp vdd} {
    set x {}
    set y {}
    foreach level $levels output $outputs {
        if {$level < 0.1 || $level > $vdd - 0.1} { continue }
        if {$level < $vthn - 0.15} {
            lappend x [list $level -1.0 0.0 0.0]
        } elseif {$level > $vthp + 0.15} {
            lappend x [list $level 0.0 0.0 -1.0]
        } elseif {$level > $vthn + 0.15 && $level < $vthp - 0.15} {
            lappend x [list $level 0.0 -1.0 0.0]
        } else {
            continue
        }
        lappend y $output
    }
    foreach column {1 2 3} region {p pn n} {
        if {![llength [lsearch -all -exact [lmap point $x {lindex $point $column}] -1.0]]} {
            error "blocks: no level in the buffer's $region region"
        }
    }
    lassign [probe::fit $x $y] gbuf vosp vospn vosn
    set found [dict create gbuf $gbuf vosp $vosp vospn $vospn vosn $vosn vthn $vthn vthp $vthp]
    set best ""
    foreach band {0.005 0.01 0.015 0.02 0.03 0.04 0.05 0.06 0.08 0.1} {
        set error 0.0
        foreach level $levels output $outputs {
            if {$level < 0.1 || $level > $vdd - 0.1} { continue }
            set model [expr {$gbuf * $level - [probe::buffer_offset $found $level $band]}]
            set error [expr {$error + ($output - $model) ** 2}]
        }
        if {$best eq "" || $error < $besterror} { set best $band; set besterror $error }
    }
    dict set found vband $best
    return $found
}

# Swing limits and corner widths of the model's soft clip, from where OUT
# leaves the line of its end region by 2 and by 20 mV, walking out from
# the middle of the sweep.
proc blocks::swing {levels outputs found vdd} {
    set result [dict create]
    set middle [expr {[llength $levels] / 2}]
    foreach end {high low} sign {1 -1} vos [list [dict get $found vosn] [dict get $found vosp]] {
        set lines {}
        set deviations {}
        foreach level $levels output $outputs {
            set line [expr {[dict get $found gbuf] * $level - $vos}]
            lappend lines [expr {$sign * $line}]
            lappend deviations [expr {$sign * ($line - $output)}]
        }
        if {$end eq "low"} { set lines [lreverse $lines]; set deviations [lreverse $deviations] }
        set crossings {}
        foreach limit {0.002 0.02} {
            set crossing ""
            for {set index $middle} {$index < [llength $lines]} {incr index} {
                set deviation [lindex $deviations $index]
                if {$deviation >= $limit} {
                    set before [lindex $deviations $index-1]
                    set t [expr {($limit - $before) / ($deviation - $before)}]
                    set crossing [expr {[lindex $lines $index-1] + $t * ([lindex $lines $index] - [lindex $lines $index-1])}]
                    break
                }
            }
            if {$crossing eq ""} { error "blocks: OUT never leaves its line by [expr {$limit * 1e3}] mV at the $end end" }
            lappend crossings $crossing
        }
        lassign [probe::clip_corner {*}$crossings 0.002 0.02] edge width
        if {$end eq "high"} {
            dict set result vhigh [expr {$vdd - $edge}]
            dict set result chigh $width
        } else {
            dict set result vlow [expr {-$edge}]
            dict set result clow $width
        }
    }
    return $result
}

# Rising and falling slew rates, the steepest rise between the step's
# rise and fall and the steepest fall after it. rows are {time out}.
proc blocks::slews {rows rise fall} {
    set up 0.0
    set down 0.0
    foreach before [lrange $rows 0 end-1] after [lrange $rows 1 end] {
        lassign $before t0 v0
        lassign $after t1 v1
        if {$t1 <= $t0} { error "blocks: time does not advance at $t0 s" }
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        if {$t0 >= $rise && $t1 <= $fall} { set up [expr {max($up, $slope)}] }
        if {$t0 >= $fall} { set down [expr {max($down, -$slope)}] }
    }
    if {$up <= 0 || $down <= 0} { error "blocks: the step gave no slew in both directions" }
    return [list $up $down]
}

# ----------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------
# Every parameter that the block benches give, at the corner of header
# (nominal devices). full adds the AC runs, the step and the clip, which
# a mismatch sample does not need.
proc blocks::parameters {dir header netlist full} {
    variable wires
    variable sweeps
    variable feedback_hz
    variable port_hz
    variable iref
    variable twopi
    variable rise_time
    variable fall_time
    lassign [blocks::header $dir $header] header vdd - vref
    blocks::session $dir fixtures $header $netlist blocks.inc $wires [blocks::fixture_analyses $dir $full]
    blocks::session $dir buffer $header $netlist buffer.inc {} [blocks::buffer_analyses $dir $vdd $vref $full]

    # transimpedance stage
    set rows [dict create]
    foreach {name source middle span step} $sweeps {
        dict set rows $name [blocks::halves_rows $dir $name [expr {int(round($span / $step)) + 1}]]
    }
    set tia [dict get $rows tia]
    set found [blocks::transimpedance [blocks::column $tia 0] [blocks::column $tia 1] \
        [blocks::column $tia 2] [blocks::column $tia 3] $vdd]

    # centre stage, array and neighbour stage
    set pixels [dict get $rows pixels]
    lassign [lmap index {1 2 3 4 5 6 7} {blocks::column $pixels $index}] \
        centre diode array gate stage stage_out column
    lassign [blocks::conveyance $centre $diode] conveyance offset
    dict set found convc $conveyance
    dict set found ioffc $offset
    lassign [blocks::conveyance $stage $stage_out] conveyance offset
    dict set found convn $conveyance
    dict set found ioffn $offset
    lassign [blocks::ratio_law $diode $array] ratio ratio1
    dict set found ratio $ratio
    dict set found ratio1 $ratio1
    lassign [blocks::column_law $stage $column] vpix vslope
    dict set found vpix $vpix
    dict set found vslope $vslope
    lassign [probe::power_law $diode [lmap value $gate {expr {$vdd - $value}}]] alpha gm200
    dict set found alpha $alpha
    dict set found gm200 $gm200

    # buffer, its halves of the counts that the session checked
    set buffer [blocks::halves_rows $dir buffer]
    set levels [blocks::column $buffer 0]
    set outputs [blocks::column $buffer 1]
    set found [dict merge $found [blocks::buffer_transfer $levels $outputs \
        [probe::mean [blocks::column $buffer 2]] [probe::mean [blocks::column $buffer 3]] $vdd]]
    if {!$full} { return $found }

    # dynamics
    set found [dict merge $found [blocks::feedback [blocks::rows [file join $dir tia_ac.txt] 61] \
        [dict get $found rf] $feedback_hz]]
    set pole200 [blocks::corner [blocks::rows [file join $dir array_ac200.txt] 61]]
    set pole50 [blocks::corner [blocks::rows [file join $dir array_ac50.txt] 61]]
    set gm50 [expr {$gm200 * ([lindex $diode 0] / $iref) ** $alpha}]
    dict set found cm [expr {$gm50 / ($twopi * $pole50)}]
    dict set found pole50_hz $pole50
    dict set found pole200_hz $pole200
    dict set found pole200_model_hz [expr {$gm200 / ($twopi * [dict get $found cm])}]
    lassign [lrange [lindex [blocks::rows [file join $dir ports.txt] 1] 0] 1 end] stage array dac
    dict set found csum [expr {[dict get $found csum_tia] + 8 * [blocks::capacitance $stage $port_hz]
        + [blocks::capacitance $array $port_hz] + [blocks::capacitance $dac $port_hz]}]
    dict set found bw [blocks::corner [blocks::rows [file join $dir buffer_ac.txt] 51]]
    lassign [blocks::slews [blocks::rows [file join $dir buffer_step.txt]] $rise_time $fall_time] srise sfall
    dict set found srise $srise
    dict set found sfall $sfall
    return [dict merge $found [blocks::swing $levels $outputs $found $vdd]]
}

# ----------------------------------------------------------------------
# the predicted gain, block by block
# ----------------------------------------------------------------------
# The gain between the figure's two points as the nominal 4.0 mV/nA times
# one factor a block:
#   columns     the bench pixels' own share, their 1 nS against the
#               column law, which no block of the channel sets
#   rf          Rf over 500 kOhm
#   conveyance  the mean conveyance of a neighbour and the centre stage
#   mirror      the centre path with the array's chord ratio, against 1:1
#   ota_loop    again/(1 + again)
#   buffer      its chord gain between the two TIA output levels
proc blocks::shares {found vref} {
    variable levels
    variable iref
    variable nominal
    variable rf_nominal
    lassign $levels low high
    set gout [blocks::pixel_conductance]
    set pixels [lmap level $levels {expr {$level + $gout * [dict get $found vpix]}}]
    set columns [expr {1.0 - $gout * [dict get $found vslope] * log([lindex $pixels 1] / [lindex $pixels 0]) / ($high - $low)}]
    set convn [dict get $found convn]
    set convc [dict get $found convc]
    set mirror {}
    foreach level $levels {
        set unit [expr {$convc * $level + [dict get $found ioffc]}]
        if {$unit <= 0} { error "blocks: a mirror unit current of $unit A" }
        lappend mirror [expr {([dict get $found ratio] + [dict get $found ratio1] * log($unit / $iref)) * $unit}]
    }
    set chord [expr {([lindex $mirror 1] - [lindex $mirror 0]) / ($convc * ($high - $low))}]
    set again [dict get $found again]
    set loop [expr {$again / (1.0 + $again)}]
    set swing [expr {[dict get $found rf] * 8 * ($convn + $convc * $chord) * ($high - $low) / 2 * $loop}]
    set outputs {}
    foreach level [list [expr {$vref - $swing}] [expr {$vref + $swing}]] {
        lappend outputs [expr {[dict get $found gbuf] * $level
            - [probe::buffer_offset $found $level [dict get $found vband]]}]
    }
    set shares [dict create \
        columns    $columns \
        rf         [expr {[dict get $found rf] / $rf_nominal}] \
        conveyance [expr {($convn + $convc) / 2}] \
        mirror     [expr {($convn + $convc * $chord) / ($convn + $convc)}] \
        ota_loop   $loop \
        buffer     [expr {([lindex $outputs 1] - [lindex $outputs 0]) / (2 * $swing)}]]
    set gain $nominal
    dict for {- factor} $shares { set gain [expr {$gain * $factor}] }
    dict set shares gain $gain
    return $shares
}
