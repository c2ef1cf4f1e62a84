#!/usr/bin/env tclsh
# runs benches at the corners of the crossings configuration with `signoff sim` and writes doc/crossings.rst from its verdicts

# corners as a list of dicts, in file order
proc read_corners {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set corner {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $corner]} {
                lappend corners $corner
            }
            set corner [expr {$line eq {[[corner]]} ? [dict create] : {}}]
            set inside [expr {$line eq {[[corner]]}}]
            continue
        }
        if {![info exists inside] || !$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            error "$path line $number: \"$line\" is not a key and a value"
        }
        dict set corner $key $value
    }
    if {[dict size $corner]} {
        lappend corners $corner
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    if {![llength $corners]} {
        error "$path has no corner"
    }
    return $corners
}

# the verdict lines of `signoff sim` as a dict of row to {status detail}
proc read_verdicts {text} {
    set verdicts [dict create]
    foreach line [split $text \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp {^row (\w+), ([a-z ]+): (.*)$} $line -> row status detail]} {
            error "verdict line not understood: \"$line\""
        }
        if {[dict exists $verdicts $row]} {
            error "row $row is judged twice"
        }
        dict set verdicts $row [list $status $detail]
    }
    return $verdicts
}

# the value and unit at the head of a met or missed verdict
proc verdict_value {status detail} {
    if {$status eq "not measured"} {
        return {}
    }
    if {![regexp {^(-?[0-9.]+(?:e[-+]?[0-9]+)?) ?([^ (]*) \(} $detail -> value unit]} {
        error "no value at the head of \"$detail\""
    }
    string trim "[format %.4g $value] $unit"
}

proc run_crossing {config folder corner benches} {
    set log [file join $folder $corner.log]
    set command [list signoff sim -j 2 --out [file join $folder $corner] $config {*}$benches --corner $corner]
    set status 0
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "signoff sim at $corner: $message"
        }
        set status [lindex $code 2]
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    dict create status $status output $text verdicts [read_verdicts $text]
}

proc passives {corner} {
    set kinds {}
    foreach key {res cap hbt} {
        lappend kinds [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
    }
    if {[llength [lsort -unique $kinds]] == 1} {
        return [lindex $kinds 0]
    }
    join [lmap key {res cap hbt} kind $kinds {format "%s %s" $key $kind}] ", "
}

proc list_table {widths header rows} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: $widths\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] [expr {$cell eq {} ? "\\ " : $cell}] \n
            set first 0
        }
    }
    return $text
}

proc write_doc {path config corners run results benches revision} {
    set text "Corner crossings\n================\n\n"
    append text "The specification's corners put slow transistors with the slow supply and temperature and fast with fast. "
    append text "The crossings below combine them otherwise, once each, with the benches named. "
    append text "Each crossing is run by `make crossings` with `signoff sim` on $config, and every verdict is signoff's own. "
    append text "This file is written by tcl/crossings/crossings.tcl and is not edited by hand.\n\n"

    append text "Corners\n-------\n\n"
    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend rows [list $name [dict get $corner process] "[dict get $corner vdd] V" "[dict get $corner temp] C" \
            [passives $corner] [expr {$name in $run ? "yes" : "no"}]]
    }
    append text [list_table "16 10 8 8 24 10" {crossing process VDD temperature passives "in this run"} $rows] \n

    append text "Results\n-------\n\n"
    append text "Run of revision $revision with the benches [join $benches {, }]. "
    append text "Each cell gives the figure and signoff's verdict on the schematics.\n\n"
    set names {}
    foreach corner $run {
        foreach row [dict keys [dict get $results $corner verdicts]] {
            if {$row ni $names} {
                lappend names $row
            }
        }
    }
    set rows {}
    foreach row $names {
        set cells [list $row]
        foreach corner $run {
            set verdicts [dict get $results $corner verdicts]
            if {![dict exists $verdicts $row]} {
                lappend cells "not judged"
                continue
            }
            lassign [dict get $verdicts $row] status detail
            set status [regsub { on the schematic$} $status {}]
            lappend cells [string trim "[verdict_value $status $detail] $status"]
        }
        lappend rows $cells
    }
    set widths [join [concat 16 [lrepeat [llength $run] 14]] " "]
    append text [list_table $widths [concat row $run] $rows] \n

    append text "Failures\n--------\n\n"
    set failures {}
    foreach corner $run {
        set result [dict get $results $corner]
        if {[dict get $result status] ni {0 1} || ![dict size [dict get $result verdicts]]} {
            lappend failures "$corner: signoff sim ended with status [dict get $result status] and judged no row\
                ([lindex [split [string trim [dict get $result output]] \n] end])."
        }
        dict for {row verdict} [dict get $result verdicts] {
            lassign $verdict status detail
            if {![string match "met*" $status]} {
                lappend failures "$corner: $row $status, $detail"
            }
        }
    }
    if {[llength $failures]} {
        foreach failure $failures {
            append text "- $failure\n"
        }
    } else {
        append text "None.\n"
    }

    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    llength $failures
}

proc main {arguments} {
    if {[llength $arguments] < 5} {
        error "usage: crossings.tcl CONFIG FOLDER DOC all|CORNER,... BENCH..."
    }
    set benches [lassign $arguments config folder doc chosen]
    set corners [read_corners $config]
    set names [lmap corner $corners {dict get $corner name}]
    set run [expr {$chosen eq "all" ? $names : [split $chosen ,]}]
    foreach name $run {
        if {$name ni $names} {
            error "$config has no corner $name (corners: [join $names {, }])"
        }
    }
    set revision [exec git describe --always --dirty]

    file mkdir $folder
    set results [dict create]
    foreach name $run {
        puts "crossing $name: [join $benches {, }]"
        dict set results $name [run_crossing $config $folder $name $benches]
    }
    set count [write_doc $doc $config $corners $run $results $benches $revision]
    puts "$doc written, $count failures"
    expr {$count ? 1 : 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} result]} {
        puts stderr "crossings: $result"
        exit 1
    }
    exit $result
}
