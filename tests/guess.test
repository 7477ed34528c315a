# ----------------------------------------------------------------------
# guess.test  -  full-node guess, written and read back
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches guess.tcl]
set cases [file join $here cases]

# ----------------------------------------------------------------------
# reading a block for a header
# ----------------------------------------------------------------------
# The trim pins and the DAC's complements move with the code, so they are
# left out of what a trim deck takes.
test guess-tt {the block of the header's process, passives and condition} -body {
    spice::guess [file join $cases guess_header_tt.spice] 3.3 27 [file join $cases guess_case.inc]
} -result {{.nodeset v(out)=1.501000} {.nodeset v(xdut.sum)=1.500000}}

test guess-ss {a mismatch header at the slow corner takes the second block} -body {
    spice::guess [file join $cases guess_header_ss.spice] 3.0 -20 [file join $cases guess_case.inc]
} -result {{.nodeset v(out)=1.499000} {.nodeset v(xdut.sum)=1.498000}}

test guess-other-condition {a condition that the file lacks fails} -body {
    spice::guess [file join $cases guess_header_tt.spice] 3.0 -20 [file join $cases guess_case.inc]
} -returnCodes error -match glob -result {*no guess for tt, res typ, 3.0 V, -20 C*}

test guess-garbled {a value that is not a number fails} -body {
    spice::guess [file join $cases guess_header_ss.spice] 3.0 -20 [file join $cases guess_garbled.inc]
} -returnCodes error -match glob -result {*garbled line '.nodeset v(xdut.sum)=nan'*}

test guess-twice {two blocks for one condition fail} -body {
    spice::guess [file join $cases guess_header_tt.spice] 3.3 27 [file join $cases guess_twice.inc]
} -returnCodes error -match glob -result {*two guesses for tt typ 3.3 V 27 C*}

test guess-no-corner {a header without the kit's corners fails} -body {
    spice::guess [file join $cases guess_header_none.spice] 3.3 27 [file join $cases guess_case.inc]
} -returnCodes error -match glob -result {*names no MOS or resistor corner*}

test guess-missing {a missing guess file fails} -body {
    spice::guess [file join $cases guess_header_tt.spice] 3.3 27 [file join $cases no_such.inc]
} -returnCodes error -match glob -result {*cannot read*}

# The extracted case carries the name u11s1 outside its array, which
# must not count.
test guess-path {each view of the array takes its own file} -body {
    lmap cells {guess_cells_schematic.spice guess_cells_extracted.spice} {
        file tail [spice::guess_path [file join $cases $cells]]
    }
} -result {guess_schematic.inc guess.inc}

test guess-path-no-array {a netlist without the array takes the channel's guess} -body {
    file tail [spice::guess_path [file join $cases guess_header_tt.spice]]
} -result guess.inc

test guess-path-missing {a missing netlist fails} -body {
    spice::guess_path [file join $cases no_such.spice]
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------
# seed from an earlier file
# ----------------------------------------------------------------------
test seed-block {the condition's block of an earlier file} -body {
    guess::seed [file join $cases guess_header_ss.spice] 3.0 -20 [file join $cases guess_case.inc]
} -result {{.nodeset v(out)=1.499000} {.nodeset v(xdut.sum)=1.498000}}

test seed-other-condition {a condition that the earlier file lacks starts from zero} -body {
    guess::seed [file join $cases guess_header_tt.spice] 3.0 -20 [file join $cases guess_case.inc]
} -result {}

test seed-no-file {no earlier file starts from zero} -body {
    list [guess::seed [file join $cases guess_header_tt.spice] 3.3 27 [file join $cases no_such.inc]] \
        [guess::seed [file join $cases guess_header_tt.spice] 3.3 27 ""]
} -result {{} {}}

test seed-garbled {a garbled earlier file fails} -body {
    guess::seed [file join $cases guess_header_ss.spice] 3.0 -20 [file join $cases guess_garbled.inc]
} -returnCodes error -match glob -result {*garbled line*}

test seed-twice {an earlier file with two blocks for the condition fails} -body {
    guess::seed [file join $cases guess_header_tt.spice] 3.3 27 [file join $cases guess_twice.inc]
} -returnCodes error -match glob -result {*two guesses*}

# ----------------------------------------------------------------------
# approach from a neighbour
# ----------------------------------------------------------------------
test approach-same-supply {a neighbour at the same supply takes an op} -body {
    guess::approach [dict create vdd 3.3 out 1.5] 3.3
} -result op

test approach-both-ways {a sweep runs from the neighbour's supply to this one, down or up} -body {
    list [guess::approach [dict create vdd 3.6] 3.3] [guess::approach [dict create vdd 3.0] 3.3]
} -result {{dc vdd 3.6 3.3 -0.025} {dc vdd 3 3.3 0.025}}

test approach-no-supply {a point without the supply node fails} -body {
    guess::approach [dict create out 1.5] 3.3
} -returnCodes error -match glob -result {*no supply node*}

test header-condition {supply and temperature of a header} -body {
    list [spice::header_condition [file join $cases guess_header_tt.spice]] \
        [spice::header_condition [file join $cases guess_header_ss.spice]]
} -result {{3.3 27} {3.0 -20}}

test header-condition-none {a file that sets no supply fails} -body {
    spice::header_condition [file join $cases guess_case.inc]
} -returnCodes error -match glob -result {*sets no supply*}

# ----------------------------------------------------------------------
# names in decks that instantiate the core
# ----------------------------------------------------------------------
test core-names {the core's nodes lose one level, the macro's nets become top nets} -body {
    lmap node {xdut.xcore.xtia.feedback1 xdut.sum xdut.dacrd pixc out} {guess::core_name $node}
} -result {xdut.xtia.feedback1 sum dacrd pixc out}

test core-name-unknown {a macro net that the core has no port for fails} -body {
    guess::core_name xdut.stray
} -returnCodes error -match glob -result {*no core name for xdut.stray*}

# ----------------------------------------------------------------------
# a neighbour for a point that found no way from zero
# ----------------------------------------------------------------------
test neighbour-supply {another supply at the same temperature comes first} -body {
    list [guess::neighbour {tt typ 3.6 27} {{tt typ 3.6 27}}] [guess::neighbour {ss wcs 3.0 -20} {{ss wcs 3.0 -20}}]
} -result {{tt typ 3.3 27} {ss wcs 3.3 -20}}

test neighbour-failed {a neighbour that failed too is passed over, in either order} -body {
    list [guess::neighbour {tt typ 3.6 27} {{tt typ 3.6 27} {tt typ 3.3 27}}] \
        [guess::neighbour {tt typ 3.6 27} {{tt typ 3.3 27} {tt typ 3.6 27}}]
} -result {{tt typ 3.0 27} {tt typ 3.0 27}}

test neighbour-none {a process whose every point failed has no neighbour} -body {
    guess::neighbour {nokit typ 3.3 27} {}
} -result {}

# ----------------------------------------------------------------------
# writing the include files
# ----------------------------------------------------------------------
set keys {tt 1.0780 ss 1.1670 ff 0.9662 typ 260.0 wcs 286.0 bcs 234.0}
set conditions {{tt typ 3.3 27} {ss wcs 3.0 -20}}

# Bench nodes and internal model nodes stay out; every block reads back
# as written, each at its own condition.
test write-read-back {a written file reads back block by block} -setup {
    set out [makeDirectory guess_out]
} -body {
    guess::write [file join $cases guess_work] [file join $out guess.inc] channel $conditions $keys
    list [spice::guess [file join $cases guess_header_tt.spice] 3.3 27 [file join $out guess.inc]] \
        [spice::guess [file join $cases guess_header_ss.spice] 3.0 -20 [file join $out guess.inc]]
} -cleanup {
    removeDirectory guess_out
} -result {{{.nodeset v(out)=1.501000} {.nodeset v(pixc)=0.700000} {.nodeset v(xdut.sum)=1.500000} {.nodeset v(xdut.xcore.xtia.feedback1)=1.510000}} {{.nodeset v(out)=1.402000} {.nodeset v(pixc)=0.650000} {.nodeset v(xdut.sum)=1.500000} {.nodeset v(xdut.xcore.xtia.feedback1)=1.510000}}}

test write-selection {each block is selected by its temperature, supply and kit corner} -setup {
    set out [makeDirectory guess_out]
} -body {
    guess::write [file join $cases guess_work] [file join $out guess.inc] channel $conditions $keys
    lsearch -all -inline -regexp [split [spice::read_file [file join $out guess.inc]] \n] {^\.(if|elseif|endif)}
} -cleanup {
    removeDirectory guess_out
} -result {{.if (guess_temp == 27 && abs(vdd - 3.3) < 1e-3 && abs(sg13g2_hv_nmos_mueo - 1.0780) < 1e-6 && abs(rsh_rppd - 260.0) < 1e-6)} {.elseif (guess_temp == -20 && abs(vdd - 3) < 1e-3 && abs(sg13g2_hv_nmos_mueo - 1.1670) < 1e-6 && abs(rsh_rppd - 286.0) < 1e-6)} .endif}

test write-core {the core's file names its nodes one level up} -setup {
    set out [makeDirectory guess_out]
} -body {
    guess::write [file join $cases guess_work] [file join $out guess_core.inc] core $conditions $keys
    spice::guess [file join $cases guess_header_tt.spice] 3.3 27 [file join $out guess_core.inc]
} -cleanup {
    removeDirectory guess_out
} -result {{.nodeset v(out)=1.501000} {.nodeset v(pixc)=0.700000} {.nodeset v(sum)=1.500000} {.nodeset v(xdut.xtia.feedback1)=1.510000}}

# The array's fixture keeps its bench nets, the supply apart.
test write-array {the array's file keeps every named node but the supply} -setup {
    set out [makeDirectory guess_out]
} -body {
    guess::write [file join $cases guess_work] [file join $out guess_array.inc] array $conditions $keys
    spice::guess [file join $cases guess_header_ss.spice] 3.0 -20 [file join $out guess_array.inc]
} -cleanup {
    removeDirectory guess_out
} -result {{.nodeset v(ctlup)=0.200000} {.nodeset v(out)=1.402000} {.nodeset v(pixc)=0.650000} {.nodeset v(xdut.sum)=1.500000} {.nodeset v(xdut.xcore.xtia.feedback1)=1.510000}}

test write-missing-point {a condition without its operating point fails} -setup {
    set out [makeDirectory guess_out]
} -body {
    guess::write [file join $cases guess_work] [file join $out guess.inc] channel {{ff bcs 3.6 85}} $keys
} -cleanup {
    removeDirectory guess_out
} -returnCodes error -match glob -result {*cannot read*ff_bcs_3.6_85*}

test write-unknown-corner {a corner that the kit lacks fails} -setup {
    set out [makeDirectory guess_out]
} -body {
    guess::write [file join $cases guess_work] [file join $out guess.inc] channel {{nokit typ 3.3 27}} $keys
} -cleanup {
    removeDirectory guess_out
} -returnCodes error -match glob -result {*no corner nokit*}

# ----------------------------------------------------------------------
# points at output levels and of benches of one block
# ----------------------------------------------------------------------
test at-level-channel {OUT within 30 mV of the level passes, 50 mV off fails} -body {
    list [guess::at_level channel 0.17 [dict create out 0.19] point] \
        [catch {guess::at_level channel 0.17 [dict create out 0.22] point} message] $message
} -result {{} 1 {guess: out of the point is 0.22 V, not 0.17 V}}

test at-level-high {a level above mid-scale is judged the same way} -body {
    list [guess::at_level channel 2.83 [dict create out 2.81] point] \
        [catch {guess::at_level channel 2.83 [dict create out 2.77] point}]
} -result {{} 1}

test at-level-deck {a deck's node is held to its level, or to its fixed value} -body {
    list [guess::at_level deck buffer_alone:2.83 [dict create out 2.84] point] \
        [guess::at_level deck dac_step [dict create rd 1.49] point] \
        [catch {guess::at_level deck dac_step [dict create rd 1.55] point}]
} -result {{} {} 1}

test at-level-no-node {a point without the node fails} -body {
    guess::at_level deck tia_alone:0.17 [dict create sum 1.5] point
} -returnCodes error -result {guess: the operating point of the point has no node out}

test deck-fixture {a bench's netlist with its includes resolved and its guess left out} -body {
    set text [guess::deck_fixture buffer_alone [file join $cases guess_header_tt.spice] cells.spice op]
    list [string match "*.include \"[file join $guess::root benches enable.inc]\"*" $text] \
        [string match *guess_buffer_alone* $text] [string match *loop_probe* $text] \
        [string match "*.subckt smoothread_core*" $text] [string match "*.control\nop\n*" $text]
} -result {1 0 0 1 1}

test deck-fixture-unknown {a fixture that is not listed fails} -body {
    guess::deck_fixture nokit_alone [file join $cases guess_header_tt.spice] cells.spice op
} -returnCodes error -result {guess: no deck fixture nokit_alone}

test write-levels-deck {each block tests its level before its condition} -setup {
    set out [makeDirectory guess_out]
} -body {
    guess::write_levels [file join $cases guess_work] [file join $out guess_buffer_alone.inc] \
        {{{tt typ 3.3 27} "" 0.17} {{ss wcs 3.0 -20} "" 2.83}} $keys deck level benches/buffer_alone.sp
    set lines [split [string trim [spice::read_file [file join $out guess_buffer_alone.inc]]] \n]
    list [lsearch -inline -glob $lines {.if *}] [lsearch -inline -glob $lines {.elseif *}] [lindex $lines end]
} -cleanup {
    removeDirectory guess_out
} -result {{.if (abs(level - 0.17) < 1e-3 && guess_temp == 27 && abs(vdd - 3.3) < 1e-3 && abs(sg13g2_hv_nmos_mueo - 1.0780) < 1e-6 && abs(rsh_rppd - 260.0) < 1e-6)} {.elseif (abs(level - 2.83) < 1e-3 && guess_temp == -20 && abs(vdd - 3) < 1e-3 && abs(sg13g2_hv_nmos_mueo - 1.1670) < 1e-6 && abs(rsh_rppd - 286.0) < 1e-6)} .endif}

test write-levels-core {level blocks go ahead of the mid-scale ones, which follow as elseif} -setup {
    set out [makeDirectory guess_out]
} -body {
    set path [file join $out guess_core.inc]
    guess::write [file join $cases guess_work] $path core {{tt typ 3.3 27}} $keys
    guess::write_levels [file join $cases guess_work] $path {{{ss wcs 3.0 -20} "" 0.17}} $keys core guess_level
    set lines [split [string trim [spice::read_file $path]] \n]
    list [llength [lsearch -all -glob $lines {.param guess_level = 1.5}]] \
        [string match {.if (abs(guess_level - 0.17) < 1e-3 && guess_temp == -20 *} [lsearch -inline -glob $lines {.if *}]] \
        [string match {.elseif (guess_temp == 27 *} [lsearch -inline -glob $lines {.elseif *}]] \
        [llength [lsearch -all -glob $lines {.endif}]] [lindex $lines end]
} -cleanup {
    removeDirectory guess_out
} -result {1 1 1 1 .endif}

# ----------------------------------------------------------------------
# the kit's corner keys
# ----------------------------------------------------------------------
test kit-keys {the NMOS mobility and rppd sheet of each corner, from the kit} -body {
    set found [guess::kit_keys]
    lmap key {tt ss ff typ wcs bcs} {dict get $found $key}
} -result {1.0780 1.1670 0.9662 260.0 286.0 234.0}

cleanupTests
