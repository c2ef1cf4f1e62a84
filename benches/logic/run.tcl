# usage: tclsh benches/logic/run.tcl from the project's root, working in $SIGNOFF_DIR or else in build/logic
source [file join [file dirname [file normalize [info script]]] summary.tcl]

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

set folder build/logic
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
}
file mkdir $folder
set program [file join $folder logic_tb.vvp]
set log [file join $folder logic_tb.log]
file delete -force $program $log

# counts of the synthesised sequencer
if {[catch {
    set file [open build/seq/counts]
    set counts [logic::counts [read $file]]
    close $file
} message]} {
    stop "$message (make seq writes build/seq/counts)"
}

set sources {rtl/seq_clamp.sv rtl/seq_aon.sv rtl/seq_count.sv rtl/seq.sv}
set model [lsort [glob -nocomplain model/*.sv]]
if {![llength $model]} {
    stop "no model sources in model/"
}
lappend sources {*}$model benches/logic/logic_tb.sv

# compile
set parameters {}
dict for {name value} $counts {
    lappend parameters -Plogic_tb.$name=$value
}
if {[catch {exec iverilog -g2012 -s logic_tb {*}$parameters -o $program {*}$sources 2>@1} message]} {
    stop "iverilog failed: $message"
}

# simulate
if {[catch {exec vvp -n $program > $log 2>@1} message]} {
    set file [open $log]
    set lines [lrange [split [string trimright [read $file]] \n] end-9 end]
    close $file
    stop "vvp failed: $message\n[join $lines \n]"
}

set file [open $log]
set text [read $file]
close $file
if {[catch {logic::summary $text} figures]} {
    stop "$figures, in $log"
}

foreach line [split $text \n] {
    if {[string match {FAIL *} $line] || [string match {UNKNOWN *} $line]} {
        puts $line
    }
}
foreach name {failures checks x_outputs} {
    puts "$name = [dict get $figures $name]"
}
