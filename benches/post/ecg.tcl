#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require wimqfg::measure
namespace import ::wimqfg::measure::*

set signal_hz 20.0
set delay 2e-3

proc main {} {
    set folder [signoff_dir]
    require_dc_op [file join $folder run.log]

    set path [file join $folder ecg.dat]
    set table [read_table $path {time vod vin ready pd vdd}]
    foreach name {time vod vin ready pd vdd} {
        set $name [column $table $name]
    }
    # READY counts only once PD has released the channel on a supply at 90% of its highest value
    lassign [pd_release $time $pd $ready $vdd] t_release t_ready
    set start [expr {$t_ready + $::delay}]
    set stop [expr {$start + 1.0 / $::signal_hz}]

    set input [step "vin" {sine_fit $time $vin $::signal_hz $start $stop}]
    set output [step "vod" {sine_fit $time $vod $::signal_hz $start $stop}]

    # a flat input still leaves round-off in its sine terms, so an amplitude below 1e-9 of its largest sample counts as none
    set largest [dict get [worst [lmap value $vin {expr {abs($value)}}] max] value]
    set amplitude [dict get $input amplitude]
    if {$amplitude <= 1e-9 * $largest} {
        error [format "vin: input amplitude at %g Hz is not positive (%.3g V is round-off)" $::signal_hz $amplitude]
    }
    if {[dict get $output amplitude] <= 0} {
        error [format "vod: output amplitude at %g Hz is zero" $::signal_hz]
    }

    set phase [expr {[dict get $output phase] - [dict get $input phase]}]
    if {$phase > 180.0} {
        set phase [expr {$phase - 360.0}]
    } elseif {$phase <= -180.0} {
        set phase [expr {$phase + 360.0}]
    }

    figure gain_db [expr {20.0 * log10([dict get $output amplitude] / $amplitude)}]
    figure phase_deg $phase
    figure fit_residual_mv [expr {[dict get $output residual] * 1e3}]
}

if {[catch main message]} {
    puts stderr "ecg: $message"
    exit 1
}
