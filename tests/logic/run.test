package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set runner [file join $root benches logic run.tcl]

# a scratch project with the sequencer's sources, and what each case adds to it
proc scratch {counts model} {
    set folder [file join $::root build tests logic_run]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder rtl] [file join $::root rtl]
    file link -symbolic [file join $folder benches] [file join $::root benches]
    if {$counts ne ""} {
        file mkdir [file join $folder build seq]
        set file [open [file join $folder build seq counts] w]
        puts $file $counts
        close $file
    }
    if {$model ne ""} {
        file mkdir [file join $folder model]
        set file [open [file join $folder model afe_model.sv] w]
        puts $file $model
        close $file
    }
    return $folder
}

proc run_in {folder} {
    set status [catch {exec tclsh $::runner 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    list $status [lindex [split [string trim $output] \n] 0]
}

test run-1.1 {no counts fail} -body {
    set folder [scratch "" ""]
    cd $folder
    run_in $folder
} -cleanup {
    cd $root
} -match glob -result {1 {logic: couldn't open "build/seq/counts"*}}

test run-1.2 {no model sources fail} -body {
    set folder [scratch "N_BIAS=16 N_GATE=2 N_FS=4" ""]
    cd $folder
    run_in $folder
} -cleanup {
    cd $root
} -result {1 {logic: no model sources in model/}}

test run-1.3 {a model that does not compile fails} -body {
    set folder [scratch "N_BIAS=16 N_GATE=2 N_FS=4" "module afe_model (input real inp"]
    cd $folder
    run_in $folder
} -cleanup {
    cd $root
} -match glob -result {1 {logic: iverilog failed:*}}

file delete -force [file join $root build tests logic_run]
cleanupTests
