package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set totals {passed 0 failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    dict incr ::totals passed $numTests(Passed)
    dict incr ::totals failed $numTests(Failed)
}
runAllTests
puts "[dict get $totals passed] passed, [dict get $totals failed] failed"
exit [expr {[dict get $totals failed] > 0}]
