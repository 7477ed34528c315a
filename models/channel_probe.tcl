# ----------------------------------------------------------------------
# channel_probe.tcl  -  mismatch-set model terms from one channel copy
# ----------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] lib spice.tcl]

namespace eval probe {
    variable root  $spice::root
    variable iref  200e-9
    # internal nets as named in the schematic; SUM is a net of the macro
    # itself, where the core's loop closes
    variable core  xdut.xcore
    variable top   xdut
    variable dc_vectors {out tiaout sum vref supply mirror_in mirror_out dac}

    # 0 V sources that the probe's copy of the top level puts at the
    # mirror's ports and the DAC's output: the line of the top level and
    # what replaces it
    variable meters {
        {^(xmir\s+\S+\s+vss\s+)cin(\s+)sum(\s+ibmir\s+sr_mirror)\s*$}
        "\\1mirror_in\\2mirror_out\\3\nvmirrorin   mirror_in   cin  0\nvmirrorout  mirror_out  sum  0"
        {^(xdac\s+\S+\s+vss\s+vref\s+)sum(\s.*sr_dac)\s*$}
        "\\1dac_out\\2\nvdacout  dac_out  sum  0"
    }
}

# ----------------------------------------------------------------------
# probe deck
# ----------------------------------------------------------------------
# DC vectors written by each sweep, in the order of dc_vectors.
proc probe::dc_lets {} {
    variable core
    variable top
    return [list \
        "let p_out = v(out)" \
        "let p_tiaout = v($core.tiaout)" \
        "let p_sum = v($top.sum)" \
        "let p_vref = v(vref)" \
        "let p_supply = -i(vdd)" \
        "let p_mirror_in = i(v.$core.vmirrorin)" \
        "let p_mirror_out = i(v.$core.vmirrorout)" \
        "let p_dac = i(v.$core.vdacout)"]
}

# The bench state that every unit starts from, so a unit run again alone
# sees what it saw in the deck
proc probe::state {code mean} {
    return [join [list "alter vcode dc = $code" "alter vmean dc = $mean" "alter vhalf dc = 0"] \n]
}

proc probe::dc_lines {dir name sweep} {
    variable dc_vectors
    return [join [list $sweep {*}[probe::dc_lets] \
        "wrdata [file join $dir $name.txt] [join [lmap vector $dc_vectors {string cat p_ $vector}]]"] \n]
}

# A DC sweep run as two halves stepping out from the snapshot's point,
# because ngspice loses points far from it when it starts at one end. The
# source runs from start to stop in count points through middle.
proc probe::dc_unit {dir name prefix source start middle stop count} {
    set step [expr {($stop - $start) / ($count - 1.0)}]
    set low  [expr {int(round(($middle - $start) / $step)) + 1}]
    set high [expr {$count - $low + 1}]
    set lines [list $prefix \
        [probe::dc_lines $dir ${name}_low [format "dc %s %.6g %.6g %.6g" $source $middle $start [expr {-$step}]]] \
        [probe::dc_lines $dir ${name}_high [format "dc %s %.6g %.6g %.6g" $source $middle $stop $step]]]
    return [list [join $lines \n] [list ${name}_low.txt ${name}_high.txt] [list $low $high]]
}

# One point at d = 0, the DAC at a code.
proc probe::code_unit {dir name prefix code} {
    return [list [join [list $prefix "alter vcode dc = $code" [probe::dc_lines $dir $name "dc vhalf 0 0 1"]] \n] \
        $name.txt 1]
}

# The DC units of one condition: the transfer and, with codes, every code
# at d = 0.
proc probe::condition_units {dir tag prefix codes} {
    set units [list [probe::dc_unit $dir transfer$tag $prefix vhalf -0.3 0 0.3 25]]
    foreach code $codes { lappend units [probe::code_unit $dir code$tag-$code $prefix $code] }
    return $units
}

# Rows of a unit's files, the halves joined in ascending order.
proc probe::unit_rows {dir unit} {
    lassign $unit - files counts
    if {[llength $files] == 1} { return [probe::columns [file join $dir [lindex $files 0]] [lindex $counts 0]] }
    set low [probe::columns [file join $dir [lindex $files 0]] [lindex $counts 0]]
    set high [probe::columns [file join $dir [lindex $files 1]] [lindex $counts 1]]
    return [concat [lreverse $low] [lrange $high 1 end]]
}

# The operating point at code 16, d = 0 and a 200 nA mean at the header's
# condition, solved from the full-node guess there and kept as the
# snapshot that every later deck of the condition starts from.
proc probe::snapshot {dir header netlist} {
    file delete [file join $dir probe.raw]
    spice::session $dir probe_snapshot $header $netlist \
        [list [list [join [list [probe::state 16 0.2] "op" [spice::save $dir probe.raw]] \n] probe.raw]] \
        [list guess {*}[spice::header_condition $header]]
}

# The top level with the probe's 0 V sources, written into the run's
# folder. A voltage source draws no mismatch, so the copy keeps the
# channel's instance order and its sample.
proc probe::top {dir} {
    variable root
    variable meters
    set text [spice::read_file [file join $root cells smoothread.spice]]
    foreach {pattern replacement} $meters {
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "probe: no single line of the top level matches $pattern"
        }
    }
    set path [file join $dir probe_top.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# One copy of the whole channel at the header's corner and sample, its
# transfer and the codes named, one point each at d = 0.
proc probe::run {dir header netlist codes} {
    set spice::top [probe::top $dir]
    probe::snapshot $dir $header $netlist
    set units [probe::condition_units $dir "" [probe::state 16 0.2] $codes]
    spice::session $dir probe $header $netlist $units probe.raw
    set data [dict create codes {} code_numbers $codes]
    foreach unit $units {
        lassign $unit - files
        set name [regsub {(_low)?\.txt$} [lindex $files 0] ""]
        if {[string match code-* $name]} {
            dict lappend data codes {*}[probe::unit_rows $dir $unit]
        } else {
            dict set data $name [probe::unit_rows $dir $unit]
        }
    }
    return $data
}

# The same at every supply and temperature of a hold, each in its own
# deck from the full-node guess there. One condition, full, has every
# code. The others have code 0, and code 16 in the transfer's middle, from
# which the DAC currents scale.
proc probe::run_holds {dir header netlist supplies temperatures full} {
    variable root
    set spice::top [probe::top $dir]
    set conditions [dict create]
    foreach supply $supplies {
        foreach hold $temperatures {
            set tag [string map {- m . p} "_${supply}_$hold"]
            set prefix [join [list [probe::state 16 0.2] [spice::condition $supply $hold]] \n]
            set all [expr {abs($supply - [lindex $full 0]) < 1e-9 && abs($hold - [lindex $full 1]) < 1e-9}]
            set codes [expr {$all ? [lsearch -all [lrepeat 32 x] x] : {0}}]
            set units [probe::condition_units $dir $tag $prefix $codes]
            spice::session $dir probe_hold$tag $header $netlist $units [list guess $supply $hold]
            set set [dict create codes {}]
            foreach unit $units {
                lassign $unit - files
                set name [regsub {(_low)?\.txt$} [lindex $files 0] ""]
                if {[string match code* $name]} {
                    dict lappend set codes {*}[probe::unit_rows $dir $unit]
                } else {
                    dict set set [regsub {_.*$} $name ""] [probe::unit_rows $dir $unit]
                }
            }
            dict set conditions [list $supply $hold] $set
        }
    }
    return $conditions
}

# Rows of a wrdata file with several vectors, without the sweep columns.
proc probe::columns {path count} {
    set rows {}
    set width ""
    foreach line [spice::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {$width eq ""} { set width [llength $words] }
        if {[llength $words] != $width || $width % 2} { error "probe: garbled line '$line' in $path" }
        set row {}
        foreach {- value} $words {
            if {![spice::is_number $value]} { error "probe: '$value' in $path is not a number" }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] != $count} { error "probe: expected $count rows in $path, ngspice gave [llength $rows]" }
    return $rows
}

# ----------------------------------------------------------------------
# arithmetic
# ----------------------------------------------------------------------
# A named column of DC rows.
proc probe::column {rows name} {
    variable dc_vectors
    set index [lsearch -exact $dc_vectors $name]
    if {$index < 0} { error "probe: no vector $name" }
    return [lmap row $rows {lindex $row $index}]
}

# Least squares of y on the columns of x (a list of rows), by the normal
# equations and Gauss-Jordan elimination with partial pivoting.
proc probe::fit {x y} {
    set width [llength [lindex $x 0]]
    set matrix {}
    for {set i 0} {$i < $width} {incr i} {
        set row {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach point $x { set sum [expr {$sum + [lindex $point $i] * [lindex $point $j]}] }
            lappend row $sum
        }
        set sum 0.0
        foreach point $x value $y { set sum [expr {$sum + [lindex $point $i] * $value}] }
        lappend row $sum
        lappend matrix $row
    }
    for {set column 0} {$column < $width} {incr column} {
        set pivot $column
        for {set i $column} {$i < $width} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $column]) == 0.0} { error "probe: the fit is singular" }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set divisor [lindex $matrix $column $column]
        lset matrix $column [lmap value [lindex $matrix $column] {expr {$value / $divisor}}]
        for {set i 0} {$i < $width} {incr i} {
            if {$i == $column} { continue }
            set factor [lindex $matrix $i $column]
            lset matrix $i [lmap value [lindex $matrix $i] top [lindex $matrix $column] {expr {$value - $factor * $top}}]
        }
    }
    return [lmap row $matrix {lindex $row end}]
}

proc probe::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Frequency where |h|, falling, crosses a share of its first value, by
# log interpolation. h is a list of {frequency magnitude}.
proc probe::corner_frequency {points share} {
    set level [expr {[lindex $points 0 1] * $share}]
    set previous ""
    foreach point $points {
        lassign $point frequency magnitude
        if {$previous ne "" && $magnitude <= $level} {
            lassign $previous f0 m0
            set t [expr {(log($m0) - log($level)) / (log($m0) - log($magnitude))}]
            return [expr {exp(log($f0) + $t * (log($frequency) - log($f0)))}]
        }
        set previous $point
    }
    error "probe: the response never falls to [format %.3g $share] of its start"
}

# Diode gate voltage against current for gm = gm200 (i/iref)^alpha, so
# v = iref/(gm200 (1 - alpha)) (i/iref)^(1 - alpha) + v0. alpha is found
# by golden section, the rest by least squares at each alpha.
proc probe::power_law {currents volts} {
    variable iref
    foreach current $currents volt $volts {
        if {$current <= 0} { error "probe: a diode current of $current A" }
    }
    set low 0.02
    set high 0.98
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set step 0} {$step < 60} {incr step} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[probe::power_error $currents $volts $a] < [probe::power_error $currents $volts $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    set alpha [expr {($low + $high) / 2}]
    set x [lmap current $currents {list [expr {($current / $iref) ** (1 - $alpha)}] 1.0}]
    lassign [probe::fit $x $volts] scale -
    if {$scale <= 0 || $alpha < 0.03 || $alpha > 0.97} { error "probe: the diode does not follow a power law" }
    return [list $alpha [expr {$iref / ($scale * (1 - $alpha))}]]
}

proc probe::power_error {currents volts alpha} {
    variable iref
    set x [lmap current $currents {list [expr {($current / $iref) ** (1 - $alpha)}] 1.0}]
    lassign [probe::fit $x $volts] scale offset
    set error 0.0
    foreach point $x volt $volts {
        set error [expr {$error + ($scale * [lindex $point 0] + $offset - $volt) ** 2}]
    }
    return $error
}

# The buffer's offset at a level, blended between its pair regions.
proc probe::buffer_offset {found level band} {
    set lower [expr {1.0 / (1.0 + exp(min(($level - [dict get $found vthn]) / $band, 700)))}]
    set upper [expr {1.0 / (1.0 + exp(min(([dict get $found vthp] - $level) / $band, 700)))}]
    return [expr {[dict get $found vosp] * $lower + [dict get $found vospn] * (1 - $lower) * (1 - $upper)
                  + [dict get $found vosn] * $upper}]
}

# Edge and width of a soft clip through two deviations, by bisection on
# the width. y1 and y2 are the levels, measured into the clip.
proc probe::clip_corner {y1 y2 d1 d2} {
    set spread [expr {$y2 - $y1}]
    # a corner sharper than the sweep resolves is taken as 0.1 mV wide
    if {$spread <= $d2 - $d1} { return [list [expr {$y1 - $d1}] 1e-4] }
    set low 1e-5
    set high 1.0
    for {set step 0} {$step < 100} {incr step} {
        set width [expr {sqrt($low * $high)}]
        set gap [expr {$width * (log(exp(min($d2 / $width, 700)) - 1) - log(exp(min($d1 / $width, 700)) - 1))}]
        if {$gap < $spread} { set low $width } else { set high $width }
    }
    set edge [expr {$y1 - $width * log(exp($d1 / $width) - 1)}]
    return [list $edge $width]
}

# ----------------------------------------------------------------------
# terms that mismatch sets
# ----------------------------------------------------------------------
# The DAC's current into SUM at each code probed, and at code 16 and the
# supply current from the middle of the transfer. On a mismatch sample
# also the OTA's input offset, the offset of each of the buffer's pair
# regions and the mirror ratio's deviation from the array bench's law,
# each read at block ports of the channel with the gains of the block
# benches in blocks.
proc probe::terms {data blocks sample} {
    variable iref
    set transfer [dict get $data transfer]
    set middle [lindex $transfer [expr {[llength $transfer] / 2}]]
    set found [dict create]
    set rows [dict get $data codes]
    set codes [expr {[dict exists $data code_numbers] ? [dict get $data code_numbers]
        : [lrange [lsearch -all [lrepeat 32 x] x] 0 [llength $rows]-1]}]
    if {[llength $codes] != [llength $rows]} { error "probe: [llength $rows] code points for codes $codes" }
    foreach row $rows code $codes {
        dict set found dac$code [lindex [probe::column [list $row] dac] 0]
    }
    dict set found dac_transfer16 [lindex [probe::column [list $middle] dac] 0]
    dict set found idd [lindex [probe::column [list $middle] supply] 0]
    if {!$sample} { return $found }

    # OTA, SUM - VREF = vostia - out/again
    set offsets [lmap sum [probe::column $transfer sum] vref [probe::column $transfer vref] \
        output [probe::column $transfer tiaout] {expr {$sum - $vref + $output / [dict get $blocks again]}}]
    dict set found vostia [probe::mean $offsets]

    # buffer, gbuf tiaout - out in each pair region
    set vthn [dict get $blocks vthn]
    set vthp [dict get $blocks vthp]
    set regions [dict create p {} pn {} n {}]
    foreach level [probe::column $transfer tiaout] output [probe::column $transfer out] {
        set offset [expr {[dict get $blocks gbuf] * $level - $output}]
        if {$level < $vthn - 0.15} {
            dict lappend regions p $offset
        } elseif {$level > $vthp + 0.15} {
            dict lappend regions n $offset
        } elseif {$level > $vthn + 0.15 && $level < $vthp - 0.15} {
            dict lappend regions pn $offset
        }
    }
    foreach region {p pn n} {
        if {![llength [dict get $regions $region]]} { error "probe: no output level in the buffer's $region region" }
        dict set found vos$region [probe::mean [dict get $regions $region]]
    }

    # mirror, at 200 nA in every code's point and the transfer's middle
    set deviations {}
    foreach row [concat [dict get $data codes] [list $middle]] {
        set input [lindex [probe::column [list $row] mirror_in] 0]
        set output [lindex [probe::column [list $row] mirror_out] 0]
        if {$input <= 0} { error "probe: a mirror input current of $input A" }
        lappend deviations [expr {$output / (8.0 * $input) - [dict get $blocks ratio]
            - [dict get $blocks ratio1] * log($input / $iref)}]
    }
    dict set found ratio_deviation [probe::mean $deviations]
    dict set found ratio [expr {[dict get $blocks ratio] + [probe::mean $deviations]}]
    return $found
}
