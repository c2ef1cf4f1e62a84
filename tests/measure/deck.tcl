# a bench deck run by ngspice around a stand-in for the channel

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] wimqfg-measure-[pid]]

# the deck as signoff runs it: parameters ahead, the stand-in in place of the project's cells
proc run_deck {bench cells params} {
    set folder [file join $::scratch $bench-[incr ::deck_runs]]
    file mkdir $folder
    set channel [open [file join $::root benches $bench.sp]]
    set lines [split [read $channel] \n]
    close $channel

    set deck [list [lindex $lines 0]]
    dict for {name value} $params {
        lappend deck ".param $name=$value"
    }
    # a stand-in named by its path, or one of tests/cases/measure/decks by its name
    if {[file pathtype $cells] eq "absolute"} {
        lappend deck ".include $cells"
    } else {
        lappend deck ".include [file join $::cases decks $cells.spice]"
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\.include\s+\.\./ip/} $line]} {
            lappend deck $line
        }
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel

    set status 0
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b run.sp 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    dict create status $status output $output folder $folder
}

# figures as signoff reads them: a name, an equals sign and a number, meas lines included
proc deck_figures {run} {
    set figures [dict create]
    foreach line [split [dict get $run output] \n] {
        if {[regexp {^\s*([a-z]\w*)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc deck_pick {run names} {
    set figures [deck_figures $run]
    lmap name $names {
        expr {[dict exists $figures $name] ? [dict get $figures $name] : "no $name"}
    }
}

# lines that report a failure or a figure left out
proc deck_errors {run} {
    lsearch -all -inline -regexp [split [dict get $run output] \n] {(?i)\merror\M|\mfailed\M|\mno (figure|corner|lower|upper)\M}
}

proc deck_cleanup {} {
    file delete -force $::scratch
}
