#!/usr/bin/env tclsh
# usage: noise.tcl CORNERS SAMPLES SEED FOLDER PAGE
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require wimqfg::measure
package require wimqfg::model
package require wimqfg::records
namespace import ::wimqfg::measure::read_table ::wimqfg::measure::column ::wimqfg::records::*

set band {0.5 150.0}

proc fail {message} {
    puts stderr "model-noise: $message"
    exit 1
}

if {[llength $argv] != 5} {
    fail "usage: noise.tcl CORNERS SAMPLES SEED FOLDER PAGE"
}
lassign $argv corners samples seed folder page
if {![string is integer -strict $samples] || $samples < 64} {
    fail "samples must be a count of at least 64: $samples"
}
if {![string is integer -strict $seed]} {
    fail "seed must be an integer: $seed"
}
if {![llength $corners]} {
    fail "no corners given"
}
set revision [revision $root]

# segments of a quarter of the record, rounded down to a power of two
set segment 16
while {2 * $segment <= $samples / 4} {
    set segment [expr {2 * $segment}]
}

set rows {}
set failed 0
foreach corner $corners {
    set run [file join $root $folder $corner]
    set status [catch {
        set bench [model_bench $root $corner [file join $run model]]
        set figures [dict get $bench figures]
        set log [simulate $root noise_tb [dict get $bench folder] [file join $run icarus] \
            [dict create SAMPLES $samples SEED $seed]]
        ::wimqfg::model::require_figures $log {rate_hz start_s ready_ms} "noise record at $corner"
        set table [read_table [file join $run icarus noise.dat] {time noise vout}]
        set rate [dict get $log rate_hz]
        set count [llength [column $table time]]
        if {$count != $samples} {
            error "noise record at $corner holds $count samples, not $samples"
        }
        set source [band_rms [column $table noise] $rate {*}$band $segment]
        set gain [expr {10.0 ** ([dict get $figures gain_model_db] / 20.0)}]
        set output [expr {[band_rms [column $table vout] $rate {*}$band $segment] / $gain}]
        set spice [dict get $figures noise_spice_uv]
        lappend rows [list $corner [format %.1f [expr {$samples / $rate}]] [format %.1f [dict get $figures noise_spice_uv]] \
            [format %.1f [dict get $figures noise_fit_uv]] [format %.1f [expr {1e6 * $source}]] \
            [format %.1f [expr {1e6 * $output}]] [format %.2f [expr {1e6 * $source / $spice}]] "recorded"]
        puts [format "model-noise %s: .noise %.2f uVrms, record %.2f uVrms, output over gain %.2f uVrms" \
            $corner $spice [expr {1e6 * $source}] [expr {1e6 * $output}]]
    } message]
    if {$status} {
        incr failed
        puts stderr "model-noise $corner: $message"
        lappend rows [list $corner -- -- -- -- -- -- "failed: [string map {\n { }} $message]"]
    }
}

# section of the page
set seconds [format %.1f [expr {$samples / 1.0e4}]]
set width [format %.4f [expr {1.0e4 / $segment}]]
set text "Noise record\n------------\n\n"
append text "Written by ``make model-noise NOISE_CORNERS=\"$corners\" NOISE_SAMPLES=$samples NOISE_SEED=$seed`` "
append text "at revision ``$revision``. "
append text "At each corner the model bench runs first, and its model_params.svh sets the model's parameters. "
append text "The model then wakes up in ECG mode with its noise on, seed $seed, and both electrodes at 0.45 V. "
append text "One second after PD release a record of $samples samples at 10 kHz ($seconds s) starts. "
append text "Each sample is the mean of ten model steps, so the model's noise above 5 kHz does not fold into the band. "
append text "Two signals are recorded: the model's input-referred noise source and the differential output.\n\n"
append text "Each is band-limited to 0.5 to 150 Hz by Welch's method with tcllib's FFT "
append text "(Hann window, segments of $segment samples overlapping by half, bins of $width Hz, "
append text "a bin counting for the share of its width inside the band). "
append text "The output figure is divided by the model's gain at 20 Hz from the same model bench run. "
append text "It therefore falls short of the source figure where the lower corner of the channel approaches 0.5 Hz, "
append text "whereas .noise divides by the gain at each frequency. The .noise column is the channel's "
append text "input-referred noise from ngspice's .noise on the extracted core in the model bench, "
append text "and the fit column is the integral of the density fitted to it, which the model's source is built from.\n\n"
append text "The model's noise is an estimate shaped to .noise, because ngspice's devices are silent in transient. "
append text "The record therefore checks the model's noise source against its own fit and says nothing new about the circuit. "
append text "The specification's noise row (4 uVrms) is missed at every corner, and the record does not change that.\n\n"
append text [list_table {corner {record (s)} {.noise (uVrms)} {fit (uVrms)} {record, source (uVrms)} \
    {record, output over gain (uVrms)} {source over .noise} result} $rows]
write_section [file join $root $page] [page_head] noise $text

if {$failed} {
    fail "$failed of [llength $corners] corners failed, recorded in $page"
}
