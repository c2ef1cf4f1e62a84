namespace eval flowreport {}

proc flowreport::read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc flowreport::count {value what path} {
    if {![string is digit -strict $value]} {
        error "$what in $path is not a count: $value"
    }
    return [scan $value %d]
}

# the detailed router's count after its last iteration, and the antenna checker's last net and pin counts
proc flowreport::route_violations {path} {
    set text [read_text $path]
    if {![string match {*\[INFO DRT-0198\] Complete detail routing.*} $text]} {
        error "$path: detailed routing did not complete"
    }
    set drc [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $text]
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $text]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\S+) pin violations\.$} $text]
    foreach {list what} {drc "routing violations" nets "antenna net violations" pins "antenna pin violations"} {
        if {![llength [set $list]]} {
            error "$path: no line with the $what"
        }
    }
    expr {[count [lindex $drc end] "routing violations" $path]
          + [count [lindex $nets end] "antenna net violations" $path]
          + [count [lindex $pins end] "antenna pin violations" $path]}
}

# slew, capacitance and fanout violations of the final report
proc flowreport::final_violations {path} {
    set text [read_text $path]
    set total 0
    foreach check {slew cap fanout} {
        if {![regexp -line "^max $check violation count (\\S+)\$" $text -> value]} {
            error "$path: no max $check violation count"
        }
        incr total [count $value "max $check violation count" $path]
    }
    return $total
}

# items of a KLayout report database
proc flowreport::drc_violations {path} {
    set text [read_text $path]
    if {![regexp {^<\?xml[^>]*>\s*<report-database>.*</report-database>\s*$} $text]} {
        error "$path: not a whole KLayout report database"
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        if {[regexp {<items\s*/>} $text]} {
            return 0
        }
        error "$path: no items section"
    }
    regexp -all {<item>} $items
}

# the two lines of report_worst_slack -max and -min, after a clean check_setup
proc flowreport::slack {path} {
    set text [read_text $path]
    if {[regexp -line {^Warning: There (is|are) .*$} $text warning]} {
        error "$path: $warning"
    }
    set result {}
    foreach {check name} {max setup min hold} {
        set lines [regexp -all -inline -line "^worst slack $check (.*)\$" $text]
        if {[llength $lines] != 2} {
            error "$path: expected one worst $check slack line"
        }
        set value [string trim [lindex $lines 1]]
        if {![regexp {^-?[0-9]+\.[0-9]+$} $value]} {
            error "$path: worst $check slack is not a number: $value"
        }
        # OpenSTA reports a slack of 1e30 where no path is timed
        if {abs($value) > 1e6} {
            error "$path: worst $check slack $value ns means that no path was timed"
        }
        dict set result $name $value
    }
    return $result
}

# worst of several modules: the largest count, the smallest slack
proc flowreport::worst {figures} {
    set result {}
    set names {}
    foreach module [dict keys $figures] {
        set these [lsort [dict keys [dict get $figures $module]]]
        if {$names eq ""} {
            set names $these
        } elseif {$these ne $names} {
            error "$module has the figures {$these}, the others {$names}"
        }
        dict for {name value} [dict get $figures $module] {
            if {![dict exists $result $name]} {
                dict set result $name $value
            } elseif {$name eq "violations"} {
                dict set result $name [expr {max([dict get $result $name], $value)}]
            } else {
                dict set result $name [expr {min([dict get $result $name], $value)}]
            }
        }
    }
    return $result
}
