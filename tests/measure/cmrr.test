source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]
package require math::complexnumbers
namespace import ::math::complexnumbers::*

set relative 1e-4

set channel {
    vdd 0.9 outcm_error 0 cin_p 12e-12 cin_n 10e-12 skew 0 rep_p 0.1 rep_n 0.1 rep_a 0.1 offset 0
    gain_ecg 100 fl_ecg 0.5 fh_ecg 1000
    gain_emg 90 fl_emg 10 fh_emg 3000
}

# share of a source behind the 51 kohm || 47 nF electrode that reaches an input loaded by c
proc divider {c f} {
    set omega [expr {2.0 * acos(-1.0) * $f}]
    set electrode [/ {51e3 0.0} [complex 1.0 [expr {$omega * 51e3 * 47e-9}]]]
    set load [complex 0.0 [expr {-1.0 / ($omega * $c)}]]
    / $load [+ $electrode $load]
}

# the channel's own gain cancels, leaving the input dividers of both sides
proc cmrr_db {cp cn} {
    set p [divider $cp 50.0]
    expr {20.0 * log10([mod $p] / [mod [- $p [divider $cn 50.0]]])}
}

test cmrr-1.1 {common mode turned differential by unequal input loads} -body {
    deck_pick [run_deck cmrr chan_band $channel] cmrr50_db
} -match near -result [cmrr_db 12e-12 10e-12]

test cmrr-1.2 {twice the mismatch, about 6 dB lower} -body {
    deck_pick [run_deck cmrr chan_band [dict merge $channel {cin_p 14e-12}]] cmrr50_db
} -match near -result [cmrr_db 14e-12 10e-12]

test cmrr-1.3 {the mismatch the other way gives the same figure} -body {
    deck_pick [run_deck cmrr chan_band [dict merge $channel {cin_p 10e-12 cin_n 12e-12}]] cmrr50_db
} -match near -result [cmrr_db 10e-12 12e-12]

test cmrr-1.4 {output common mode above VDD/2} -body {
    deck_pick [run_deck cmrr chan_band [dict merge $channel {outcm_error 0.012}]] outcm_error_mv
} -match near -result 12.0

test cmrr-1.5 {output common mode below VDD/2 reads as its distance} -body {
    deck_pick [run_deck cmrr chan_band [dict merge $channel {vdd 0.8 outcm_error -0.007}]] outcm_error_mv
} -match near -result 7.0

test cmrr-1.6 {a clean run reports nothing} -body {
    set run [run_deck cmrr chan_band $channel]
    list [dict get $run status] [deck_errors $run]
} -result {0 {}}

test cmrr-2.1 {a false operating point gives no figure} -body {
    set run [run_deck cmrr chan_band [dict merge $channel {outcm_error 0.06}]]
    list [deck_pick $run {outcm_error_mv cmrr50_db}] [deck_errors $run]
} -result {{{no outcm_error_mv} {no cmrr50_db}} {{operating point is not plausible, so no figure is measured}}}

deck_cleanup
cleanupTests
