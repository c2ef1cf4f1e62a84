source [file join [file dirname [file normalize [info script]]] common.tcl]

set relative 1e-5

# one-pole step with tau = 1 ms on a 5 us grid
set tau 1e-3
set time [grid 0.0 10e-3 2001]
set charge [lmap t $time {expr {1.0 - exp(-$t / $tau)}}]
set decay [lmap t $time {expr {exp(-$t / $tau)}}]
set triangle_x {0 1 2 3 4}
set triangle_y {0 2 0 2 0}

# crossings

test crossing-1.1 {rise of a straight ramp} -body {
    crossing [grid 0.0 1.0 11] [lmap t [grid 0.0 1.0 11] {expr {2.0 * $t - 1.0}}] 0.3 rise
} -match near -result 0.65

test crossing-1.2 {rc charge through half, tau ln 2} -body {
    crossing $time $charge 0.5 rise
} -match near -result [expr {$tau * log(2.0)}]

test crossing-1.3 {rc charge 10 to 90 %, tau ln 9} -body {
    expr {[crossing $time $charge 0.9 rise] - [crossing $time $charge 0.1 rise]}
} -match near -result [expr {$tau * log(9.0)}]

test crossing-1.4 {rc discharge falls through 1/e at tau} -body {
    crossing $time $decay [expr {exp(-1.0)}] fall
} -match near -result $tau

test crossing-1.5 {first rise of a triangle} -body {
    crossing $triangle_x $triangle_y 1.5 rise
} -match near -result 0.75

test crossing-1.6 {first fall of a triangle, not its rise} -body {
    crossing $triangle_x $triangle_y 1.5 fall
} -match near -result 1.25

test crossing-1.7 {after skips the first rise} -body {
    crossing $triangle_x $triangle_y 1.5 rise 1.0
} -match near -result 2.75

test crossing-1.8 {after inside a segment keeps a later crossing in it} -body {
    crossing $triangle_x $triangle_y 1.5 rise 0.5
} -match near -result 0.75

test crossing-1.9 {after inside a segment drops an earlier crossing in it} -body {
    crossing $triangle_x $triangle_y 1.5 rise 0.8
} -match near -result 2.75

test crossing-1.10 {a sample exactly on the level} -body {
    crossing {0 1 2} {0 1 2} 1 rise
} -match near -result 1.0

test crossing-1.11 {integer samples interpolate in floating point} -body {
    crossing {0 2} {0 2} 1 rise
} -match near -result 1.0

test crossing-2.1 {level never reached} -body {
    crossing $triangle_x $triangle_y 2.5 rise
} -returnCodes error -result {signal never rises through 2.5 at or after 0}

test crossing-2.2 {no fall after the last one} -body {
    crossing $triangle_x $triangle_y 1.0 fall 3.6
} -returnCodes error -result {signal never falls through 1.0 at or after 3.6}

test crossing-2.3 {unknown direction} -body {
    crossing $triangle_x $triangle_y 1.0 up
} -returnCodes error -match glob -result {direction must be rise or fall*}

test crossing-2.4 {lists of unequal length} -body {
    crossing {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {x has 3 points and y has 2}

test crossing-2.5 {non-increasing scale} -body {
    crossing {0 1 1 2} {0 1 2 3} 0.5 rise
} -returnCodes error -match glob -result {x does not increase at 1}

test crossing-2.6 {non-numeric level} -body {
    crossing {0 1 2} {0 1 2} half rise
} -returnCodes error -match glob -result {level is not a number*}

# settling

test settle-1.1 {decay into 1 % band, tau ln 100} -body {
    settle_time $time $decay 0.0 0.01
} -match near -result [expr {$tau * log(100.0)}]

test settle-1.2 {approach from below settles the same} -body {
    settle_time $time [lmap y $decay {expr {-$y}}] 0.0 0.01
} -match near -result [expr {$tau * log(100.0)}]

test settle-1.3 {charge to 1 V within 2 mV, tau ln 500} -body {
    settle_time $time $charge 1.0 0.002
} -match near -result [expr {$tau * log(500.0)}]

test settle-1.4 {reference given per sample} -body {
    set reference [lmap t $time {expr {0.45 - 0.02 * $t / 10e-3}}]
    set signal [lmap r $reference y $decay {expr {$r + 0.2 * $y}}]
    settle_time $time $signal $reference 0.02
} -match near -result [expr {$tau * log(10.0)}]

test settle-1.5 {a drifting reference taken as constant gives another time} -body {
    set reference [lmap t $time {expr {0.45 - 0.02 * $t / 10e-3}}]
    set signal [lmap r $reference y $decay {expr {$r + 0.2 * $y}}]
    expr {abs([settle_time $time $signal 0.45 0.02] - $tau * log(10.0)) > 0.1 * $tau}
} -result 1

test settle-1.6 {ringing settles at the last exit, not the first} -body {
    settle_time {0 1 2 3 4 5 6 7 8 9 10} {1 -0.5 0.25 -0.125 0.0625 0.03 0 0 0 0 0} 0.0 0.1
} -match near -result [expr {3.0 + 0.025 / 0.1875}]

test settle-1.7 {overshoot through the band within one step} -body {
    settle_time {0 1 2 3 4 5 6 7 8 9 10} {1 0.5 -0.5 0.05 0 0 0 0 0 0 0} 0.0 0.1
} -match near -result [expr {2.0 + 0.4 / 0.55}]

test settle-1.8 {after later than the exit is returned as it is} -body {
    settle_time $time $decay 0.0 0.01 6e-3
} -match near -result 6e-3

test settle-1.9 {after earlier than the exit leaves the exit} -body {
    settle_time $time $decay 0.0 0.01 2e-3
} -match near -result [expr {$tau * log(100.0)}]

test settle-1.10 {inside the band throughout gives after} -body {
    settle_time $time [lmap y $decay {expr {0.001 * $y}}] 0.0 0.01 1e-3
} -match near -result 1e-3

test settle-1.11 {stated hold met} -body {
    set short [lrange $time 0 1000]
    settle_time $short [lrange $decay 0 1000] 0.0 0.01 0.0 0.2e-3
} -match near -result [expr {$tau * log(100.0)}]

test settle-1.12 {integer samples interpolate in floating point} -body {
    settle_time {0 1 2 3 4 5 6 7 8 9 10} {3 1 0 0 0 0 0 0 0 0 0} 0 2
} -match near -result 0.5

test settle-2.1 {never settles} -body {
    settle_time $time [lmap y $decay {expr {$y + 0.02}}] 0.0 0.01
} -returnCodes error -match glob -result {signal never settles*}

test settle-2.2 {record ends inside the stated hold} -body {
    set short [lrange $time 0 1000]
    settle_time $short [lrange $decay 0 1000] 0.0 0.01 0.0 0.5e-3
} -returnCodes error -match glob -result {record ends * short of the hold 0.5e-3}

test settle-2.3 {record ends inside the default hold of a tenth} -body {
    set short [lrange $time 0 1000]
    settle_time $short [lrange $decay 0 1000] 0.0 0.01
} -returnCodes error -match glob -result {record ends * short of the hold *}

test settle-2.4 {tolerance must be positive} -body {
    settle_time $time $decay 0.0 0.0
} -returnCodes error -result {tolerance 0.0 is not positive}

test settle-2.5 {reference of the wrong length} -body {
    settle_time $time $decay {0 0 0} 0.01
} -returnCodes error -result {reference has 3 points for 2001 samples}

test settle-2.6 {after beyond the record} -body {
    settle_time $time $decay 0.0 0.01 20e-3
} -returnCodes error -match glob -result {after 20e-3 is outside the record*}

test settle-2.7 {non-numeric reference} -body {
    settle_time {0 1 2} {1 0 0} {0 x 0} 0.1
} -returnCodes error -match glob -result {reference is not a number*}

# PD release and READY: a 1 V supply ramp to 0.1 ms, PD falling at 0.3 ms, a READY glitch at 0.05 ms and READY at 0.8 ms
set wake_time [grid 0.0 1e-3 1001]
set wake_vdd [lmap t $wake_time {expr {$t < 1e-4 ? $t * 1e4 : 1.0}}]
set wake_pd [lmap t $wake_time v $wake_vdd {expr {$t < 3e-4 ? $v : 0.0}}]
set wake_ready [lmap t $wake_time {expr {($t > 4e-5 && $t < 6e-5) || $t > 8e-4 ? 1.0 : 0.0}}]

# each edge lies half way between the samples on either side of it
test release-1.1 {PD release and the READY rise after it, not the glitch before} -body {
    pd_release $wake_time $wake_pd $wake_ready $wake_vdd
} -match near -result {2.995e-4 8.005e-4}

test release-1.2 {a PD that never falls fails} -body {
    pd_release $wake_time $wake_vdd $wake_ready $wake_vdd
} -returnCodes error -match glob -result {PD release: *}

test release-1.3 {a READY that never rises after PD release fails} -body {
    pd_release $wake_time $wake_pd [lmap t $wake_time {expr {$t < 6e-5 ? 1.0 : 0.0}}] $wake_vdd
} -returnCodes error -match glob -result {READY: *}

cleanupTests
