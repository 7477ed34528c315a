# ----------------------------------------------------------------------
# channel_probe.tcl  -  model parameters from one copy of the channel
# ----------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] lib spice.tcl]

namespace eval probe {
    variable root  $spice::root
    variable iref  200e-9
    variable twopi [expr {8 * atan(1)}]
    # internal nets as named in the schematic; SUM is a net of the macro
    # itself, where the core's loop closes
    variable core  xdut.xcore
    variable top   xdut
    variable dc_vectors {out tiaout sum vref cin pixc switch_n switch_p supply neighbours centre}
    variable ac_vectors {out tiaout sum pixn1 pixc}
}

# ----------------------------------------------------------------------
# the bench pixel's law, read from the channel bench
# ----------------------------------------------------------------------
proc probe::pixel_law {} {
    variable root
    set text [spice::read_file [file join $root benches channel.inc]]
    if {![regexp -line {^\.model\s+pixmod\s+pixel\s+(.*)$} $text -> rest]} {
        error "probe: no pixel model line in benches/channel.inc"
    }
    set law [dict create]
    foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
        dict set law $key [probe::number $value]
    }
    foreach key {scale gout vknee} {
        if {![dict exists $law $key]} { error "probe: the pixel model gives no $key" }
    }
    return $law
}

# A SPICE number with its scale suffix.
proc probe::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $word -> mantissa suffix]} {
        error "probe: '$word' is not a SPICE number"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Column current of one bench pixel as an ngspice expression.
proc probe::pixel_current {column control reference} {
    set law [probe::pixel_law]
    return [format "(%.12g*(v(%s)-v(%s)) + %.12g*v(%s))*(1 - exp(-v(%s)/%.12g))" \
        [dict get $law scale] $control $reference [dict get $law gout] $column $column [dict get $law vknee]]
}

# ----------------------------------------------------------------------
# probe deck
# ----------------------------------------------------------------------
# DC vectors written by each sweep, in the order of dc_vectors.
proc probe::dc_lets {} {
    variable core
    variable top
    set neighbours [join [lmap index {1 2 3 4 5 6 7 8} {probe::pixel_current pixn$index ctln$index ctlnref}] " + "]
    return [list \
        "let p_out = v(out)" \
        "let p_tiaout = v($core.tiaout)" \
        "let p_sum = v($top.sum)" \
        "let p_vref = v(vref)" \
        "let p_cin = v($core.cin)" \
        "let p_pixc = v(pixc)" \
        "let p_switch_n = v($core.xbuf.switch_n)" \
        "let p_switch_p = v($core.xbuf.switch_p)" \
        "let p_supply = -i(vdd)" \
        "let p_neighbours = $neighbours" \
        "let p_centre = [probe::pixel_current pixc ctlc ctlcref]"]
}

# The bench state that every unit starts from, so a unit run again alone
# sees what it saw in the deck
proc probe::state {code mean} {
    return [join [list "alter vcode dc = $code" "alter vmean dc = $mean" "alter vhalf dc = 0" \
        "alter @vctln1\[acmag\] = 0" "alter @vctlc\[acmag\] = 0"] \n]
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

proc probe::ac_unit {dir name prefix drive} {
    variable core
    variable top
    variable ac_vectors
    set lines [list $prefix "alter @$drive\[acmag\] = 1" "ac dec 10 100 100meg"]
    set written {}
    foreach vector $ac_vectors {
        set node [dict get [dict create tiaout $core.tiaout sum $top.sum out out pixn1 pixn1 pixc pixc] $vector]
        lappend lines "let r_$vector = real(v($node))" "let i_$vector = imag(v($node))"
        lappend written r_$vector i_$vector
    }
    lappend lines "wrdata [file join $dir $name.txt] [join $written]"
    return [list [join $lines \n] $name.txt 61]
}

# The DC units of one condition: transfer, levels and, with codes, every
# code at d = 0.
proc probe::condition_units {dir tag prefix codes} {
    set units [list \
        [probe::dc_unit $dir transfer$tag $prefix vhalf -0.3 0 0.3 25] \
        [probe::dc_unit $dir levels$tag $prefix vmean 0.05 0.2 0.35 7]]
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
# condition, solved from zero and kept as the snapshot that every later
# deck starts from. The kit's models carry no Newton limiting, so a cold
# operating point costs some 3000 Newton iterations of gmin stepping, and
# for a few mismatch samples every homotopy of ngspice fails; the supply
# is then ramped up from 0.1 V in a DC sweep, each point solved from the
# last, and the sweep's end is kept.
proc probe::snapshot {dir header netlist} {
    file delete [file join $dir probe.raw]
    set state [probe::state 16 0.2]
    catch {
        spice::session $dir probe_snapshot $header $netlist \
            [list [list [join [list $state "op" [spice::save $dir probe.raw]] \n] probe.raw]] none.raw
    }
    if {[file exists [file join $dir probe.raw]]} { return }
    set vdd [probe::header_vdd $header]
    spice::session $dir probe_ramp $header $netlist \
        [list [list [join [list $state [format "dc vdd 0.1 %g 0.05" $vdd] [spice::save $dir probe.raw]] \n] probe.raw]] none.raw
    spice::at_supply [file join $dir probe.raw] $vdd
}

# The supply that the header sets.
proc probe::header_vdd {header} {
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} [spice::read_file $header] -> vdd] || ![spice::is_number $vdd]} {
        error "probe: $header sets no supply"
    }
    return $vdd
}

# Snapshots at other supplies, by DC sweeps of VDD from the first.
proc probe::supply_snapshots {dir header netlist vdd supplies} {
    set units {}
    foreach supply $supplies {
        if {abs($supply - $vdd) < 1e-9} { continue }
        set step [expr {$supply > $vdd ? 0.1 : -0.1}]
        lappend units [list [join [list [probe::state 16 0.2] [format "dc vdd %g %g %g" $vdd $supply $step] \
            [spice::save $dir [probe::snapshot_name $supply]]] \n] [probe::snapshot_name $supply]]
    }
    if {[llength $units]} { spice::session $dir probe_supplies $header $netlist $units probe.raw }
    foreach supply $supplies {
        if {abs($supply - $vdd) >= 1e-9} { spice::at_supply [file join $dir [probe::snapshot_name $supply]] $supply }
    }
}

proc probe::snapshot_name {vdd} {
    return [format "probe%g.raw" $vdd]
}

# One copy of the whole channel at the header's corner and sample. Every
# figure comes from this one copy, so each block keeps the mismatch that
# it has in the channel. Parts may add the overdriven swing sweep and the
# AC runs.
proc probe::run {dir header netlist {parts {swing ac}}} {
    variable root
    set spice::top [file join $root cells smoothread.spice]
    probe::snapshot $dir $header $netlist
    set prefix [probe::state 16 0.2]
    set units [probe::condition_units $dir "" $prefix [lsearch -all [lrepeat 32 x] x]]
    if {"swing" in $parts} {
        lappend units [probe::dc_unit $dir swing [probe::state 16 0.35] vhalf -0.6 0 0.6 241]
    }
    if {"ac" in $parts} {
        lappend units \
            [probe::ac_unit $dir ac_neighbour [probe::state 16 0.2] vctln1] \
            [probe::ac_unit $dir ac_centre [probe::state 16 0.2] vctlc] \
            [probe::ac_unit $dir ac_neighbour50 [probe::state 16 0.05] vctln1] \
            [probe::ac_unit $dir ac_centre50 [probe::state 16 0.05] vctlc]
    }
    spice::session $dir probe $header $netlist $units probe.raw
    set data [dict create codes {}]
    foreach unit $units {
        lassign $unit - files count
        set name [regsub {(_low)?\.txt$} [lindex $files 0] ""]
        if {[string match ac_* $name]} {
            dict set data $name [probe::ac_rows [file join $dir [lindex $files 0]] $count]
        } elseif {[string match code-* $name]} {
            dict lappend data codes {*}[probe::unit_rows $dir $unit]
        } else {
            dict set data $name [probe::unit_rows $dir $unit]
        }
    }
    return $data
}

# The same at every supply and temperature of a hold, each from the
# snapshot at its supply. One condition, full, has every code; the others
# have code 0 and the fitted code 16, from which the DAC currents scale.
proc probe::run_holds {dir header netlist vdd supplies temperatures full} {
    variable root
    set spice::top [file join $root cells smoothread.spice]
    probe::snapshot $dir $header $netlist
    probe::supply_snapshots $dir $header $netlist $vdd $supplies
    set conditions [dict create]
    foreach supply $supplies {
        set units {}
        set tags {}
        foreach hold $temperatures {
            set tag [string map {- m . p} "_${supply}_$hold"]
            set prefix [join [list [probe::state 16 0.2] [spice::condition $supply $hold]] \n]
            set all [expr {abs($supply - [lindex $full 0]) < 1e-9 && abs($hold - [lindex $full 1]) < 1e-9}]
            set codes [expr {$all ? [lsearch -all [lrepeat 32 x] x] : {0}}]
            set mine [probe::condition_units $dir $tag $prefix $codes]
            lappend units {*}$mine
            dict set tags [list $supply $hold] $mine
        }
        set snapshot [expr {abs($supply - $vdd) < 1e-9 ? "probe.raw" : [probe::snapshot_name $supply]}]
        spice::session $dir probe_hold$supply $header $netlist $units $snapshot
        dict for {condition mine} $tags {
            set set [dict create codes {}]
            foreach unit $mine {
                lassign $unit - files
                set name [regsub {(_low)?\.txt$} [lindex $files 0] ""]
                if {[string match code* $name]} {
                    dict lappend set codes {*}[probe::unit_rows $dir $unit]
                } else {
                    dict set set [regsub {_.*$} $name ""] [probe::unit_rows $dir $unit]
                }
            }
            dict set conditions $condition $set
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
# parameters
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

# Complex AC rows {frequency {name {re im}} ...} from a wrdata file,
# whose sweep column is the frequency.
proc probe::ac_rows {path count} {
    variable ac_vectors
    set rows {}
    foreach line [spice::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 * [llength $ac_vectors]} { error "probe: garbled line '$line' in $path" }
        set row [dict create frequency [lindex $words 0]]
        foreach vector $ac_vectors {re im} [lmap {- value} $words {set value}] {
            dict set row $vector [list $re $im]
        }
        lappend rows $row
    }
    if {[llength $rows] != $count} { error "probe: expected $count rows in $path, ngspice gave [llength $rows]" }
    return $rows
}

# complex arithmetic on {re im}
proc probe::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc probe::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]]
}
proc probe::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}
proc probe::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# The row nearest a frequency.
proc probe::at_frequency {rows frequency} {
    set best ""
    foreach row $rows {
        set distance [expr {abs(log([dict get $row frequency] / $frequency))}]
        if {$best eq "" || $distance < $bestdistance} { set best $row; set bestdistance $distance }
    }
    return $best
}

# Model parameters from the probe data, as a dict of model card names.
proc probe::parameters {data vdd} {
    variable iref
    set transfer [dict get $data transfer]
    set levels   [dict get $data levels]
    set codes    [dict get $data codes]
    set found [dict create]

    # Rf, the mirror ratio and its slope, and the DAC current at code 16,
    # from the voltage across Rf against the two currents into SUM
    set x {}
    set y {}
    foreach row [concat $transfer $levels] {
        set neighbours [lindex [probe::column [list $row] neighbours] 0]
        set centre [lindex [probe::column [list $row] centre] 0]
        if {$centre <= 0} { error "probe: a centre current of $centre A" }
        lappend x [list $neighbours $centre [expr {$centre * log($centre / $iref)}] 1.0]
        lappend y [expr {[lindex [probe::column [list $row] tiaout] 0] - [lindex [probe::column [list $row] sum] 0]}]
    }
    lassign [probe::fit $x $y] rf a2 a3 a4
    if {$rf <= 0} { error "probe: Rf came out as $rf ohm" }
    set ratio  [expr {-$a2 / (8 * $rf)}]
    set ratio1 [expr {-$a3 / (8 * $rf)}]
    set residual 0.0
    foreach point $x value $y {
        set model [expr {$rf * [lindex $point 0] + $a2 * [lindex $point 1] + $a3 * [lindex $point 2] + $a4}]
        set residual [expr {max($residual, abs($model - $value) / $rf)}]
    }
    dict set found rf $rf
    dict set found dac_fit16 [expr {-$a4 / $rf}]
    dict set found ratio $ratio
    dict set found ratio1 $ratio1
    dict set found fit_residual_na [expr {1e9 * $residual}]

    # trim DAC at every code
    set code 0
    foreach row $codes {
        lassign [lmap name {neighbours centre tiaout sum} {lindex [probe::column [list $row] $name] 0}] \
            neighbours centre tiaout sum
        set mirror [expr {8 * ($ratio + $ratio1 * log($centre / $iref)) * $centre}]
        dict set found dac$code [expr {$neighbours - $mirror - ($tiaout - $sum) / $rf}]
        incr code
    }

    # transimpedance OTA: SUM = VREF + offset - OUT/A
    set x {}
    set y {}
    foreach row $transfer {
        lappend x [list [lindex [probe::column [list $row] tiaout] 0] 1.0]
        lappend y [expr {[lindex [probe::column [list $row] sum] 0] - [lindex [probe::column [list $row] vref] 0]}]
    }
    lassign [probe::fit $x $y] slope intercept
    if {$slope >= 0} { error "probe: the transimpedance OTA gain is not positive" }
    dict set found again [expr {-1.0 / $slope}]
    dict set found vostia $intercept

    # buffer offset in each pair region, the handover at the switch levels
    set vthn [probe::mean [probe::column $transfer switch_n]]
    set vthp [probe::mean [probe::column $transfer switch_p]]
    set regions [dict create p {} pn {} n {}]
    foreach level [probe::column $transfer tiaout] output [probe::column $transfer out] {
        set offset [expr {$level - $output}]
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
    dict set found vthn $vthn
    dict set found vthp $vthp

    # mirror diode gm against current, and the column level and its slope
    set currents [probe::column $levels centre]
    set gates [lmap value [probe::column $levels cin] {expr {$vdd - $value}}]
    lassign [probe::power_law $currents $gates] alpha gm200
    dict set found alpha $alpha
    dict set found gm200 $gm200
    set x [lmap current $currents {list [expr {log($current / $iref)}] 1.0}]
    lassign [probe::fit $x [probe::column $levels pixc]] slope vpix
    if {$slope >= 0} { error "probe: the column level rises with its current" }
    dict set found vpix $vpix
    dict set found vslope [expr {-$slope}]

    # supply current at d = 0
    dict set found idd [lindex [probe::column [list [lindex $transfer 12]] supply] 0]

    # handover width of the buffer's pairs, the best of a grid
    set best ""
    foreach band {0.005 0.01 0.015 0.02 0.03 0.04 0.05 0.06 0.08 0.1} {
        set error 0.0
        foreach level [probe::column $transfer tiaout] output [probe::column $transfer out] {
            set model [probe::buffer_offset $found $level $band]
            set error [expr {$error + ($level - $output - $model) ** 2}]
        }
        if {$best eq "" || $error < $besterror} { set best $band; set besterror $error }
    }
    dict set found vband $best

    # swing: where OUT leaves the straight line by 2 and by 20 mV at each end
    if {[dict exists $data swing]} {
        set found [dict merge $found [probe::swing [dict get $data swing] $vdd]]
    }

    if {[dict exists $data ac_neighbour]} {
        set found [dict merge $found [probe::dynamics $data $found]]
    }
    return $found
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

# Swing limits and corner widths of the model's soft clip. The deviation
# of a soft clip of width w about an edge e is w ln(1 + exp((y - e)/w)) at
# the straight-line level y, so two deviations give w and e.
proc probe::swing {rows vdd} {
    set outputs [probe::column $rows out]
    set count [llength $outputs]
    set result [dict create]
    foreach end {high low} sign {1 -1} {
        # the straight line from the same pair region as the end
        set x {}
        set y {}
        set index 0
        foreach output $outputs {
            set d [expr {$sign * (-0.6 + 0.005 * $index)}]
            if {$d >= 0.15 && $d <= 0.25} { lappend x [list [expr {$sign * $d}] 1.0]; lappend y $output }
            incr index
        }
        lassign [probe::fit $x $y] slope intercept
        set levels {}
        set deviations {}
        set index 0
        foreach output $outputs {
            set line [expr {$slope * (-0.6 + 0.005 * $index) + $intercept}]
            lappend levels $line
            lappend deviations [expr {$sign * ($line - $output)}]
            incr index
        }
        if {$end eq "low"} { set levels [lreverse $levels]; set deviations [lreverse $deviations] }
        # from the middle outwards to the end
        set middle [expr {$count / 2}]
        set crossings {}
        foreach limit {0.002 0.02} {
            set found ""
            for {set index $middle} {$index < $count} {incr index} {
                set deviation [lindex $deviations $index]
                if {$deviation >= $limit} {
                    set before [lindex $deviations $index-1]
                    set t [expr {($limit - $before) / ($deviation - $before)}]
                    set found [expr {[lindex $levels $index-1] + $t * ([lindex $levels $index] - [lindex $levels $index-1])}]
                    break
                }
            }
            if {$found eq ""} { error "probe: OUT never leaves its line by [expr {$limit * 1e3}] mV at the $end end" }
            lappend crossings [expr {$sign * $found}]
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

# Cf, the OTA's gain-bandwidth, SUM's capacitance, the buffer's pole and
# the mirror's gate capacitance from the AC runs.
proc probe::dynamics {data found} {
    variable twopi
    variable iref
    set neighbour [probe::ac_rows_of $data ac_neighbour]
    set rf [dict get $found rf]

    # feedback network at 100 kHz, and SUM at 1 MHz
    set row [probe::at_frequency $neighbour 1e5]
    set omega [expr {$twopi * [dict get $row frequency]}]
    set across [probe::csub [dict get $row tiaout] [dict get $row sum]]
    set current [probe::pixel_ac $row pixn1]
    set admittance [probe::cdiv $current $across]
    set cf [expr {[lindex $admittance 1] / $omega}]
    set row [probe::at_frequency $neighbour 1e6]
    set omega [expr {$twopi * [dict get $row frequency]}]
    set across [probe::csub [dict get $row tiaout] [dict get $row sum]]
    set feedback [probe::cmul $across [list [expr {1.0 / $rf}] [expr {$omega * $cf}]]]
    set into [probe::csub $feedback [probe::pixel_ac $row pixn1]]
    set csum [expr {[lindex [probe::cdiv $into [dict get $row sum]] 1] / $omega}]

    # OTA gain times frequency where the gain is between 3 and 30
    set products {}
    foreach row $neighbour {
        set gain [expr {[probe::cabs [dict get $row tiaout]] / [probe::cabs [dict get $row sum]]}]
        if {$gain > 3 && $gain < 30} { lappend products [expr {$gain * [dict get $row frequency]}] }
    }
    if {![llength $products]} { error "probe: the OTA's gain never falls through 3 to 30" }
    set gbw [probe::mean $products]

    # buffer: OUT against its input
    set points [lmap row $neighbour {list [dict get $row frequency] \
        [expr {[probe::cabs [dict get $row out]] / [probe::cabs [dict get $row tiaout]]}]}]
    set bw [probe::corner_frequency $points [expr {1 / sqrt(2)}]]

    # mirror: centre transfer over the neighbours', at 50 nA
    set poles {}
    foreach level {"" 50} {
        set centre [probe::ac_rows_of $data ac_centre$level]
        set neighbour [probe::ac_rows_of $data ac_neighbour$level]
        set points {}
        foreach c $centre n $neighbour {
            set hc [probe::cdiv [dict get $c out] [probe::pixel_ac $c pixc]]
            set hn [probe::cdiv [dict get $n out] [probe::pixel_ac $n pixn1]]
            lappend points [list [dict get $c frequency] [expr {[probe::cabs $hc] / [probe::cabs $hn] / 8}]]
        }
        lappend poles [probe::corner_frequency $points [expr {1 / sqrt(2)}]]
    }
    lassign $poles pole200 pole50
    set gm50 [expr {[dict get $found gm200] * 0.25 ** [dict get $found alpha]}]
    set cm [expr {$gm50 / ($twopi * $pole50)}]
    set model200 [expr {[dict get $found gm200] / ($twopi * $cm)}]
    return [dict create cf $cf csum $csum gbw $gbw bw $bw cm $cm pole200_hz $pole200 pole50_hz $pole50 \
        pole200_model_hz $model200]
}

proc probe::ac_rows_of {data name} {
    if {![dict exists $data $name]} { error "probe: no $name run" }
    return [dict get $data $name]
}

# AC current of a bench pixel from its control and column voltages.
proc probe::pixel_ac {row column} {
    set law [probe::pixel_law]
    lassign [dict get $row $column] re im
    # the control source carries 1 V of AC; the column adds gout v(col)
    return [list [expr {[dict get $law scale] + [dict get $law gout] * $re}] [expr {[dict get $law gout] * $im}]]
}
