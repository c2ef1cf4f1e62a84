#!/usr/bin/env tclsh
# runs every test of the project in turn and closes with the count of passed and failed steps

set passed 0
set failed 0
set failures {}

proc step {name command} {
    global passed failed failures
    puts "== $name"
    set status [catch {exec -ignorestderr {*}$command >@ stdout 2>@ stderr} message options]
    if {$status == 0} {
        incr passed
        puts "-- $name passed"
    } else {
        incr failed
        lappend failures $name
        puts "-- $name failed: [lindex [split $message \n] end]"
    }
}

step "sequencer rtl testbench" {make --no-print-directory test-seq}
step "measurement procedures" {make --no-print-directory test-measure}
step "noise floor model" {make --no-print-directory test-floor}
step "layout rule script" {make --no-print-directory test-layout}
step "layout rules on the core" {make --no-print-directory rules-layout}
step "extraction reducer" {make --no-print-directory test-extract}
step "model fitting procedures" {make --no-print-directory test-model}
step "flow report reader" {make --no-print-directory test-flow}
step "logic bench procedures" {make --no-print-directory test-logic}
step "records procedures" {make --no-print-directory test-records}
foreach config $argv {
    step "signoff run $config" [list signoff run $config]
}

puts "== open items (signoff/pending)"
if {[file exists signoff/pending]} {
    set file [open signoff/pending]
    puts [string trimright [read $file]]
    close $file
} else {
    incr failed
    lappend failures "signoff/pending missing"
    puts "signoff/pending is missing"
}

if {$failed} {
    puts "failed: [join $failures {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
