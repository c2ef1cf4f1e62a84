#!/usr/bin/env tclsh
# usage: linearity.tcl CORNER FOLDER PAGE
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require wimqfg::measure
package require wimqfg::model
package require wimqfg::records
namespace import ::wimqfg::measure::read_table ::wimqfg::measure::column ::wimqfg::records::*

set frequency 20.0

proc fail {message} {
    puts stderr "model-linearity: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: linearity.tcl CORNER FOLDER PAGE"
}
lassign $argv corner folder page
set revision [revision $root]
set run [file join $root $folder $corner]

set status [catch {
    set bench [model_bench $root $corner [file join $run model]]
    set parameters [::wimqfg::model::read_figures [file join [dict get $bench folder] command.log]]
    set log [simulate $root linearity_tb [dict get $bench folder] [file join $run icarus]]
    ::wimqfg::model::require_figures $log {ready_ms} "linearity run"

    # rows of each amplitude, in the order the bench ran them
    set table [read_table [file join $run icarus linearity.dat] {time amplitude vin vout}]
    set groups [dict create]
    foreach t [column $table time] amplitude [column $table amplitude] vin [column $table vin] vout [column $table vout] {
        dict lappend groups $amplitude [list $t $vin $vout]
    }
    set amplitudes {}
    set gains {}
    set peaks {}
    dict for {amplitude rows} $groups {
        set time [lmap row $rows {lindex $row 0}]
        set output [lmap row $rows {lindex $row 2}]
        lappend amplitudes $amplitude
        lappend gains [::wimqfg::model::gain_db_of $time [lmap row $rows {lindex $row 1}] $output \
            $frequency [lindex $time 0] [lindex $time end]]
        lappend peaks [::tcl::mathfunc::max {*}[lmap value $output {expr {abs($value)}}]]
    }
    set compressed [compression $amplitudes $gains]
    set point [compression_point $amplitudes $compressed 1.0]
} message]

# section of the page
set text "Gain compression\n----------------\n\n"
append text "Written by ``make model-linearity`` at revision ``$revision``, at $corner, after the model bench at the same corner. "
append text "The model wakes up in ECG mode with its noise off, and a 20 Hz differential sine about 0.45 V is then stepped "
append text "through the peak amplitudes below, each for three periods. "
append text "The gain at each amplitude is the ratio of the sine fits of output and input over the last two periods, "
append text "and the compression is its fall below the gain at the smallest amplitude.\n\n"
append text "The model's only output limit is the rails: afe_model holds each output between 0 V and VDD, "
append text "and its channel is linear up to that point. The model therefore compresses only where an output reaches a rail, "
append text "and the compression of the amplifier's own output stage is not in it. "
append text "Once each output sits on its own rail the differential output is VDD, so the gain compresses "
append text "from an input of about VDD over the gain. "
append text "The specification's swing row is judged on the transistors by the swing bench and not by this record.\n\n"
if {$status} {
    append text "The run failed: [string map {\n { }} $message]\n"
} else {
    set rows {}
    foreach amplitude $amplitudes gain $gains loss $compressed peak $peaks {
        # a loss that rounds to zero from below is shown as zero
        lappend rows [list [format %.1f [expr {1e3 * $amplitude}]] [format %.3f $gain] \
            [regsub {^-(0\.0+)$} [format %.3f $loss] {\1}] \
            [format %.1f [expr {1e3 * $peak}]]]
    }
    append text [list_table {{input peak (mV)} {gain (dB)} {compression (dB)} {output peak (mV)}} $rows]
    if {$point eq {}} {
        append text "The gain falls by less than 1 dB up to [format %.1f [expr {1e3 * [lindex $amplitudes end]}]] mV peak.\n"
    } else {
        append text "The gain falls by 1 dB at [format %.2f [expr {1e3 * $point}]] mV peak at the input, "
        append text "interpolated linearly between the amplitudes around it. "
        append text "The output common mode in this run is [format %.1f [expr {1e3 * [dict get $parameters param_vocm]}]] mV "
        append text "and VDD is [format %.2f [dict get $parameters param_vdd]] V.\n"
    }
}
write_section [file join $root $page] [page_head] linearity $text

if {$status} {
    fail "$message, recorded in $page"
}
puts [format "model-linearity %s: 1 dB compression at %s mV peak" $corner \
    [expr {$point eq {} ? "none up to [expr {1e3 * [lindex $amplitudes end]}]" : [format %.2f [expr {1e3 * $point}]]}]]
