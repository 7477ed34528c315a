# ----------------------------------------------------------------------
# model.test  -  model parameters and gain on known answers
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] models model_bench.tcl]
set cases [file join $here cases]
set work [file join [file dirname $here] build tests model]
file mkdir $work
lassign [spice::corner_header $work tt 0] header
set synthetic [file join $cases offset_positive.spice]

test blocks-read {Rf, the loop transresistance and the ratio are read in order} -body {
    model::read_blocks [file join $cases blocks_good.txt]
} -result {4.9982e+05 4.9980e+05 1.00001e+00}

test blocks-garbled {a value that is not a number voids the run} -body {
    model::read_blocks [file join $cases blocks_garbled.txt]
} -returnCodes error -match glob -result {*not a positive number*}

test blocks-open-loop {a closed loop above Rf is refused} -body {
    model::read_blocks [file join $cases blocks_open_loop.txt]
} -returnCodes error -match glob -result {*loop gain*}

# The synthetic channel has 4.0 mV/nA exactly. The model gives
# 4 rf (1 + ratio) loop / (1 + loop) per ampere.
test gain-synthetic {the ideal synthetic channel measures 4.0 mV/nA} -body {
    set spice::top ""
    format %.4f [model::gain $work $header $synthetic synthetic]
} -result 4.0000

proc model_gain {rf ratio loop} {
    set spice::top [file join $model::root models smoothread_model.spice]
    model::gain $::work $::header [file join $::cases no_cells.spice] model \
        [list ".param model_rf=$rf model_ratio=$ratio model_loop=$loop"]
}

test gain-model-rf {half the Rf gives half the gain} -body {
    list [format %.4f [model_gain 500e3 1 1e12]] [format %.4f [model_gain 250e3 1 1e12]]
} -result {4.0000 2.0000}

test gain-model-ratio {a mirror ratio of one half takes the centre's share down} -body {
    format %.4f [model_gain 500e3 0.5 1e12]
} -result 3.0000

test gain-model-loop {a loop gain of 9 keeps nine tenths} -body {
    format %.4f [model_gain 500e3 1 9]
} -result 3.6000

test gain-no-netlist {a missing netlist fails} -body {
    set spice::top ""
    model::gain $work $header [file join $cases no_such_netlist.spice] synthetic
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
