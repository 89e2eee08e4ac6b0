package require tcltest
namespace import ::tcltest::*

# runAllTests returns normally on failures, so each file's counts are kept here
set ::test_counts {Passed 0 Failed 0 Skipped 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    if {[uplevel 1 {set calledFromAllFile}]} return
    foreach kind {Passed Failed Skipped} {
        dict incr ::test_counts $kind $numTests($kind)
    }
}

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
runAllTests

puts "tcltest: [dict get $::test_counts Passed] passed, [dict get $::test_counts Failed] failed"
exit [expr {[dict get $::test_counts Failed] > 0 || [dict get $::test_counts Passed] == 0}]
