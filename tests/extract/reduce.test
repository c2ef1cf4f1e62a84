package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases extract]
source [file join $root tcl extract reduce.tcl]

proc reduced {keep} {
    set netlist [reduce::read_netlist [file join $::cases chain.spice]]
    set netlist [reduce::merge_chains $netlist]
    reduce::lump $netlist $keep
}

proc capacitance {netlist a b} {
    set key [lsort [list $a $b]]
    foreach cap [dict get $netlist capacitors] {
        if {[lsort [lrange $cap 0 1]] eq $key} {
            return [format %.4g [lindex $cap 2]]
        }
    }
    return none
}

test chain-merged {three units become one device of their summed length between the chain's ends} -body {
    set resistors [dict get [reduced {}] resistors]
    lassign [lindex $resistors 0] a b bulk length width
    list [llength $resistors] [lsort [list $a $b]] $bulk [format %.4g $length] [format %.4g $width]
} -result {1 {A B} VSS 0.000279 5e-07}

# A: 2 of net_1's 4 fF, 0.1 of net_2's coupling, 0.3 and 0.5 of its own couplings, 1 + 2 to ground
# B: 2 of net_1's, 0.1 of net_2's coupling, 0.3 of A-B
test chain-capacitance {an inner net's capacitance goes half to each end of its chain} -body {
    set netlist [reduced {}]
    list [capacitance $netlist A VSS] [capacitance $netlist B VSS]
} -result {5.9e-15 2.4e-15}

test coupling-grounded {a small coupling away from the kept nets goes to ground at both ends} -body {
    set netlist [reduced {}]
    list [capacitance $netlist A B] [capacitance $netlist G VSS]
} -result {none 7e-16}

# G-A: its own 0.5 fF and half of net_2's 0.2 fF to G, which lands on A
test coupling-kept {a coupling on a kept net stays, whichever end is named first} -body {
    set first [reduced {G}]
    set second [reduced {A}]
    list [capacitance $first G A] [capacitance $second G A] [capacitance $first A B]
} -result {6e-16 6e-16 none}

test floats-of-inner-nets {the float resistor of a merged net goes, that of a lone net stays} -body {
    set netlist [reduced {}]
    lmap words [dict get $netlist floats] {
        expr {[dict exists [dict get $netlist moved] [lindex $words 1]] ? "merged" : [lindex $words 1]}
    }
} -result {merged net_9}

test write-read {the written netlist reads back with the same devices} -setup {
    set path [file join [temporaryDirectory] reduced.spice]
} -body {
    reduce::write_netlist [reduced {}] $path chain.spice
    set again [reduce::read_netlist $path]
    list [llength [dict get $again devices]] [llength [dict get $again resistors]]
} -cleanup {
    file delete $path
} -result {1 1}

test schematic-names {an inner net takes the schematic's path and every other net keeps its name} -body {
    lmap net {xfdda_s1 xcmfb_cms net_9 VSS X0 A} {reduce::schematic_name $net}
} -result {xfdda.s1 xcmfb.cms net_9 VSS X0 A}

test write-inner {the written netlist names an inner net by its schematic path on the device and the capacitor} -setup {
    set path [file join [temporaryDirectory] inner.spice]
} -body {
    set netlist [reduce::read_netlist [file join $cases inner.spice]]
    reduce::write_netlist [reduce::lump [reduce::merge_chains $netlist] {A}] $path inner.spice
    set file [open $path]
    set text [read $file]
    close $file
    list [regexp {\nX0 A xfdda\.s1 VSS VSS } $text] [regexp {\nC1 (xfdda\.s1 A|A xfdda\.s1) } $text] [regexp {xfdda_s1} $text]
} -cleanup {
    file delete $path
} -result {1 1 0}

test read-missing {a missing netlist fails} -body {
    reduce::read_netlist [file join $cases none.spice]
} -returnCodes error -match glob -result {cannot read *}

test read-garbled {a capacitor line with a fifth word fails} -body {
    reduce::read_netlist [file join $cases garbled.spice]
} -returnCodes error -match glob -result {*capacitor line*}

test read-open {a subcircuit without its end fails} -body {
    reduce::read_netlist [file join $cases open.spice]
} -returnCodes error -match glob -result {*no complete subcircuit}

test number-garbled {a value that is not a number fails} -body {
    reduce::number 1e-15x
} -returnCodes error -match glob -result {not a number*}

cleanupTests
