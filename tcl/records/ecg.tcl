#!/usr/bin/env tclsh
# usage: ecg.tcl CORNER FOLDER PAGE PLOT
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require wimqfg::measure
package require wimqfg::model
package require wimqfg::records
namespace import ::wimqfg::measure::read_table ::wimqfg::measure::column ::wimqfg::records::*

# gain over the second half of the trace; baseline band at the output, 1 % of the R wave
set gain_from 5.0
set tolerance 1.0e-3

proc fail {message} {
    puts stderr "model-ecg: $message"
    exit 1
}

# drawing file of one curve, in the style of the datasheet's plots
proc plot_mvg {path title xlabel ylabel xs ys} {
    set width 640
    set height 300
    set left 70
    set right 20
    set top 30
    set bottom 50
    set xmin [::tcl::mathfunc::min {*}$xs]
    set xmax [::tcl::mathfunc::max {*}$xs]
    set ymin [::tcl::mathfunc::min {*}$ys]
    set ymax [::tcl::mathfunc::max {*}$ys]
    set ystep [expr {20.0 * ceil(($ymax - $ymin) / 120.0)}]
    set ymin [expr {floor($ymin / $ystep) * $ystep}]
    set ymax [expr {ceil($ymax / $ystep) * $ystep}]
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set sx [expr {$plot_width / double($xmax - $xmin)}]
    set sy [expr {$plot_height / double($ymax - $ymin)}]

    set mvg [list "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"]
    lappend mvg "font '/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf'" "stroke none" "fill black" \
        "font-size 14" "text-anchor middle" "text [expr {$width / 2}],18 '$title'" "font-size 12"

    # grid and labels
    set grid {}
    for {set y $ymin} {$y <= $ymax + 1e-9} {set y [expr {$y + $ystep}]} {
        set py [expr {$top + ($ymax - $y) * $sy}]
        lappend grid "line $left,$py [expr {$left + $plot_width}],$py"
        lappend mvg "text-anchor end" "text [expr {$left - 6}],[expr {$py + 4}] '[format %g $y]'"
    }
    for {set x [expr {ceil($xmin - 1e-3)}]} {$x <= $xmax} {set x [expr {$x + 1.0}]} {
        set px [expr {$left + ($x - $xmin) * $sx}]
        lappend grid "line $px,$top $px,[expr {$top + $plot_height}]"
        lappend mvg "text-anchor middle" "text $px,[expr {$top + $plot_height + 16}] '[format %g [expr {$x == 0 ? 0 : $x}]]'"
    }
    lappend mvg "text [expr {$left + $plot_width / 2}],[expr {$height - 12}] '$xlabel'"
    lappend mvg "push graphic-context" "translate 16,[expr {$top + $plot_height / 2}]" "rotate -90" \
        "text 0,0 '$ylabel'" "pop graphic-context"
    lappend mvg "fill none" "stroke #dddddd" "stroke-width 1" {*}$grid
    lappend mvg "stroke black" "rectangle $left,$top [expr {$left + $plot_width}],[expr {$top + $plot_height}]"

    # curve
    set points [lmap x $xs y $ys {
        format %.1f,%.1f [expr {$left + ($x - $xmin) * $sx}] [expr {$top + ($ymax - $y) * $sy}]
    }]
    lappend mvg "stroke #1f4e9c" "stroke-width 1" "polyline [join $points { }]"

    set channel [open $path w]
    puts $channel [join $mvg \n]
    close $channel
}

if {[llength $argv] != 4} {
    fail "usage: ecg.tcl CORNER FOLDER PAGE PLOT"
}
lassign $argv corner folder page plot
set revision [revision $root]
set run [file join $root $folder $corner]

set status [catch {
    set bench [model_bench $root $corner [file join $run model]]
    set model_db [dict get $bench figures gain_model_db]
    set log [simulate $root ecg_tb [dict get $bench folder] [file join $run icarus]]
    ::wimqfg::model::require_figures $log {release_s ready_s} "ECG trace"
    set release [dict get $log release_s]
    set ready [dict get $log ready_s]

    # gain of the whole trace against its input
    set trace [read_table [file join $run icarus ecg.dat] {time vin vout}]
    set time [column $trace time]
    set first [expr {[lsearch -bisect -real $time $gain_from] + 1}]
    set gain [gain_fit [lrange $time $first end] [lrange [column $trace vin] $first end] \
        [lrange [column $trace vout] $first end]]
    if {$gain <= 0.0} {
        error "the output is inverted (gain $gain)"
    }
    set gain_db [expr {20.0 * log10($gain)}]

    # baseline at the isoelectric instant of every beat after READY
    set quiet [read_table [file join $run icarus baseline.dat] {time vout}]
    set beats {}
    set levels {}
    foreach t [column $quiet time] level [column $quiet vout] {
        if {$t > $ready} {
            lappend beats $t
            lappend levels $level
        }
    }
    set settled [baseline_recovery $beats $levels $tolerance [lindex $beats 0]]
    set step [expr {[lindex $levels end] - [lindex $levels 0]}]

    # plot of the output
    set mvg $plot.mvg
    plot_mvg $mvg "Model ECG trace, $corner, make model-ecg at $revision" "time (s)" "differential output (mV)" \
        $time [lmap value [column $trace vout] {expr {1e3 * $value}}]
    exec magick mvg:$mvg $plot.png
    file delete $mvg
} message]

# section of the page
set text "ECG trace\n---------\n\n"
append text "Written by ``make model-ecg`` at revision ``$revision``, at $corner, after the model bench at the same corner. "
append text "The input is a synthetic ECG built from five Gaussian waves (P, Q, R, S and T) at 1.2 beats a second "
append text "with an R wave of 1 mV, split evenly between the electrodes. "
append text "The electrodes carry offsets of +150 mV and -150 mV about 0.45 V, so 300 mV differential, "
append text "and both carry 10 mV of 50 Hz. The model runs in ECG mode with its noise off for 10 s, with PD released at 0.5 s, "
append text "and the output is written every 0.5 ms. Note that the model's channel sees only the difference of its inputs, "
append text "so the mains common mode does not reach its output at all.\n\n"
append text "The gain is the least-squares slope of the differential output against the differential input from "
append text "[format %g $gain_from] s to the end, with an offset and a ramp fitted beside it. "
append text "The baseline is the output at the isoelectric instant of each beat (50 ms after the beat starts). "
append text "It has settled when every later baseline lies within [format %g [expr {1e3 * $tolerance}]] mV "
append text "(1 % of the R wave at the output) of the last one. "
append text "Fast-settle stores the input at its release, and the channel's high-pass corners then remove the ECG's own mean, "
append text "which is not zero, so the baseline moves to a new level after wake-up.\n\n"
if {$status} {
    append text "The run failed: [string map {\n { }} $message]\n"
} else {
    set rows [list \
        [list "gain of the trace" [format "%.2f dB" $gain_db]] \
        [list "gain at 20 Hz, model bench" [format "%.2f dB" $model_db]] \
        [list "READY after PD release" [format "%.3f ms" [expr {1e3 * ($ready - $release)}]]] \
        [list "baseline step, first beat after READY to the last beat" [format "%.2f mV" [expr {1e3 * $step}]]] \
        [list "baseline settled, from PD release" [format "%.2f s" [expr {$settled - $release}]]]]
    append text [list_table {figure value} $rows]
    append text ".. image:: plots/[file tail $plot].png\n   :alt: differential output of the model over the 10 s ECG trace\n\n"
}
write_section [file join $root $page] [page_head] ecg $text

if {$status} {
    fail "$message, recorded in $page"
}
puts [format "model-ecg %s: gain %.2f dB, baseline settled %.2f s after PD release" $corner $gain_db [expr {$settled - $release}]]
