source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]

set relative 1e-4

# the stand-in's outputs sit at VCM with an offset at DC only, so the record holds zero and the settled state the offset
set channel {
    vdd 0.9 outcm_error 0 cin_p 1e-15 cin_n 1e-15 skew 0 rep_p 0.1 rep_n 0.1 rep_a 0.1 offset 0
    gain_ecg 100 fl_ecg 0.5 fh_ecg 1000
    gain_emg 90 fl_emg 10 fh_emg 3000
}

# the deck around the stand-in, then the wakeup post script on its folder with the deck's output as run.log
proc wake {params} {
    set run [run_deck wake_channel chan_band [dict merge $::channel $params]]
    set channel [open [file join [dict get $run folder] run.log] w]
    puts $channel [dict get $run output]
    close $channel
    dict set run post [run_post wakeup [dict get $run folder]]
    return $run
}

# READY is replayed 3 + 16 + 2 + 4 edges after PD release, the first edge a quarter period in
set ready_ms [expr {24.25 / 32768.0 * 1e3}]

test wake-1.1 {READY at the counted edge, and an output within 10 mV of its settled state counts as settled} -body {
    set run [wake {offset 0.006}]
    set post [dict get $run post]
    list [near [list 6.0 $ready_ms $ready_ms] [concat [deck_pick $run vod_settled_mv] [pick $post {t_wake_ms t_ready_ms}]]] \
        [pick $post t_diff_ms]
} -result {1 0}

test wake-1.2 {an output 15 mV below its settled state never settles} -body {
    failure [dict get [wake {offset 0.015}] post]
} -match glob -result {1 {*differential output: signal never settles: it is -0.015* from the reference*}}

test wake-1.3 {an output 15 mV above its settled state never settles either} -body {
    failure [dict get [wake {offset -0.015}] post]
} -match glob -result {1 {*differential output: signal never settles: it is 0.015* from the reference*}}

test wake-1.4 {a false settled operating point writes no record, and the post script fails on its absence} -body {
    set run [wake {outcm_error 0.06}]
    list [string match {*settled operating point is not plausible*} [dict get $run output]] \
        [file exists [file join [dict get $run folder] wakeup.dat]] [dict get $run post status]
} -result {1 0 1}

cleanupTests
