# ------------------------------------------------------------------------------
# all.tcl  runs the tcltest suite of the measurement scripts
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1

runAllTests
set failed $tcltest::numTests(Failed)
if {$failed > 0} {
    exit 1
}
