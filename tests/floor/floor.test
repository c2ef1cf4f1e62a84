package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join [file dirname $here] cases floor]
source [file join [file dirname [file dirname $here]] tcl floor floor.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# flicker alone, gate on its well (H = 1, r = 0, no gate noise): Kg / A * ln(f2 / f1)
test band-flicker {a 1/f density integrates to K ln 300} -body {
    set power [floor::band {floor::device_density 4e-10 20 0 0 0 1 80e-12 60e-12 1.0 0.0}]
    near $power [expr {4e-10 / 20 * log(300)}] 1e-6
} -result 1

# a 1/f2 density integrates to S (1/f1 - 1/f2) / (2 pi)2
test band-shot {shot noise on a plain capacitance} -body {
    set power [floor::band {floor::node_density 1e-30 1e-10}]
    near $power [expr {1e-30 / (4 * acos(-1) ** 2 * 1e-20) * (1 / 0.5 - 1 / 150.0)}] 1e-6
} -result 1

# held gate (H = 0): the signal reaches the device through gmb alone, and the well takes the electrode's signal
# through cin against cq instead of cin alone, so the flicker grows by ((1 + r)/r)2 (1 + cq/cin)2 = 100
test device-bulk {a held gate divides the flicker by r squared} -body {
    set follow [floor::device_density 4e-10 20 0.25 0 0 1 80e-12 80e-12 1.0 0.0 10]
    set held [floor::device_density 4e-10 20 0.25 0 0 1 80e-12 80e-12 1e-9 0.0 10]
    near [expr {$held / $follow}] [expr {(1.25 / 0.25) ** 2 * (1 + 1.0) ** 2}] 1e-3
} -result 1

# gate shot noise grows with 1/cq2 above the gate corner; a factor of 2 in cq is 4 in power
test device-gate {gate noise over the coupling capacitance} -body {
    set small [floor::device_density 0 20 0 1e-30 0 1 40e-12 1e6 1.0 0.0 10]
    set large [floor::device_density 0 20 0 1e-30 0 1 80e-12 1e6 1.0 0.0 10]
    near [expr {$small / $large}] 4.0 1e-3
} -result 1

test flicker-coefficient {the device run's 20 um2 figure names Kg} -body {
    set device [floor::read_figures [file join $cases device.log]]
    near [floor::flicker_coefficient $device] [expr {1e-10 * 20 / log(300) * 1.25 ** 2}] 1e-9
} -result 1

test read-missing {a missing file fails} -body {
    floor::read_figures [file join $cases none.log]
} -returnCodes error -match glob -result {cannot read *}

test read-garbled {a figure that is not a number fails} -body {
    floor::read_figures [file join $cases garbled.log]
} -returnCodes error -match glob -result {*gmb_us is not a number*}

test need-missing {a figure the model needs must be there} -body {
    floor::flicker_coefficient [dict create gm_us 20]
} -returnCodes error -match glob -result {*has no figure*}

test follow-short {one row is not a response} -body {
    floor::read_follow [file join $cases follow_short.dat]
} -returnCodes error -match glob -result {*fewer than two rows}

test follow-ragged {a short row fails} -body {
    floor::read_follow [file join $cases follow_ragged.dat]
} -returnCodes error -match glob -result {*expected 5 columns*}

cleanupTests
