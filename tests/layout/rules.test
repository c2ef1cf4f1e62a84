package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root layout rules.tcl]
set folder [file join $root build tests layout]
source [file join $root tests cases layout cases.tcl]

set rules {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}

# exit status and the count of every rule, from the script run on a file
proc measure {path} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $path 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+): (\d+)$} $line - rule count]} {
            dict set counts $rule $count
        }
    }
    if {[regexp -line {^violations = (\d+)$} $output - total]} {
        dict set counts total $total
    }
    return [list $status $counts]
}

# the rules that a case breaks, with their counts; every other rule must count zero
proc broken {name} {
    lassign [measure [write_case $name $::folder]] status counts
    set found {}
    foreach rule $::rules {
        if {![dict exists $counts $rule]} {
            return "no count for $rule"
        }
        if {[dict get $counts $rule]} {
            lappend found $rule [dict get $counts $rule]
        }
    }
    set total [expr {[dict exists $counts total] ? [dict get $counts total] : "none"}]
    return [list status $status total $total $found]
}

test lu-1.1 {N+ Activ 15 um from a tie is kept} -body {
    broken lu_near
} -result {status 0 total 0 {}}

test lu-1.2 {N+ Activ whose far end is 21.5 um from a tie} -body {
    broken lu_far
} -result {status 1 total 1 {LU.b 1}}

test lu-1.3 {the same with the tie written first} -body {
    broken lu_far_tie_first
} -result {status 1 total 1 {LU.b 1}}

test lu-1.4 {N+ Activ reaching exactly 20 um from a tie is kept} -body {
    broken lu_edge_kept
} -result {status 0 total 0 {}}

test lu-1.5 {N+ Activ reaching 20.1 um from a tie} -body {
    broken lu_edge_broken
} -result {status 1 total 1 {LU.b 1}}

test lu-1.6 {distance is Euclidean: 15 um across and 15 um up is 21.2 um} -body {
    broken lu_diagonal
} -result {status 1 total 1 {LU.b 1}}

test lu-1.7 {N+ Activ inside an NWell needs no substrate tie} -body {
    broken lu_in_well
} -result {status 0 total 0 {}}

test lu-1.8 {Activ under pSD is not N+} -body {
    broken lu_pplus
} -result {status 0 total 0 {}}

test lu-1.9 {P+ Activ without a contact is no tie} -body {
    broken lu_tie_without_contact
} -result {status 1 total 1 {LU.b 1}}

test lu-1.10 {P+ Activ inside an NWell is no substrate tie} -body {
    broken lu_tie_in_well
} -result {status 1 total 1 {LU.b 1}}

test lu-1.11 {two N+ areas 20.02 um from one tie count twice} -body {
    broken lu_two_far
} -result {status 1 total 2 {LU.b 2}}

test wide-1.1 {Metal1 0.22 um beside a 0.5 um line is kept} -body {
    broken m1_space_kept
} -result {status 0 total 0 {}}

test wide-1.2 {Metal1 0.21 um beside a 0.5 um line, wide line first} -body {
    broken m1_space_broken
} -result {status 1 total 1 {M1.e 1}}

test wide-1.3 {the same with the wide line written second} -body {
    broken m1_wide_second
} -result {status 1 total 1 {M1.e 1}}

test wide-1.4 {the wide line on the right} -body {
    broken m1_wide_right
} -result {status 1 total 1 {M1.e 1}}

test wide-1.5 {horizontal lines} -body {
    broken m1_horizontal
} -result {status 1 total 1 {M1.e 1}}

test wide-1.6 {two wide lines make one violation} -body {
    broken m1_both_wide
} -result {status 1 total 1 {M1.e 1}}

test wide-1.7 {lines of exactly 0.3 um are not wide} -body {
    broken m1_not_wide
} -result {status 0 total 0 {}}

test wide-1.8 {a parallel run of exactly 1 um is kept} -body {
    broken m1_run_kept
} -result {status 0 total 0 {}}

test wide-1.9 {a parallel run of 1.01 um} -body {
    broken m1_run_broken
} -result {status 1 total 1 {M1.e 1}}

test wide-1.10 {a wide line drawn as two narrow abutting ones} -body {
    broken m1_split_wide
} -result {status 1 total 1 {M1.e 1}}

test wide-1.11 {the narrow line from a turned and mirrored cell} -body {
    broken m1_placed
} -result {status 1 total 1 {M1.e 1}}

test wide-1.12 {0.6 um beside an 11 um line over 12 um is kept} -body {
    broken m1_large_kept
} -result {status 0 total 0 {}}

test wide-1.13 {0.59 um beside an 11 um line over 12 um} -body {
    broken m1_large_broken
} -result {status 1 total 1 {M1.f 1}}

test wide-1.14 {0.5 um beside an 11 um line over a run of exactly 10 um is kept} -body {
    broken m1_large_short
} -result {status 0 total 0 {}}

test wide-2.1 {Metal2 0.23 um beside a 0.4 um line} -body {
    broken m2_space_broken
} -result {status 1 total 1 {M2.e 1}}

test wide-2.2 {Metal2 0.24 um beside a 0.4 um line is kept} -body {
    broken m2_space_kept
} -result {status 0 total 0 {}}

test wide-2.3 {Metal2 lines of exactly 0.39 um are not wide} -body {
    broken m2_not_wide
} -result {status 0 total 0 {}}

test wide-2.4 {Metal5 with the wide line written second} -body {
    broken m5_wide_second
} -result {status 1 total 1 {M5.e 1}}

test wide-3.1 {TopMetal2 5 um beside a 6 um line over 60 um is kept} -body {
    broken tm2_space_kept
} -result {status 0 total 0 {}}

test wide-3.2 {TopMetal2 4.9 um beside a 6 um line over 60 um} -body {
    broken tm2_space_broken
} -result {status 1 total 1 {TM2.bR 1}}

test wide-3.3 {the same with the wide line written second} -body {
    broken tm2_wide_second
} -result {status 1 total 1 {TM2.bR 1}}

test wide-3.4 {a run of exactly 50 um is kept} -body {
    broken tm2_run_kept
} -result {status 0 total 0 {}}

test wide-3.5 {a line behind a nearer one is shielded} -body {
    broken tm2_shielded
} -result {status 1 total 1 {TM2.bR 1}}

test input-1.1 {a missing file fails} -body {
    lindex [measure [file join $folder missing.gds]] 0
} -result 2

test input-1.2 {a text file fails} -setup {
    set path [file join $folder garbled.gds]
    set file [open $path w]
    puts $file "layer Metal1 0 0 1 1"
    close $file
} -body {
    lindex [measure $path] 0
} -result 2

test input-1.3 {a GDS file cut short fails} -setup {
    set file [open [write_case m1_space_broken $folder] rb]
    set data [read $file]
    close $file
    set path [file join $folder truncated.gds]
    set file [open $path wb]
    puts -nonewline $file [string range $data 0 [expr {[string length $data] / 2}]]
    close $file
} -body {
    lindex [measure $path] 0
} -result 2

test input-1.4 {an empty file fails} -setup {
    set path [file join $folder empty.gds]
    close [open $path w]
} -body {
    lindex [measure $path] 0
} -result 2

test input-1.5 {a slanted edge, which the script does not measure, fails} -body {
    lindex [measure [write_case slanted $folder]] 0
} -result 2

cleanupTests
