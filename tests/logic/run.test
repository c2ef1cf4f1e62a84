package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set runner [file join $root benches logic run.tcl]
set cases [file join $root tests cases logic]
set counts "N_BIAS=16 N_GATE=2 N_FS=4"

proc write {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc stand_in {changes} {
    set file [open [file join $::cases afe_stand_in.sv]]
    set text [read $file]
    close $file
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "stand-in has no \"$old\""
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# a scratch project with the sequencer's sources, a counts file and a model, with the RTL patched if asked
proc scratch {counts model {patch ""}} {
    set folder [file join $::root build tests logic_run]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder benches] [file join $::root benches]
    if {$patch eq ""} {
        file link -symbolic [file join $folder rtl] [file join $::root rtl]
    } else {
        file copy [file join $::root rtl] [file join $folder rtl]
        exec patch -s -d $folder -p1 -i [file join $::root $patch]
    }
    if {$counts ne ""} {
        write [file join $folder build seq counts] $counts\n
    }
    if {$model ne ""} {
        write [file join $folder model afe_model.sv] $model
    }
    return $folder
}

# exit status, and the first line or the figures
proc run_in {folder} {
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh $::runner 2>@1} output options]
    cd $here
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] [lindex [split [string trim $output] \n] 0]]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(failures|checks|x_outputs) = ([0-9]+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    return [list $status $figures]
}

proc fail_lines {folder pattern} {
    set file [open [file join $folder build logic logic_tb.log]]
    set count 0
    foreach line [split [read $file] \n] {
        if {[string match "FAIL *$pattern*" $line]} {
            incr count
        }
    }
    close $file
    return $count
}

test run-1.1 {no counts fail} -body {
    run_in [scratch "" ""]
} -match glob -result {1 {logic: couldn't open "build/seq/counts"*}}

test run-1.2 {no model sources fail} -body {
    run_in [scratch $counts ""]
} -result {1 {logic: no model sources in model/}}

test run-1.3 {a model that does not compile fails} -body {
    run_in [scratch $counts "module afe_model (input real inp"]
} -match glob -result {1 {logic: iverilog failed:*}}

test run-1.4 {a model that never instantiates the sequencer fails} -body {
    run_in [scratch $counts "module afe_model (input real inp, inn, input logic clk, mode, pd, output real outp, outn, output logic ready);\nendmodule\n"]
} -match glob -result {1 {logic: iverilog failed:*}}

test bench-1.1 {a model that settles in time passes} -body {
    lassign [run_in [scratch $counts [stand_in {}]]] status figures
    list $status [dict get $figures failures] [expr {[dict get $figures checks] > 1000}] [dict get $figures x_outputs]
} -result {0 0 1 0}

# READY rises 25 edges, 0.763 ms, after pd release, and the common mode takes 3.1 time constants to come
# within 20 mV of mid-supply
test bench-1.2 {common mode settling in 1.24 ms is seen behind READY} -body {
    set folder [scratch $counts [stand_in {"TAU     = 20.0e3" "TAU     = 400.0e3"}]]
    lassign [run_in $folder] status figures
    list $status [expr {[dict get $figures failures] > 0}] [expr {[fail_lines $folder unsettled] > 0}]
} -result {0 1 1}

test bench-1.3 {a differential offset of 16 mV is seen behind READY} -body {
    set folder [scratch $counts [stand_in {"OFFSET  = 0.0" "OFFSET  = 16.0e-3"}]]
    lassign [run_in $folder] status figures
    list $status [expr {[dict get $figures failures] > 0}] [expr {[fail_lines $folder unsettled] > 0}]
} -result {0 1 1}

test bench-1.4 {common mode settling in 0.62 ms and an offset of 8 mV pass} -body {
    set model [stand_in {"TAU     = 20.0e3" "TAU     = 200.0e3" "OFFSET  = 0.0" "OFFSET  = 8.0e-3"}]
    lassign [run_in [scratch $counts $model]] status figures
    list $status [dict get $figures failures] [dict get $figures x_outputs]
} -result {0 0 0}

test bench-1.5 {an output that is not a number counts as unknown} -body {
    lassign [run_in [scratch $counts [stand_in {"UNKNOWN = 0" "UNKNOWN = 1"}]]] status figures
    list $status [expr {[dict get $figures x_outputs] > 0}]
} -result {0 1}

test bench-1.6 {the planted logic fault is seen} -body {
    set folder [scratch $counts [stand_in {}] tests/faults/logic.patch]
    lassign [run_in $folder] status figures
    list $status [expr {[dict get $figures failures] > 0}] [expr {[fail_lines $folder "MODE_BIAS moved while READY"] > 0}]
} -result {0 1 1}

file delete -force [file join $root build tests logic_run]
cleanupTests
