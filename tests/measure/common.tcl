package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases measure]
lappend auto_path [file join $root tcl]
package require wimqfg::measure
namespace import ::wimqfg::measure::*

# near match, relative to each expected number
set relative 1e-9

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]
                || abs($got - $want) > $::relative * max(abs($want), 1e-300)} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc grid {first last count} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {$first + ($last - $first) * $index / ($count - 1.0)}]
    }
    return $points
}

proc log_grid {first last per_decade} {
    set points {}
    set low [expr {round($per_decade * log10($first))}]
    set high [expr {round($per_decade * log10($last))}]
    for {set step $low} {$step <= $high} {incr step} {
        lappend points [expr {10.0 ** ($step / double($per_decade))}]
    }
    return $points
}

# closed-form responses

proc lowpass_db {f corner} {
    expr {-10.0 * log10(1.0 + ($f / $corner) ** 2)}
}

proc highpass_db {f corner} {
    expr {-10.0 * log10(1.0 + ($corner / $f) ** 2)}
}

proc loop_db {f gain poles} {
    set db [expr {20.0 * log10($gain)}]
    foreach pole $poles {
        set db [expr {$db + [lowpass_db $f $pole]}]
    }
    return $db
}

proc loop_deg {f poles} {
    set deg 0.0
    foreach pole $poles {
        set deg [expr {$deg - atan($f / $pole) * 180.0 / acos(-1.0)}]
    }
    return $deg
}

proc wrap {deg} {
    expr {$deg <= -180.0 ? $deg + 360.0 : $deg}
}

proc loop_data {gain poles first last per_decade} {
    set f [log_grid $first $last $per_decade]
    list $f [lmap x $f {loop_db $x $gain $poles}] [lmap x $f {wrap [loop_deg $x $poles]}]
}

# unity-gain frequency of a two-pole loop from the quadratic in f^2
proc two_pole_fc {gain p1 p2} {
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $gain * $gain}]
    expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}
}

# root of a command prefix by bisection on log f, its sign differing at the two ends
proc bisect {command low high} {
    set sign [expr {[{*}$command $low] > 0.0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {([{*}$command $middle] > 0.0) == $sign} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

proc bisect_fc {gain poles low high} {
    bisect [list loop_db_at $gain $poles] $low $high
}

proc loop_db_at {gain poles f} {
    loop_db $f $gain $poles
}

proc expected_margin {gain poles} {
    set fc [bisect_fc $gain $poles 1.0 1e7]
    list $fc [expr {180.0 + [loop_deg $fc $poles]}]
}

# a post script as the signoff runs it, status and both streams kept apart
proc run_post {bench folder} {
    set script [file join $::root benches post $bench.tcl]
    lassign [chan pipe] error_read error_write
    set saved [array get ::env SIGNOFF_DIR]
    if {$folder eq {}} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set status 0
    if {[catch {exec [info nameofexecutable] $script 2>@ $error_write} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            close $error_write
            close $error_read
            return -options $options $output
        }
        set status $code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    close $error_write
    set errors [string trim [read $error_read]]
    close $error_read
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    dict create status $status output $output errors $errors
}

# figures a post script printed, each as name = number on a line of its own
proc figures {run} {
    set figures [dict create]
    foreach line [split [dict get $run output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc pick {run names} {
    set figures [figures $run]
    lmap name $names {
        if {![dict exists $figures $name]} {
            return "no $name, status [dict get $run status]: [dict get $run errors]"
        }
        dict get $figures $name
    }
}

proc failure {run} {
    list [dict get $run status] [dict get $run errors]
}
