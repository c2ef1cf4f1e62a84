package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests clears its counts while it prints them, so the hook keeps a copy for the closing line
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set failed [runAllTests]
array set count $::totals
puts "extract: $count(Passed) passed, $count(Failed) failed, $count(Skipped) skipped"
if {$failed || $count(Failed) || !$count(Total)} {
    exit 1
}
