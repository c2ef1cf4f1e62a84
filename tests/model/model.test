package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require wimqfg::measure
package require wimqfg::model
namespace import ::wimqfg::model::*
namespace path ::math::complexnumbers

set cases [file join $root tests cases model]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# figures from a log

test figures-known {print and meas lines are read, other lines are not} -body {
    read_figures [file join $cases core.log]
} -result {op_ecg_outcm_v 0.4483758 bias_ecg_ib1_na 99.59039 alpha_ecg_db -0.1365387 beta_ecg_db -40.38703}

test figures-garbled {a value that is not a number fails} -body {
    read_figures [file join $cases garbled.log]
} -returnCodes error -match glob -result {*beta_ecg_db is not a number: "nan"}

test figures-duplicate {a name printed twice fails} -body {
    read_figures [file join $cases duplicate.log]
} -returnCodes error -match glob -result {*alpha_ecg_db is printed twice}

test figures-missing-file {a missing log fails} -body {
    read_figures [file join $cases absent.log]
} -returnCodes error -match glob -result {*no such readable file}

test figures-required {a figure that was not printed fails} -body {
    require_figures [read_figures [file join $cases empty.log]] {alpha_ecg_db} "core bench"
} -returnCodes error -result {core bench printed no alpha_ecg_db}

# open-loop gains from two runs

set aa {1000.0 -400.0}
set ab {900.0 -450.0}
proc output {va vb} {
    - [* $::aa $va] [* $::ab $vb]
}
set va1 {0.98 0.01}
set vb1 {0.002 -0.001}
set va2 {0.003 0.0}
set vb2 {0.0095 0.0002}

test open-loop-known {both gains come back from the two runs} -body {
    lassign [lindex [open_loop [list $va1] [list $vb1] [list [output $va1 $vb1]] \
        [list $va2] [list $vb2] [list [output $va2 $vb2]]] 0] a b
    list [near [real $a] 1000.0 1e-9] [near [imag $a] -400.0 1e-9] \
        [near [real $b] 900.0 1e-9] [near [imag $b] -450.0 1e-9]
} -result {1 1 1 1}

test open-loop-order {the runs in the other order give the same gains} -body {
    lassign [lindex [open_loop [list $va2] [list $vb2] [list [output $va2 $vb2]] \
        [list $va1] [list $vb1] [list [output $va1 $vb1]]] 0] a b
    list [near [real $a] 1000.0 1e-9] [near [real $b] 900.0 1e-9]
} -result {1 1}

test open-loop-sign {the B side subtracts, so a B gain of the wrong sign is not returned} -body {
    set ab {-900.0 450.0}
    set gains [open_loop [list $va1] [list $vb1] [list [output $va1 $vb1]] \
        [list $va2] [list $vb2] [list [output $va2 $vb2]]]
    set ab {900.0 -450.0}
    near [real [lindex $gains 0 1]] -900.0 1e-9
} -result 1

test open-loop-alike {two runs that drive the sides alike fail} -body {
    open_loop [list $va1] [list $vb1] [list {1.0 0.0}] [list $va1] [list $vb1] [list {1.0 0.0}]
} -returnCodes error -match glob -result {*cannot be told apart}

test open-loop-garbled {a value without an imaginary part fails} -body {
    open_loop {0.98} [list $vb1] {{1.0 0.0}} [list $va2] [list $vb2] {{1.0 0.0}}
} -returnCodes error -match glob -result {*not a real and an imaginary part}

test open-loop-short {runs of different lengths fail} -body {
    open_loop [list $va1 $va1] [list $vb1] {{1.0 0.0}} [list $va2] [list $vb2] {{1.0 0.0}}
} -returnCodes error -match glob -result {vb1 has 1 points*}

# one-pole fit

proc one_pole {gain pole frequencies} {
    lmap f $frequencies {/ [list $gain 0.0] [list 1.0 [expr {$f / $pole}]]}
}
set frequencies {1 2 5 10 20 50 100 200 500 1000}

test pole-known {gain and pole of a one-pole response} -body {
    set fit [fit_pole $frequencies [one_pole 5000.0 20.0 $frequencies] 5 200]
    list [near [dict get $fit gain] 5000.0 1e-9] [near [dict get $fit pole] 20.0 1e-9]
} -result {1 1}

test pole-double {twice the gain and half the pole are told apart} -body {
    set fit [fit_pole $frequencies [one_pole 10000.0 10.0 $frequencies] 5 200]
    list [near [dict get $fit gain] 10000.0 1e-9] [near [dict get $fit pole] 10.0 1e-9]
} -result {1 1}

test pole-band {a band holding fewer than three points fails} -body {
    fit_pole $frequencies [one_pole 5000.0 20.0 $frequencies] 150 300
} -returnCodes error -match glob -result {1 points between 150 and 300 Hz*}

test pole-rising {a gain that rises with frequency fails} -body {
    fit_pole $frequencies [lmap f $frequencies {list 0.0 [expr {10.0 * $f}]}] 5 200
} -returnCodes error -match glob -result {*does not fall like one pole*}

test pole-garbled {a frequency that is not a number fails} -body {
    fit_pole {1 2 x} [one_pole 5000.0 20.0 {1 2 3}] 0 10
} -returnCodes error -match glob -result {frequency is not a number*}

# noise fit

proc density {white flicker leakage frequencies} {
    lmap f $frequencies {expr {sqrt($white + $flicker / $f + $leakage / ($f * $f))}}
}
set band {0.5 0.63 0.79 1 1.26 1.58 2 2.5 3.2 4 5 6.3 7.9 10 12.6 15.8 20 25 32 40 50 63 79 100 126}

test noise-known {three parts of a known density} -body {
    set fit [fit_noise $band [density 2e-14 1e-10 5e-11 $band] 0.5 150]
    list [near [dict get $fit white] 2e-14 1e-6] [near [dict get $fit flicker] 1e-10 1e-6] \
        [near [dict get $fit leakage] 5e-11 1e-6]
} -result {1 1 1}

test noise-flicker-only {a pure 1/f density holds the other parts at zero} -body {
    set fit [fit_noise $band [density 0.0 2e-10 0.0 $band] 0.5 150]
    list [expr {abs([dict get $fit white]) < 1e-18}] [near [dict get $fit flicker] 2e-10 1e-6] \
        [expr {abs([dict get $fit leakage]) < 1e-16}]
} -result {1 1 1}

test noise-rms {integral of the fitted parts over the band} -body {
    near [noise_rms {white 1e-12 flicker 1e-10 leakage 2e-11} 0.5 150] \
        [expr {sqrt(1e-12 * 149.5 + 1e-10 * log(300.0) + 2e-11 * (2.0 - 1.0 / 150))}] 1e-12
} -result 1

test noise-rms-double {four times the flicker doubles a flicker-only integral} -body {
    near [noise_rms {white 0 flicker 4e-10 leakage 0} 0.5 150] \
        [expr {2.0 * [noise_rms {white 0 flicker 1e-10 leakage 0} 0.5 150]}] 1e-12
} -result 1

test noise-garbled {a density that is not a number fails} -body {
    fit_noise {1 2 3} {1e-6 nan 1e-6} 0.5 150
} -returnCodes error -match glob -result {density is not a number*}

test noise-empty-band {a band with too few points fails} -body {
    fit_noise $band [density 0 1e-10 0 $band] 200 300
} -returnCodes error -match glob -result {0 points between 200 and 300 Hz*}

test noise-negative {a density that is not positive fails} -body {
    fit_noise {1 2 3 4} {1e-6 0 1e-6 1e-6} 0.5 150
} -returnCodes error -match glob -result {*is not positive}

test noise-rising {a density that rises with frequency fails} -body {
    fit_noise $band [lmap f $band {expr {1e-8 * $f}}] 0.5 150
} -returnCodes error -match glob -result {*}

# deck overrides and parameter lines

test overrides-before-control {overrides land after the deck's own .param and ahead of .control} -body {
    set text [with_overrides [text_of [file join $cases deck.sp]] {level 0.5}]
    expr {[string first ".param level=1" $text] < [string first ".param level=0.5" $text]
          && [string first ".param level=0.5" $text] < [string first ".control" $text]}
} -result 1

test overrides-no-control {a deck without a control section fails} -body {
    with_overrides [text_of [file join $cases nocontrol.sp]] {level 0.5}
} -returnCodes error -result {deck has no .control section}

test overrides-garbled {an override that is not a number fails} -body {
    with_overrides [text_of [file join $cases deck.sp]] {level high}
} -returnCodes error -match glob -result {level is not a number*}

test parameters-known {one parameter a line} -body {
    parameter_lines {CIN 6.1809e-11 GAIN_A_ECG 5804}
} -result ".CIN(6.1809e-11),\n.GAIN_A_ECG(5804),"

test parameters-name {a name that is no parameter fails} -body {
    parameter_lines {cin 1e-12}
} -returnCodes error -result {"cin" is not a parameter name}

test parameters-garbled {a value that is not a number fails} -body {
    parameter_lines {CIN {}}
} -returnCodes error -match glob -result {CIN is not a number*}

# gain of a record

proc record {gain phase} {
    set time {}
    set input {}
    set output {}
    for {set index 0} {$index < 2000} {incr index} {
        set t [expr {$index * 1e-4}]
        lappend time $t
        lappend input [expr {1e-3 * sin(2 * acos(-1) * 20 * $t)}]
        lappend output [expr {0.01 + $gain * 1e-3 * sin(2 * acos(-1) * 20 * $t + $phase)}]
    }
    list $time $input $output
}

test gain-known {a gain of 100 is 40 dB, whatever its phase and offset} -body {
    lassign [record 100.0 0.3] time input output
    format %.6f [gain_db_of $time $input $output 20.0 0.0 0.19]
} -result 40.000000

test gain-half {a gain of 50 is 6 dB lower} -body {
    lassign [record 50.0 0.0] time input output
    format %.4f [gain_db_of $time $input $output 20.0 0.0 0.19]
} -result 33.9794

test gain-swapped {input and output swapped give the gain's inverse} -body {
    lassign [record 100.0 0.0] time input output
    format %.4f [gain_db_of $time $output $input 20.0 0.0 0.19]
} -result -40.0000

test gain-short {a window beyond the record fails} -body {
    lassign [record 100.0 0.0] time input output
    gain_db_of $time $input $output 20.0 0.0 0.5
} -returnCodes error -match glob -result {*before the window does*}

cleanupTests
