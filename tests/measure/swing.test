source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]

set channel {vdd 0.8 gain 100 clip 3e-3 outcm_error 0}

# fundamental of a sine of amplitude a clipped at level, as a share of the unclipped one
proc clipped_share {level a} {
    if {$a <= $level} {
        return 1.0
    }
    set ratio [expr {$level / $a}]
    expr {2.0 / acos(-1.0) * (asin($ratio) + $ratio * sqrt(1.0 - $ratio * $ratio))}
}

proc one_db_left {level a} {
    expr {[clipped_share $level $a] - 10.0 ** (-1.0 / 20.0)}
}

# amplitude in mV with 1 dB of compression, the 0.5 mV reference being below the level
proc one_db_point {level} {
    expr {1e3 * [bisect [list one_db_left $level] $level 1.0]}
}

# the bisection leaves the figure below the true point by less than its last step, (20 - 0.5) / 2^9 mV
proc bracketed {expected actual} {
    expr {[string is double -strict $actual] && $actual <= $expected + 1e-6 && $actual > $expected - 19.5 / 512.0 - 1e-6}
}
customMatch bracketed bracketed

test swing-1.1 {input clipped at 3 mV} -body {
    deck_pick [run_deck swing chan_clip $channel] vin_peak_mv
} -match bracketed -result [one_db_point 3e-3]

test swing-1.2 {half the clipping level halves the 1 dB point} -body {
    deck_pick [run_deck swing chan_clip [dict merge $channel {clip 1.5e-3}]] vin_peak_mv
} -match bracketed -result [one_db_point 1.5e-3]

test swing-1.3 {an inverting channel compresses the same} -body {
    deck_pick [run_deck swing chan_clip [dict merge $channel {gain -100}]] vin_peak_mv
} -match bracketed -result [one_db_point 3e-3]

test swing-1.4 {a clean run reports nothing} -body {
    set run [run_deck swing chan_clip $channel]
    list [dict get $run status] [deck_errors $run]
} -result {0 {}}

test swing-2.1 {a channel that does not clip in the range gives no figure} -body {
    set run [run_deck swing chan_clip [dict merge $channel {clip 1.0}]]
    list [deck_pick $run vin_peak_mv] [deck_errors $run]
} -result {{{no vin_peak_mv}} {{gain compresses less than 1 dB at the top of the range, so no figure is measured}}}

test swing-2.2 {a false operating point gives no figure} -body {
    set run [run_deck swing chan_clip [dict merge $channel {outcm_error 0.06}]]
    list [deck_pick $run vin_peak_mv] [deck_errors $run]
} -result {{{no vin_peak_mv}} {{operating point is not plausible, so no figure is measured}}}

deck_cleanup
cleanupTests
