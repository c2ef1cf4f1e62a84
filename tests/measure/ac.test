source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]

# the deck interpolates linearly between 40 points a decade
set relative 1e-3

proc band_db {gain low high f} {
    expr {20.0 * log10($gain) + [highpass_db $f $low] + [lowpass_db $f $high]}
}

proc band_drop {gain low high target f} {
    expr {[band_db $gain $low $high $f] - $target}
}

# gain at 20 Hz, maximum and its frequency, lower and upper corner 3 dB below the maximum
proc band_figures {gain low high} {
    set peak_hz [expr {sqrt(double($low) * $high)}]
    set peak [band_db $gain $low $high $peak_hz]
    set command [list band_drop $gain $low $high [expr {$peak - 3.0}]]
    list [band_db $gain $low $high 20.0] $peak [bisect $command 0.01 $peak_hz] [bisect $command $peak_hz 1e6]
}

proc band_names {mode} {
    list gain_${mode}_db peak_${mode}_db flow_${mode}_hz fhigh_${mode}_hz
}

# ECG peaks near 266 Hz, far above 20 Hz, as the fast corner did; EMG has other corners and gain
set band {
    vdd 0.9 outcm_error 0 cin_p 1e-15 cin_n 1e-15 skew 0 rep_p 0.1 rep_n 0.1 rep_a 0.1 offset 0
    gain_ecg 100 fl_ecg 42 fh_ecg 1680
    gain_emg 90 fl_emg 10 fh_emg 3000
}

test ac-1.1 {corners from the maximum, away from 20 Hz, each mode under its own names} -body {
    deck_pick [run_deck ac chan_band $band] [concat [band_names ecg] [band_names emg]]
} -match near -result [concat [band_figures 100 42 1680] [band_figures 90 10 3000]]

test ac-1.2 {a clean run reports nothing} -body {
    set run [run_deck ac chan_band $band]
    list [dict get $run status] [deck_errors $run]
} -result {0 {}}

test ac-1.3 {the frequency of the maximum lies on the sweep grid next to its true value} -body {
    lassign [deck_pick [run_deck ac chan_band $band] {fpeak_ecg_hz fpeak_emg_hz}] ecg emg
    list [expr {abs(log10($ecg / sqrt(42.0 * 1680))) <= 0.5 / 40}] [expr {abs(log10($emg / sqrt(10.0 * 3000))) <= 0.5 / 40}]
} -result {1 1}

# a band below the sweep and one above it, each falling 20 dB a decade away from the end it peaks at
set below {fl_ecg 1e-6 fh_ecg 1e-3}
set above {fl_emg 1e7 fh_emg 1e12}

test ac-2.1 {ECG maximum at the lowest frequency gives no ECG corner} -body {
    set run [run_deck ac chan_band [dict merge $band $below]]
    list [deck_pick $run {flow_ecg_hz fhigh_ecg_hz}] [deck_errors $run]
} -result {{{no flow_ecg_hz} {no fhigh_ecg_hz}} {{ecg gain is highest at an end of the sweep, so no corner is measured}}}

test ac-2.2 {EMG is still measured when ECG gives no corner} -body {
    deck_pick [run_deck ac chan_band [dict merge $band $below]] [concat gain_ecg_db [band_names emg]]
} -match near -result [concat [band_db 100 1e-6 1e-3 20.0] [band_figures 90 10 3000]]

test ac-2.3 {EMG maximum at the highest frequency gives no EMG corner} -body {
    set run [run_deck ac chan_band [dict merge $band $above]]
    list [deck_pick $run {flow_emg_hz fhigh_emg_hz}] [deck_errors $run]
} -result {{{no flow_emg_hz} {no fhigh_emg_hz}} {{emg gain is highest at an end of the sweep, so no corner is measured}}}

test ac-2.4 {upper corner beyond the sweep, lower corner still measured} -body {
    set run [run_deck ac chan_band [dict merge $band {fh_ecg 5e6}]]
    list [deck_pick $run fhigh_ecg_hz] [deck_errors $run]
} -result {{{no fhigh_ecg_hz}} {{ecg gain at the highest frequency is within 3 dB of the maximum, so no upper corner is measured}}}

test ac-2.5 {lower corner below the sweep, upper corner still measured} -body {
    set run [run_deck ac chan_band [dict merge $band {fl_emg 0.005}]]
    list [deck_pick $run flow_emg_hz] [deck_errors $run]
} -result {{{no flow_emg_hz}} {{emg gain at the lowest frequency is within 3 dB of the maximum, so no lower corner is measured}}}

test ac-2.6 {a false operating point gives no figure} -body {
    set run [run_deck ac chan_band [dict merge $band {outcm_error 0.06}]]
    list [dict keys [dict filter [deck_figures $run] key {[gpf]*}]] [deck_errors $run]
} -result {{} {{ecg operating point is not plausible, so no figure is measured} {emg operating point is not plausible, so no figure is measured}}}

deck_cleanup
# the stand-in holds S1 and S2 at 0.75 VDD, the drains at 0.5 VDD, the B nodes and outputs at VCM (0.5 VDD), the A
# nodes skew volts either side of it, the gates at 0.2 VDD and the B-side cells' sources at 0.6 VDD
proc junction_names {mode} {
    lmap name {source_a source_b drain_a drain_b a_vcm b_out b_well gate} {string cat jn_ ${mode}_ $name _mv}
}

test ac-4.1 {junction levels in mV, the forward side of the A pair picked whichever way its skew points} -body {
    set up [deck_pick [run_deck ac chan_band [dict merge $band {skew 0.01}]] [junction_names ecg]]
    set down [deck_pick [run_deck ac chan_band [dict merge $band {skew -0.01}]] [junction_names emg]]
    lmap value [concat $up $down] {expr {round($value * 100) / 100.0}}
} -result [concat {235.0 225.0 10.0 0.0 10.0 0.0 -90.0 -270.0} {235.0 225.0 10.0 0.0 10.0 0.0 -90.0 -270.0}]

test ac-4.2 {the replica margin is the least of the three cells, whichever side is lower} -body {
    set first [deck_pick [run_deck ac chan_band [dict merge $band {rep_p 0.12 rep_n 0.08 rep_a 0.1}]] pr_ecg_margin_mv]
    set second [deck_pick [run_deck ac chan_band [dict merge $band {rep_p 0.08 rep_n 0.12 rep_a 0.1}]] pr_ecg_margin_mv]
    set third [deck_pick [run_deck ac chan_band [dict merge $band {rep_p 0.12 rep_n 0.1 rep_a 0.06}]] pr_emg_margin_mv]
    concat $first $second $third
} -match near -result {80 80 60}

test ac-4.3 {a channel without the pseudo-resistors' gate cells gives no margin and reports the missing nodes} -setup {
    set channel [open [file join $cases decks chan_band.spice]]
    set text [read $channel]
    close $channel
    file mkdir $scratch
    set path [file join $scratch chan_nocell.spice]
    set channel [open $path w]
    puts $channel [regsub -line {^xfb VSS fakefb$} $text {}]
    close $channel
} -body {
    set run [run_deck ac $path $band]
    list [deck_pick $run pr_ecg_margin_mv] [expr {[llength [deck_errors $run]] > 0}]
} -result {{{no pr_ecg_margin_mv}} 1}

cleanupTests
