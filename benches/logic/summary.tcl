namespace eval logic {}

# sequencer counts as mk/seq.mk writes them to build/seq/counts
proc logic::counts {text} {
    set counts [dict create]
    foreach word [split [string trim $text]] {
        if {$word eq ""} {
            continue
        }
        if {![regexp {^(N_BIAS|N_GATE|N_FS)=([0-9]+)$} $word -> name value]} {
            error "counts: unexpected word \"$word\""
        }
        if {[dict exists $counts $name]} {
            error "counts: $name given twice"
        }
        if {[scan $value %d] < 1} {
            error "counts: $name is $value, less than 1"
        }
        dict set counts $name [scan $value %d]
    }
    foreach name {N_BIAS N_GATE N_FS} {
        if {![dict exists $counts $name]} {
            error "counts: no $name"
        }
    }
    return $counts
}

# figures of the bench's log, which must agree with its FAIL and UNKNOWN lines
proc logic::summary {text} {
    set figures [dict create]
    set fail_lines 0
    set unknown_lines 0
    foreach line [split $text \n] {
        if {[string match {FAIL *} $line]} {
            incr fail_lines
            continue
        }
        if {[string match {UNKNOWN *} $line]} {
            incr unknown_lines
            continue
        }
        if {![regexp {^\s*(failures|checks|x_outputs)\s*=(.*)$} $line -> name value]} {
            continue
        }
        if {![regexp {^\s*([0-9]+)\s*$} $value -> number]} {
            error "summary: unparsed line \"$line\""
        }
        if {[dict exists $figures $name]} {
            error "summary: $name printed twice"
        }
        dict set figures $name [scan $number %d]
    }
    foreach name {failures checks x_outputs} {
        if {![dict exists $figures $name]} {
            error "summary: no $name line"
        }
    }
    if {[dict get $figures failures] != $fail_lines} {
        error "summary: [dict get $figures failures] failures counted but $fail_lines FAIL lines"
    }
    if {([dict get $figures x_outputs] == 0) != ($unknown_lines == 0)} {
        error "summary: [dict get $figures x_outputs] unknown outputs counted but $unknown_lines UNKNOWN lines"
    }
    return $figures
}
