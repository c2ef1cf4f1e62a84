#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require wimqfg::measure
namespace import ::wimqfg::measure::*

proc main {} {
    set folder [signoff_dir]
    require_dc_op [file join $folder run.log]

    set loops [dict create]
    foreach path [lsort [glob -nocomplain -types f -directory $folder loop_*.dat]] {
        set tail [file tail $path]
        if {![regexp {^loop_([a-z0-9_]+)\.dat$} $tail -> name]} {
            error "$tail does not name a loop in lower-case letters, digits and underscores"
        }
        dict set loops $name $path
    }
    set missing {}
    foreach name {ecg emg cmfb_ecg cmfb_emg} {
        if {![dict exists $loops $name]} {
            lappend missing loop_$name.dat
        }
    }
    if {[llength $missing]} {
        error "$folder lacks [join $missing {, }]"
    }

    # every loop that can be measured is printed before the failures are reported
    set failures {}
    dict for {name path} $loops {
        try {
            set table [read_table $path {frequency vxa_re vxa_im vya_re vya_im irb_re irb_im}]
            foreach probe {vxa vya irb} {
                set $probe [lmap re [column $table ${probe}_re] im [column $table ${probe}_im] {
                    list $re $im
                }]
            }
            set f [column $table frequency]
            set margin [phase_margin $f {*}[tian_loop $f $vxa $vya $irb]]
        } on error message {
            lappend failures "loop_$name.dat: $message"
            continue
        }
        figure pm_${name}_deg [dict get $margin pm]
        figure fc_${name}_hz [dict get $margin fc]
    }
    if {[llength $failures]} {
        error [join $failures "\nstability: "]
    }
}

if {[catch main message]} {
    puts stderr "stability: $message"
    exit 1
}
