#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require wimqfg::measure
namespace import ::wimqfg::measure::*

# share groups: name, block instance and device instance patterns, first match wins
set groups {
    input_pairs      xfdda {xm1* xm2*}
    leakers          *     xl*
    gate_resets      xfdda xr*
    pseudo_resistors xfb   xp*
    fast_settle      xfb   xs*
    well_diodes      *     xd*
}

proc group_of {device} {
    set path [split $device .]
    set instance [lindex $path end-1]
    set block [expr {[llength $path] > 3 ? [lindex $path end-2] : {}}]
    foreach {group blocks instances} $::groups {
        if {![string match $blocks $block]} {
            continue
        }
        foreach pattern $instances {
            if {[string match $pattern $instance]} {
                return $group
            }
        }
    }
    return other
}

proc main {} {
    set folder [signoff_dir]
    require_dc_op [file join $folder run.log]

    set path [file join $folder noise_shares.txt]
    set input {}
    foreach {name value} [read_print $path] {
        if {[string match inoise_* $name]} {
            lappend input $name $value
        }
    }
    set total {}
    foreach {name value} $input {
        if {$name eq "inoise_total" && ($total eq {} || $value > $total)} {
            set total $value
        }
    }
    if {$total eq {}} {
        error "$path has no inoise_total line"
    }
    if {$total <= 0} {
        error "$path: inoise_total $total is not positive"
    }
    try {
        set devices [noise_devices $input]
    } on error message {
        error "$path: $message"
    }
    if {![dict size $devices]} {
        error "$path lists no device totals"
    }

    # correlated terms are not listed, so the devices may fall short of the total but not exceed it
    set power 0.0
    dict for {device value} $devices {
        set power [expr {$power + $value * $value}]
    }
    set ratio [expr {$power / ($total * $total)}]
    if {$ratio > 1.01} {
        error [format "%s: the device totals carry %.2f%% of the total power, beyond the 1%% margin" \
            $path [expr {100.0 * $ratio}]]
    }

    set sums [dict create]
    foreach {group blocks instances} $::groups {
        dict set sums $group 0.0
    }
    dict set sums other 0.0
    dict for {device value} $devices {
        set group [group_of $device]
        dict set sums $group [expr {[dict get $sums $group] + $value * $value}]
    }

    figure vin_rms_uv [expr {$total * 1e6}]

    # twenty largest devices
    set ranked [lsort -real -decreasing -stride 2 -index 1 $devices]
    foreach {device value} [lrange $ranked 0 39] {
        puts [format "share %s %.4g %.4g" $device [expr {$value * 1e6}] \
            [expr {100.0 * $value * $value / ($total * $total)}]]
    }
    dict for {group sum} $sums {
        figure share_${group}_uv [expr {sqrt($sum) * 1e6}]
    }
    figure vin_share_sum_uv [expr {sqrt($power) * 1e6}]
}

if {[catch main message]} {
    puts stderr "noise: $message"
    exit 1
}
