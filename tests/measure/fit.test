source [file join [file dirname [file normalize [info script]]] common.tcl]

set relative 1e-9
set pi [expr {acos(-1.0)}]

# one period of 20 Hz from 3 ms
set start 3e-3
set stop [expr {$start + 0.05}]

# 100 mV at 20 Hz and 30 degrees, 20 mV offset at the window centre, 0.4 V/s drift
proc signal {t} {
    set omega [expr {2.0 * $::pi * 20.0}]
    expr {0.1 * sin($omega * $t + $::pi / 6.0) + 0.02 + 0.4 * ($t - 0.5 * ($::start + $::stop))}
}

proc fit_values {fit} {
    lmap key {amplitude phase offset slope} {dict get $fit $key}
}

# steps from 10 us to 1 ms, as an adaptive transient gives them
proc uneven_grid {first last} {
    set points {}
    set t $first
    set index 0
    while {$t <= $last} {
        lappend points $t
        set t [expr {$t + 10e-6 + 0.99e-3 * (0.5 + 0.5 * sin(0.9 * $index)) ** 4}]
        incr index
    }
    return $points
}

# 10 us steps from 10 to 20 ms, 200 us elsewhere
proc clustered_grid {first last} {
    set points {}
    set t $first
    while {$t <= $last} {
        lappend points $t
        set t [expr {$t + ($t > 10e-3 && $t < 20e-3 ? 10e-6 : 200e-6)}]
    }
    return $points
}

set time [grid 0.0 0.06 6001]
set uneven [uneven_grid 0.0 0.06]
set clustered [clustered_grid 0.0 0.06]

# 50 Hz leak

# over one 20 Hz period a 50 Hz term runs 2.5 cycles and is not orthogonal to the sine, cosine, offset
# and ramp, so the fit takes 0.30 to 0.39 of its amplitude into the 20 Hz term, depending on its phase.
# The 20 Hz amplitude can then be asked for only to within 0.39 of the 50 Hz amplitude.
set leak 0.39

proc mains_fit {amplitude phase {grid time}} {
    set t [set ::$grid]
    set y [lmap x $t {expr {$amplitude * [signal $x] + 0.005 * sin(2.0 * $::pi * 50.0 * $x + $phase)}}]
    sine_fit $t $y 20.0 $::start $::stop
}

# exact signals

test fit-1.1 {sine with offset and drift on a 10 us grid} -body {
    fit_values [sine_fit $time [lmap t $time {signal $t}] 20.0 $start $stop]
} -match near -result {0.1 30.0 0.02 0.4}

test fit-1.2 {residual of an exact signal is round-off} -body {
    expr {[dict get [sine_fit $time [lmap t $time {signal $t}] 20.0 $start $stop] residual] < 1e-12}
} -result 1

test fit-1.3 {uneven steps from 10 us to 1 ms} -body {
    fit_values [sine_fit $uneven [lmap t $uneven {signal $t}] 20.0 $start $stop]
} -match near -result {0.1 30.0 0.02 0.4}

test fit-1.4 {the uneven grid has steps a hundred times apart} -body {
    set steps [lmap a [lrange $uneven 0 end-1] b [lrange $uneven 1 end] {expr {$b - $a}}]
    expr {[dict get [worst $steps max] value] / [dict get [worst $steps] value] > 90.0}
} -result 1

test fit-1.5 {window off the grid points} -body {
    fit_values [sine_fit $time [lmap t $time {signal $t}] 20.0 [expr {$start + 3.3e-6}] [expr {$stop + 3.3e-6}]]
} -match near -result [list 0.1 30.0 [expr {0.02 + 0.4 * 3.3e-6}] 0.4]

test fit-1.6 {phase is taken from t = 0, so a cosine is at 90 degrees} -body {
    dict get [sine_fit $time [lmap t $time {expr {cos(2.0 * $pi * 20.0 * $t)}}] 20.0 $start $stop] phase
} -match near -result 90.0

test fit-1.7 {an inverted sine is 180 degrees away} -body {
    dict get [sine_fit $time [lmap t $time {expr {0.02 - 0.1 * sin(2.0 * $pi * 20.0 * $t + $pi / 6.0)}}] \
        20.0 $start $stop] phase
} -match near -result -150.0

test fit-1.8 {twice the amplitude is found as twice} -body {
    dict get [sine_fit $uneven [lmap t $uneven {expr {2.0 * [signal $t]}}] 20.0 $start $stop] amplitude
} -match near -result 0.2

test fit-1.9 {residual of a 200 Hz cosine from the window start is its rms} -setup {
    set saved $relative
    set relative 1e-4
} -body {
    set y [lmap t $time {expr {[signal $t] + 0.003 * cos(2.0 * $pi * 200.0 * ($t - $start))}}]
    dict get [sine_fit $time $y 20.0 $start $stop] residual
} -cleanup {
    set relative $saved
} -match near -result [expr {0.003 / sqrt(2.0)}]

test fit-1.10 {a lone 50 Hz term leaks 0.30 to 0.39 of its amplitude at any phase} -body {
    set leaks {}
    for {set step 0} {$step < 24} {incr step} {
        lappend leaks [expr {[dict get [mains_fit 0.0 [expr {$step * $pi / 12.0}]] amplitude] / 0.005}]
    }
    expr {[dict get [worst $leaks] value] > 0.30 && [dict get [worst $leaks max] value] < $leak}
} -result 1

test fit-1.11 {a 50 Hz term of 5 mV moves the 100 mV amplitude by less than 0.39 of it at any phase} -body {
    set misses {}
    for {set step 0} {$step < 24} {incr step} {
        set fit [mains_fit 1.0 [expr {$step * $pi / 12.0}]]
        lappend misses [expr {abs([dict get $fit amplitude] - 0.1)}]
    }
    expr {[dict get [worst $misses max] value] < $leak * 0.005}
} -result 1

# samples counted evenly would give the 10 ms cluster five times the weight of the other 40 ms and
# move the amplitude by 2 %
test fit-1.12 {a cluster of fine steps does not pull the fit of a signal with a 50 Hz term} -body {
    set even [dict get [mains_fit 1.0 0.3] amplitude]
    expr {abs([dict get [mains_fit 1.0 0.3 clustered] amplitude] / $even - 1.0) < 2e-3}
} -result 1

# refused windows and data

test fit-2.1 {window past the end of the record} -body {
    sine_fit $time [lmap t $time {signal $t}] 20.0 0.02 0.07
} -returnCodes error -result {record ends at 0.06, before the window does at 0.07}

test fit-2.2 {window before the start of the record} -body {
    sine_fit $uneven [lmap t $uneven {signal $t}] 20.0 -0.01 0.04
} -returnCodes error -result {window starts at -0.01, before the record does at 0}

test fit-2.3 {fewer than 50 samples in the window} -body {
    set sparse [grid 0.0 0.06 56]
    sine_fit $sparse [lmap t $sparse {signal $t}] 20.0 $start $stop
} -returnCodes error -match glob -result {46 samples fall in the window * fewer than 50}

test fit-2.4 {window in the wrong order} -body {
    sine_fit $time [lmap t $time {signal $t}] 20.0 $stop $start
} -returnCodes error -result "window start $stop is not before its end $start"

test fit-2.5 {frequency must be positive} -body {
    sine_fit $time [lmap t $time {signal $t}] 0 $start $stop
} -returnCodes error -result {frequency 0 is not positive}

test fit-2.6 {garbled sample} -body {
    sine_fit {0 1 2} {0 n/a 0} 20.0 0 1
} -returnCodes error -result {signal is not a number: "n/a"}

test fit-2.7 {signal with fewer points than time} -body {
    sine_fit {0 1 2} {0 1} 20.0 0 1
} -returnCodes error -result {time has 3 points and signal has 2}

test fit-2.8 {time that does not increase} -body {
    sine_fit {0 1 1} {0 1 2} 20.0 0 1
} -returnCodes error -result {time does not increase at 1}

test fit-2.9 {a frequency far below the window cannot be fitted} -body {
    sine_fit $time [lmap t $time {signal $t}] 1e-3 $start $stop
} -returnCodes error -match glob -result {a sine of 0.001 Hz cannot be told from an offset and a ramp in the window 0.003 to 0.053}

cleanupTests
