#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require wimqfg::measure
namespace import ::wimqfg::measure::*

proc main {} {
    set folder [signoff_dir]
    require_dc_op [file join $folder run.log]

    foreach mode {ecg emg} {
        set table [read_table [file join $folder ac_$mode.dat] {frequency gdb}]
        set f [column $table frequency]
        set gdb [column $table gdb]
        try {
            set figures($mode) [list \
                gain_${mode}_db [interpolate_log $f $gdb 20] \
                fhigh_${mode}_hz [corner_above $f $gdb 20 3] \
                flow_${mode}_hz [corner_below $f $gdb 20 3]]
        } on error message {
            error "ac_$mode.dat: $message"
        }
    }
    foreach mode {ecg emg} {
        foreach {name value} $figures($mode) {
            figure $name $value
        }
    }
}

if {[catch main message]} {
    puts stderr "ac: $message"
    exit 1
}
