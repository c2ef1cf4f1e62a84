source [file join [file dirname [file normalize [info script]]] common.tcl]

set relative 1e-3

proc margin_values {margin} {
    list [dict get $margin fc] [dict get $margin pm]
}

# phase margin

test margin-1.1 {two-pole loop, 60 dB with poles at 10 Hz and 10 kHz} -body {
    margin_values [phase_margin {*}[loop_data 1e3 {10.0 10e3} 1.0 1e7 40]]
} -match near -result [list [two_pole_fc 1e3 10.0 10e3] \
    [expr {180.0 + [loop_deg [two_pole_fc 1e3 10.0 10e3] {10.0 10e3}]}]]

test margin-1.2 {two-pole loop, 40 dB with poles at 100 Hz and 2 kHz} -body {
    margin_values [phase_margin {*}[loop_data 100.0 {100.0 2e3} 1.0 1e7 40]]
} -match near -result [list [two_pole_fc 100.0 100.0 2e3] \
    [expr {180.0 + [loop_deg [two_pole_fc 100.0 100.0 2e3] {100.0 2e3}]}]]

test margin-1.3 {three-pole loop wrapping before the crossing has a negative margin} -body {
    margin_values [phase_margin {*}[loop_data 1e4 {10.0 1e3 3e3} 1.0 1e7 40]]
} -match near -result [expected_margin 1e4 {10.0 1e3 3e3}]

test margin-1.4 {three-pole loop wrapping after the crossing} -body {
    margin_values [phase_margin {*}[loop_data 100.0 {100.0 20e3 200e3} 1.0 1e7 40]]
} -match near -result [expected_margin 100.0 {100.0 20e3 200e3}]

test margin-1.5 {first fall through 0 dB, not a later one} -body {
    margin_values [phase_margin {1 10 100 1000 10000} {20 -10 5 -5 -20} {-90 -100 -110 -120 -130}]
} -match near -result [list [expr {10.0 ** (2.0 / 3.0)}] [expr {90.0 - 20.0 / 3.0}]]

test margin-1.6 {a rise through 0 dB is passed over} -body {
    margin_values [phase_margin {1 10 100 1000} {-5 5 -15 -25} {-10 -30 -60 -90}]
} -match near -result [list [expr {10.0 ** 1.25}] [expr {180.0 - 37.5}]]


test margin-2.1 {loop gain above 0 dB throughout} -body {
    phase_margin {*}[loop_data 1e3 {10.0 10e3} 1.0 1e3 40]
} -returnCodes error -result {loop gain never falls through 0 dB inside the data}

test margin-2.2 {loop gain below 0 dB throughout} -body {
    phase_margin {1 10 100} {-1 -10 -20} {0 -45 -90}
} -returnCodes error -result {loop gain never falls through 0 dB inside the data}

test margin-2.3 {phase starting on another branch} -body {
    phase_margin {1 10 100} {20 0 -20} {350 330 300}
} -returnCodes error -result {phase 350 at the lowest frequency is outside -180 to 180 degrees}

test margin-2.4 {phase with fewer points than frequency} -body {
    phase_margin {1 10 100} {20 0 -20} {0 -45}
} -returnCodes error -result {frequency has 3 points and phase has 2}

test margin-2.5 {non-numeric magnitude} -body {
    phase_margin {1 10 100} {20 - -20} {0 -45 -90}
} -returnCodes error -match glob -result {magnitude is not a number*}

cleanupTests
