# usage: all.tcl FOLDER ?tcltest options?, runs every .test file of one folder of tests
package require tcltest 2.5
namespace import ::tcltest::*

set folder [file normalize [lindex $argv 0]]
if {![file isdirectory $folder]} {
    puts stderr "all.tcl: no test folder \"[lindex $argv 0]\""
    exit 1
}
configure -testdir $folder {*}[lrange $argv 1 end]

# runAllTests clears its counts while it prints them, so the hook keeps a copy for the closing line
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set failed [runAllTests]
array set count $::totals
puts "[file tail $folder]: $count(Passed) passed, $count(Failed) failed, $count(Skipped) skipped"
if {$failed || $count(Failed) || !$count(Total)} {
    exit 1
}
