package require tcltest 2
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed [expr {max($::passed, $numTests(Passed))}]
    set ::failed [expr {max($::failed, $numTests(Failed))}]
}
runAllTests
puts "tcltest: $passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
