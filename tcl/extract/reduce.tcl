#!/usr/bin/env tclsh
# reduce Magic's extracted netlist of the core for transient benches

package require Tcl 8.6

namespace eval reduce {
    # coupling below this goes to ground at both ends, unless a net is kept
    variable threshold 1e-15
    variable ground {VSS 0}
}

proc reduce::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $text -> mantissa suffix]} {
        if {$suffix eq {}} {
            return [expr {double($mantissa)}]
        }
        return [expr {$mantissa * [dict get $scale $suffix]}]
    }
    error "not a number: \"$text\""
}

proc reduce::parameter {words name} {
    foreach word $words {
        if {[string match -nocase $name=* $word]} {
            return [number [string range $word [expr {[string length $name] + 1}] end]]
        }
    }
    error "no $name= in \"$words\""
}

# a netlist: subcircuit line, devices, resistor units, capacitors and the rest in order
proc reduce::read_netlist {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set netlist [dict create header {} devices {} resistors {} capacitors {} floats {} ends {}]
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            dict set netlist header $line
            set inside 1
        } elseif {$first eq ".ends"} {
            dict set netlist ends $line
            set inside 0
        } elseif {!$inside} {
            error "$path: line outside the subcircuit: \"$line\""
        } elseif {[string match c* $first]} {
            if {[llength $words] != 4} {
                error "$path: capacitor line is not NAME NET NET VALUE: \"$line\""
            }
            dict lappend netlist capacitors [list {*}[lrange $words 1 2] [number [lindex $words 3]]]
        } elseif {[string match rfloat* $first]} {
            dict lappend netlist floats $words
        } elseif {[string match x* $first] && [string tolower [lindex $words 4]] eq "rhigh"} {
            dict lappend netlist resistors [list {*}[lrange $words 1 3] [parameter $words l] [parameter $words w]]
        } elseif {[string match x* $first]} {
            dict lappend netlist devices $words
        } else {
            error "$path: unknown line \"$line\""
        }
    }
    if {[dict get $netlist header] eq {} || [dict get $netlist ends] eq {}} {
        error "$path holds no complete subcircuit"
    }
    return $netlist
}

# chains of resistor units through nets that touch nothing but two units, capacitors and a float resistor
proc reduce::merge_chains {netlist} {
    set touches [dict create]
    foreach words [dict get $netlist devices] {
        foreach net [lrange $words 1 4] {
            dict incr touches $net 2
        }
    }
    set ends [regexp -all -inline {\S+} [dict get $netlist header]]
    foreach net [lrange $ends 2 end] {
        dict incr touches $net 2
    }
    foreach unit [dict get $netlist resistors] {
        foreach net [lrange $unit 0 1] {
            dict incr touches $net
        }
    }
    set inner [dict create]
    dict for {net count} $touches {
        if {$count == 2} {
            dict set inner $net 1
        }
    }

    # walk each chain from one unit outward
    set units [dict get $netlist resistors]
    set byNet [dict create]
    set index 0
    foreach unit $units {
        foreach net [lrange $unit 0 1] {
            dict lappend byNet $net $index
        }
        incr index
    }
    set used [dict create]
    set merged {}
    set moved [dict create]
    set index 0
    foreach unit $units {
        if {[dict exists $used $index]} {
            incr index
            continue
        }
        dict set used $index 1
        set length [lindex $unit 3]
        set sides {}
        foreach start [lrange $unit 0 1] {
            set net $start
            set from $index
            set path {}
            while {[dict exists $inner $net]} {
                set next [lsearch -inline -not [dict get $byNet $net] $from]
                if {$next eq {} || [dict exists $used $next]} {
                    break
                }
                dict set used $next 1
                lappend path $net
                set other [lindex $units $next]
                set length [expr {$length + [lindex $other 3]}]
                set net [expr {[lindex $other 0] eq $net ? [lindex $other 1] : [lindex $other 0]}]
                set from $next
            }
            lappend sides $net $path
        }
        lassign $sides end1 path1 end2 path2
        lappend merged [list $end1 $end2 [lindex $unit 2] $length [lindex $unit 4]]
        # capacitance of the inner nets goes half to each end of the chain
        foreach net [concat $path1 $path2] {
            dict set moved $net [list $end1 $end2]
        }
        incr index
    }
    dict set netlist resistors $merged
    dict set netlist moved $moved
    return $netlist
}

# every capacitor on a kept net or to ground stays, the rest go to ground at both ends; equal pairs are summed
proc reduce::lump {netlist keep} {
    variable threshold
    variable ground
    set moved [expr {[dict exists $netlist moved] ? [dict get $netlist moved] : {}}]
    set sums [dict create]
    foreach cap [dict get $netlist capacitors] {
        lassign $cap a b value
        set pairs {}
        set ends {}
        foreach net [list $a $b] {
            lappend ends [expr {[dict exists $moved $net] ? [dict get $moved $net] : [list $net]}]
        }
        # a capacitor on an inner chain net splits over the chain's ends
        set share [expr {$value / ([llength [lindex $ends 0]] * [llength [lindex $ends 1]])}]
        foreach x [lindex $ends 0] {
            foreach y [lindex $ends 1] {
                lappend pairs $x $y $share
            }
        }
        foreach {x y part} $pairs {
            if {$x eq $y} {
                continue
            }
            set grounded [expr {[lsearch -exact $ground $x] >= 0 || [lsearch -exact $ground $y] >= 0}]
            set kept [expr {[lsearch -exact $keep $x] >= 0 || [lsearch -exact $keep $y] >= 0}]
            if {$grounded || $kept || $part >= $threshold} {
                set key [lsort [list $x $y]]
                dict set sums $key [expr {([dict exists $sums $key] ? [dict get $sums $key] : 0.0) + $part}]
            } else {
                foreach net [list $x $y] {
                    set key [lsort [list $net [lindex $ground 0]]]
                    dict set sums $key [expr {([dict exists $sums $key] ? [dict get $sums $key] : 0.0) + $part}]
                }
            }
        }
    }
    dict set netlist capacitors [lmap {key value} $sums {list {*}$key $value}]
    return $netlist
}

# Magic names an inner net of the core by its instance and net joined with an underscore (xfdda_s1); the written
# netlist takes the schematic's path (xfdda.s1) instead, so that a bench probes an inner net by one name on either
proc reduce::schematic_name {net} {
    if {[regexp {^(x[a-z0-9]+)_([a-z0-9_]+)$} $net -> instance inner]} {
        return $instance.$inner
    }
    return $net
}

proc reduce::write_netlist {netlist path source} {
    set lines [list "* core, Magic's extraction reduced by tcl/extract/reduce.tcl from $source" [dict get $netlist header]]
    set moved [expr {[dict exists $netlist moved] ? [dict get $netlist moved] : {}}]
    foreach words [dict get $netlist floats] {
        if {![dict exists $moved [lindex $words 1]]} {
            lappend lines [join [lmap word $words {schematic_name $word}]]
        }
    }
    foreach words [dict get $netlist devices] {
        lappend lines [join [lmap word $words {schematic_name $word}]]
    }
    set index 0
    foreach unit [dict get $netlist resistors] {
        lassign $unit a b bulk length width
        lappend lines [format "XR%d %s %s %s rhigh l=%.6gu w=%.6gu" [incr index] [schematic_name $a] [schematic_name $b] \
            [schematic_name $bulk] [expr {$length * 1e6}] [expr {$width * 1e6}]]
    }
    set index 0
    foreach cap [dict get $netlist capacitors] {
        lassign $cap a b value
        lappend lines [format "C%d %s %s %.6g" [incr index] [schematic_name $a] [schematic_name $b] $value]
    }
    lappend lines [dict get $netlist ends]
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

proc reduce::main {argv} {
    if {[llength $argv] < 2} {
        error "usage: reduce.tcl EXTRACTED OUTPUT ?KEPT_NET ...?"
    }
    set keep [lrange $argv 2 end]
    set netlist [read_netlist [lindex $argv 0]]
    set netlist [merge_chains $netlist]
    set netlist [lump $netlist $keep]
    write_netlist $netlist [lindex $argv 1] [lindex $argv 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reduce::main $argv} message]} {
        puts stderr "reduce: $message"
        exit 1
    }
}
