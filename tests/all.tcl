# ----------------------------------------------------------------------
# all.tcl  -  runs every tcltest file of the project
# ----------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set passed 0
set failed 0

# The last call, from runAllTests itself, holds the totals of every file.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
