package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require wimqfg::records
namespace import ::wimqfg::records::*

set cases [file join $root tests cases records]
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc sine {count rate amplitude frequency {phase 0.3}} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$amplitude * sin(2.0 * $::pi * $frequency * $index / $rate + $phase)}]
    }
    return $values
}

# unit-variance gaussian samples, seeded
proc gaussian {count seed} {
    expr {srand($seed)}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $::pi * rand())}]
    }
    return $values
}

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# band-limited power

test band-sine-inside {a sine inside the band gives its own rms, off a bin centre} -body {
    near [band_rms [sine 16384 1000.0 2.0e-3 20.3] 1000.0 0.5 150.0 4096] [expr {2.0e-3 / sqrt(2.0)}] 0.005
} -result 1

test band-sine-below {a sine below the lower edge is left out, with the edge eight bins up as in the records} -body {
    expr {[band_rms [sine 65536 1000.0 1.0 0.1] 1000.0 0.5 150.0 16384] < 1e-2}
} -result 1

test band-sine-above {a sine above the upper edge is left out} -body {
    expr {[band_rms [sine 16384 1000.0 1.0 300.0] 1000.0 0.5 150.0 4096] < 1e-3}
} -result 1

test band-two-sines {two sines inside add in power, and the offset is removed} -body {
    set values [lmap a [sine 16384 1000.0 3.0 7.0] b [sine 16384 1000.0 4.0 90.0 1.1] {expr {$a + $b + 0.7}}]
    near [band_rms $values 1000.0 0.5 150.0 4096] [expr {5.0 / sqrt(2.0)}] 0.005
} -result 1

test band-white {white noise gives its density times the bandwidth} -body {
    # variance 1 at 1 kHz is 2e-3 per Hz one-sided, so 0.2 between 10 and 110 Hz
    set power [band_power [gaussian 65536 7] 1000.0 10.0 110.0 4096]
    near $power 0.2 0.05
} -result 1

test band-lorentzian {a first-order low-pass noise gives its known band power, most of it near the lower edge} -body {
    # unit variance with a 1 s time constant holds (2 / pi) (atan(2 pi 150) - atan(2 pi 0.5)) of its power in the band
    set decay [expr {exp(-1e-3)}]
    set level 0.0
    set values [lmap value [gaussian 131072 11] {
        set level [expr {$decay * $level + sqrt(1.0 - $decay * $decay) * $value}]
    }]
    set expected [expr {2.0 / $::pi * (atan(2.0 * $::pi * 150.0) - atan($::pi))}]
    near [band_power $values 1000.0 0.5 150.0 32768] $expected 0.1
} -result 1

test band-edge-share {a bin counts for the share of its width inside the band} -body {
    # the 20 Hz bin spans 19.88 to 20.12 Hz, so an edge at 20 Hz keeps half of it
    set values [sine 16384 1000.0 1.0 20.0078125]
    list [near [band_power $values 1000.0 20.0078125 100.0 4096] 0.25 0.05] \
        [near [band_power $values 1000.0 0.5 100.0 4096] 0.5 0.005]
} -result {1 1}

test band-garbled {a sample that is not a number fails} -body {
    band_power [linsert [sine 64 1000.0 1.0 20.0] 10 nan] 1000.0 0.5 150.0 16
} -returnCodes error -result {sample is not a number: "nan"}

test band-short {a record shorter than a segment fails} -body {
    band_power [sine 1000 1000.0 1.0 20.0] 1000.0 0.5 150.0 4096
} -returnCodes error -result {1000 samples, fewer than one segment of 4096}

test band-segment {a segment that is not a power of two fails} -body {
    band_power [sine 8192 1000.0 1.0 20.0] 1000.0 0.5 150.0 3000
} -returnCodes error -result {segment length 3000 is not a power of two of at least 16}

test band-nyquist {a band past the Nyquist frequency fails} -body {
    band_power [sine 8192 200.0 1.0 20.0] 200.0 0.5 150.0 4096
} -returnCodes error -match glob -result {band 0.5 to 150.0 Hz does not lie between 0 and the Nyquist frequency*}

test band-narrow {a band narrower than two bins fails} -body {
    band_power [sine 8192 1000.0 1.0 20.0] 1000.0 20.0 20.3 4096
} -returnCodes error -match glob -result {band 20.0 to 20.3 Hz is narrower than two bins*}

# gain of a record

set time {}
set input {}
for {set index 0} {$index < 400} {incr index} {
    set t [expr {$index * 1e-3}]
    lappend time $t
    lappend input [expr {0.3 + 1e-3 * exp(-0.5 * (fmod($t, 0.1) - 0.05) ** 2 / 1e-4)}]
}

test gain-known {the gain comes back with an offset and a ramp beside it} -body {
    set output [lmap t $time value $input {expr {100.0 * ($value - 0.3) + 2e-3 - 0.01 * $t}}]
    near [gain_fit $time $input $output] 100.0 1e-6
} -result 1

test gain-sign {an inverted output gives a negative gain} -body {
    set output [lmap value $input {expr {-50.0 * $value}}]
    near [gain_fit $time $input $output] -50.0 1e-6
} -result 1

test gain-flat {an input without a signal fails} -body {
    gain_fit $time [lrepeat 400 0.3] $input
} -returnCodes error -result {the input cannot be told from an offset and a ramp}

test gain-length {output and input of different lengths fail} -body {
    gain_fit $time $input [lrange $input 1 end]
} -returnCodes error -result {time, input and output have 400, 400 and 399 points}

test gain-garbled {a value that is not a number fails} -body {
    gain_fit $time $input [lreplace $input 5 5 x]
} -returnCodes error -result {output is not a number: "x"}

# baseline recovery

test baseline-known {the baseline settles where it last enters the band around its final value} -body {
    set beats {0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0}
    set levels {8e-3 4e-3 2e-3 1.2e-3 0.6e-3 0.2e-3 0.1e-3 0.0}
    # the band of 1 mV is entered between 2.0 s (1.2 mV) and 2.5 s (0.6 mV), at 2.0 + 0.5 * 0.2 / 0.6 s
    near [baseline_recovery $beats $levels 1e-3 0.5] [expr {2.0 + 0.5 / 3.0}] 1e-9
} -result 1

test baseline-sign {a baseline coming from below settles at the same time} -body {
    set levels {-8e-3 -4e-3 -2e-3 -1.2e-3 -0.6e-3 -0.2e-3 -0.1e-3 0.0}
    near [baseline_recovery {0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0} $levels 1e-3 0.5] [expr {2.0 + 0.5 / 3.0}] 1e-9
} -result 1

test baseline-late {a baseline that leaves the band again settles on its last entry} -body {
    near [baseline_recovery {0.5 1.0 1.5 2.0 2.5 3.0} {4e-3 0.0 2e-3 0.0 0.0 0.0} 1e-3 0.5] 1.75 1e-9
} -result 1

test baseline-few {fewer than three beats fail} -body {
    baseline_recovery {0.5 1.0} {1e-3 0.0} 1e-3 0.5
} -returnCodes error -result {2 baseline samples, fewer than three}

# compression

test compression-known {compression is measured from the smallest amplitude} -body {
    lmap value [compression {1e-3 5e-3 10e-3} {40.0 39.9 38.0}] {format %.6f $value}
} -result {0.000000 0.100000 2.000000}

test compression-order {amplitudes that do not increase fail} -body {
    compression {5e-3 1e-3 10e-3} {39.9 40.0 38.0}
} -returnCodes error -result {amplitude 1e-3 does not increase from 5e-3}

test compression-garbled {a gain that is not a number fails} -body {
    compression {1e-3 5e-3} {40.0 nan}
} -returnCodes error -result {gain is not a number: "nan"}

test compression-point {the 1 dB point lies between the amplitudes around it} -body {
    near [compression_point {1e-3 8e-3 10e-3 12e-3} {0.0 0.2 0.6 1.4} 1.0] 11e-3 1e-9
} -result 1

test compression-none {a record that never compresses by 1 dB has no point} -body {
    compression_point {1e-3 8e-3 10e-3} {0.0 0.1 0.2} 1.0
} -result {}

test compression-start {a reference that is already compressed fails} -body {
    compression_point {1e-3 8e-3} {1.5 2.0} 1.0
} -returnCodes error -result {the smallest amplitude is already compressed by 1.5 dB}

# runs

test simulate-no-parameters {a run without the model bench's parameter file fails} -setup {
    set folder [makeDirectory icarus]
} -body {
    simulate $root noise_tb [file join $cases absent] $folder
} -cleanup {
    removeDirectory icarus
} -returnCodes error -match glob -result {iverilog failed on noise_tb, see *iverilog.log}

test simulate-no-bench {a testbench that does not exist fails} -setup {
    set folder [makeDirectory icarus]
} -body {
    simulate $root absent_tb $cases $folder
} -cleanup {
    removeDirectory icarus
} -returnCodes error -match glob -result {iverilog failed on absent_tb, see *iverilog.log}

# page

test section-new {a missing page is written from its head with the section} -setup {
    set path [makeFile {} page.rst]
    file delete $path
} -body {
    write_section $path "Head\n" noise "first\n"
    text_of $path
} -cleanup {
    removeFile page.rst
} -result "Head\n\n.. begin noise\nfirst\n.. end noise\n"

test section-replace {a section is replaced and the others are kept} -setup {
    set path [makeFile {} page.rst]
    file delete $path
} -body {
    write_section $path "Head\n" noise "first\n"
    write_section $path "Head\n" ecg "trace\n"
    write_section $path "Head\n" noise "second\n"
    text_of $path
} -cleanup {
    removeFile page.rst
} -result "Head\n\n.. begin noise\nsecond\n.. end noise\n\n.. begin ecg\ntrace\n.. end ecg\n"

test section-garbled {a page with a section's markers out of order fails} -body {
    write_section [file join $cases garbled.rst] "Head\n" noise "first\n"
} -returnCodes error -match glob -result {*garbled.rst holds the markers of section noise out of order}

test section-order {a new page holds the three sections in order, and a record fills its own} -setup {
    set path [makeFile {} page.rst]
    file delete $path
} -body {
    write_section $path [page_head] ecg "trace\n"
    regexp -all -inline {begin [a-z]+\n[^\n]*} [text_of $path]
} -cleanup {
    removeFile page.rst
} -result {{begin noise
The noise record has not been run yet.} {begin ecg
trace} {begin linearity
The compression record has not been run yet.}}

test table-ragged {a table row with a missing cell fails} -body {
    list_table {corner figure} {{tt 1.0} {slow}}
} -returnCodes error -result {row "slow" has 1 cells for 2 headings}

cleanupTests
