package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches logic summary.tcl]
set cases [file join $root tests cases logic]

proc case {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    return $text
}

proc figures {name} {
    set figures [logic::summary [case $name]]
    list [dict get $figures failures] [dict get $figures checks] [dict get $figures x_outputs]
}

test summary-1.1 {a clean run} -body {
    figures clean.log
} -result {0 9008 0}

test summary-1.2 {figures in another order, each under its own name} -body {
    figures failing.log
} -result {2 517 3}

test summary-2.1 {a garbled number fails} -body {
    figures garbled.log
} -returnCodes error -match glob -result {summary: unparsed line "checks = 9O08"}

test summary-2.2 {a missing figure fails} -body {
    figures missing.log
} -returnCodes error -result {summary: no x_outputs line}

test summary-2.3 {a figure printed twice fails} -body {
    figures twice.log
} -returnCodes error -result {summary: failures printed twice}

test summary-2.4 {a FAIL line that the count leaves out fails} -body {
    figures uncounted.log
} -returnCodes error -result {summary: 0 failures counted but 1 FAIL lines}

test summary-2.5 {unknown outputs with no UNKNOWN line fail} -body {
    figures unlisted.log
} -returnCodes error -result {summary: 2 unknown outputs counted but 0 UNKNOWN lines}

test summary-2.6 {a run stopped at its clock limit fails} -body {
    figures stopped.log
} -returnCodes error -result {summary: no failures line}

test summary-2.7 {empty output fails} -body {
    logic::summary ""
} -returnCodes error -result {summary: no failures line}

test counts-1.1 {counts as make seq writes them} -body {
    set counts [logic::counts [case counts]]
    list [dict get $counts N_BIAS] [dict get $counts N_GATE] [dict get $counts N_FS]
} -result {16 2 4}

test counts-2.1 {a missing count fails} -body {
    logic::counts [case counts_missing]
} -returnCodes error -result {counts: no N_GATE}

test counts-2.2 {a garbled count fails} -body {
    logic::counts [case counts_garbled]
} -returnCodes error -result {counts: unexpected word "N_GATE=two"}

test counts-2.3 {a zero count fails} -body {
    logic::counts {N_BIAS=16 N_GATE=0 N_FS=4}
} -returnCodes error -result {counts: N_GATE is 0, less than 1}

test counts-2.4 {no counts fail} -body {
    logic::counts ""
} -returnCodes error -result {counts: no N_BIAS}

cleanupTests
