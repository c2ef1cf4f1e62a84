#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require wimqfg::measure
namespace import ::wimqfg::measure::*

# both outputs must stay in their bands this long before the record ends, so the deck has to run that far past the slowest exit
set hold 0.5e-3

proc main {} {
    set folder [signoff_dir]
    require_dc_op [file join $folder run.log]

    set path [file join $folder wakeup.dat]
    set table [read_table $path {time pd ready vod vodref vocm vdd}]
    foreach name {time pd ready vod vodref vocm vdd} {
        set $name [column $table $name]
    }
    set half [lmap value $vdd {expr {$value / 2.0}}]
    lassign [pd_release $time $pd $ready $vdd] t0 t_ready
    set t_diff [step "differential output" {
        settle_time $time $vod $vodref 0.010 $t0 $::hold
    }]
    set t_cm [step "output common mode" {
        settle_time $time $vocm $half 0.020 $t0 $::hold
    }]

    set t_last [dict get [worst [list $t_ready $t_diff $t_cm] max] value]
    figure t_wake_ms [expr {($t_last - $t0) * 1e3}]
    figure t_ready_ms [expr {($t_ready - $t0) * 1e3}]
    figure t_diff_ms [expr {($t_diff - $t0) * 1e3}]
    figure t_cm_ms [expr {($t_cm - $t0) * 1e3}]
}

if {[catch main message]} {
    puts stderr "wakeup: $message"
    exit 1
}
