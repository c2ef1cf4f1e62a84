#!/usr/bin/env tclsh
# usage: mismatch.tcl SAMPLES CORNERS FOLDER DOCUMENT

proc fail {message} {
    puts stderr "wakeup-mismatch: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# instance lines of every subcircuit in the given files, continuation lines joined
proc subcircuits {paths} {
    set found [dict create]
    foreach path $paths {
        set name {}
        foreach line [split [regsub -all {\n\+} [read_text $path] " "] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase .subckt [lindex $words 0]]} {
                set name [string tolower [lindex $words 1]]
                dict set found $name {}
            } elseif {[string match -nocase .ends [lindex $words 0]]} {
                set name {}
            } elseif {$name ne {} && [string match -nocase x* [lindex $words 0]]} {
                set model [lindex [lsearch -all -inline -not -glob $words *=*] end]
                dict lappend found $name [list [string tolower [lindex $words 0]] [string tolower $model]]
            }
        }
    }
    return $found
}

# kit devices that draw mismatch, below a subcircuit: ngspice instance path and the drawn parameters
proc drawn {found top prefix} {
    if {![dict exists $found $top]} {
        fail "subcircuit $top is not defined"
    }
    set devices {}
    foreach instance [dict get $found $top] {
        lassign $instance name model
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            lappend devices [list $prefix.$name.n$model {w l delvto factuo}]
        } elseif {$model eq "rhigh"} {
            lappend devices [list $prefix.$name.nr1 {nsmm_rsh nsmm_w nsmm_l}]
        } elseif {[dict exists $found $model]} {
            lappend devices {*}[drawn $found $model $prefix.$name]
        }
    }
    return $devices
}

# TOML text as a list of blocks, each starting at a table header
proc blocks {text} {
    set result {}
    set block {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line] && $block ne {}} {
            lappend result $block
            set block {}
        }
        if {![regexp {^\s*#} $line]} {
            append block $line \n
        }
    }
    lappend result $block
    return $result
}

proc figures {path} {
    set values [dict create]
    if {![file readable $path]} {
        return $values
    }
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc shown {values name format} {
    if {[dict exists $values $name]} {
        return [format $format [dict get $values $name]]
    }
    return "--"
}

if {[llength $argv] != 4} {
    fail "usage: mismatch.tcl SAMPLES CORNERS FOLDER DOCUMENT"
}
lassign $argv samples corners folder document
# signoff draws at least two samples
if {![string is integer -strict $samples] || $samples < 2} {
    fail "samples must be a count of at least 2: $samples"
}
if {[llength $corners] == 0 || [llength [lsearch -all -inline -not -regexp $corners {^[a-z]+$}]]} {
    fail "corners must be names such as tt slow: $corners"
}

# deck: the reference instance takes the waking channel's drawn transistors and resistors before the bench's own
# offset; the capacitors' draws cannot be copied and do not change an operating point
set found [subcircuits [glob ip/*.spice]]
set copy "* the reference becomes the same part as the waking channel\n"
foreach device [drawn $found chan {}] {
    lassign $device path parameters
    foreach parameter $parameters {
        append copy "let drawn = @n.xdut.xch$path\[$parameter\]\n"
        append copy "alter @n.xref$path\[$parameter\] = \$&drawn\n"
    }
}
set deck [read_text benches/wakeup.sp]
set marker "* settled reference:"
if {[regexp -all -line "^[string map {. \\. * \\*} $marker]" $deck] != 1} {
    fail "benches/wakeup.sp has no single line \"$marker\""
}
set at [string first $marker $deck]
set deck [string range $deck 0 $at-1]$copy[string range $deck $at end]
set deck [string map {../ip/ ../../ip/} $deck]
write_text $folder/wakeup.sp $deck

# configuration: kind, kit and corners from the locked limits, cells from the project's, one row with samples
set limit {}
set head {}
set corner_blocks {}
foreach block [blocks [read_text signoff/wimqfg.limits.toml]] {
    if {[regexp {^\s*\[\[corner\]\]} $block]} {
        append corner_blocks $block
    } elseif {[regexp {^\s*\[\[spec\]\]} $block]} {
        if {[regexp {name\s*=\s*"wakeup"} $block]} {
            regexp {\nmax\s*=\s*([0-9.eE+-]+)} $block -> limit
        }
    } elseif {![regexp {^\s*\[} $block]} {
        foreach line [split $block \n] {
            if {[regexp {^(kind|kit)\s*=} $line]} {
                append head $line \n
            }
        }
    }
}
if {$limit eq {} || $head eq {} || $corner_blocks eq {}} {
    fail "signoff/wimqfg.limits.toml lacks the wakeup row, kind, kit or corners"
}
set cell_blocks {}
foreach block [blocks [read_text signoff/wimqfg.toml]] {
    if {[regexp {^\s*\[(models|library)\]|^\s*\[\[cell\]\]} $block]} {
        append cell_blocks $block
    }
}
set post {}
if {![regexp {\[\[bench\]\]\s*\nname = "wakeup"\s*\ndeck = "[^"]*"\s*\npost = ("[^"]*")} [read_text signoff/wimqfg.toml] -> post]} {
    fail "signoff/wimqfg.toml has no wakeup bench with a post script"
}
set config "$head\n$corner_blocks$cell_blocks"
append config "\[\[bench\]\]\nname = \"wakeup\"\ndeck = \"$folder/wakeup.sp\"\npost = $post\n\n"
append config "\[\[spec\]\]\nname = \"wakeup_mismatch\"\nfigure = \"wakeup.t_wake_ms\"\nmax = $limit\nunit = \"ms\"\n"
append config "samples = $samples\ncorners = \[\"[join $corners {", "}]\"\]\n"
append config "reason = \"wake-up of mismatch samples, outside CI\"\n"
append config "about = \"power-down release to ready with the output settled, reference instance the same part\"\n"
write_text $folder/wimqfg.toml $config

# run, WAKEUP_JOBS samples at a time (two by default)
set revision [exec git describe --always --dirty]
set out $folder/signoff
set status [catch {
    exec -ignorestderr signoff sim $folder/wimqfg.toml wakeup --schematic --samples $samples --corner [join $corners ,] \
        -j [expr {[info exists ::env(WAKEUP_JOBS)] ? $::env(WAKEUP_JOBS) : 2}] --out $out >@ stdout 2>@ stderr
} message]
if {$status} {
    puts stderr "wakeup-mismatch: signoff sim ended with: [lindex [split $message \n] end]"
}

# results, every sample whether it ran or not
set rows {}
set missed 0
foreach corner $corners {
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set run $out/spec/wakeup/${corner}_sample_$sample
        set values [figures $run/post.log]
        set reference [figures $run/run.log]
        if {![file isdirectory $run]} {
            set result "not run"
        } elseif {![dict exists $values t_wake_ms]} {
            set result "failed"
            if {[file readable $run/post.log]} {
                set text [string trim [read_text $run/post.log]]
                if {$text ne {}} {
                    set result "failed: [lindex [split $text \n] end]"
                }
            }
        } elseif {[dict get $values t_wake_ms] <= $limit} {
            set result "met"
        } else {
            set result "missed"
        }
        if {$result ne "met"} {
            incr missed
        }
        lappend rows [list $corner $sample \
            [shown $values t_wake_ms %.3f] [shown $values t_ready_ms %.3f] \
            [shown $values t_diff_ms %.3f] [shown $values t_cm_ms %.3f] \
            [shown $reference vod_ref_settled_mv %.1f] $result]
    }
}

# document
set text "Wake-up on mismatch samples\n===========================\n\n"
append text "This page is written by ``make wakeup-mismatch SAMPLES=$samples CORNERS=\"$corners\"``, which runs the wakeup bench on fixed-seed "
append text "mismatch samples (seeds 1 to $samples) at the corners [join $corners {, }], on the core's schematic, because "
append text "the devices of the extracted core cannot be reached by name. In each sample the reference "
append text "instance takes the transistor and resistor parameters drawn for the waking channel, so that both are the "
append text "same part at DC. A sample meets the wake-up row when it is "
append text "ready and settled within $limit ms of PD release. Times are in milliseconds after PD release, and a sample "
append text "that failed shows the message of the wakeup bench's post script. Run of revision $revision.\n\n"
append text ".. list-table::\n   :header-rows: 1\n\n"
foreach heading {corner sample wake-up READY differential {common mode} {settled reference (mV)} result} {
    append text [expr {$heading eq "corner" ? "   * - " : "     - "}] $heading \n
}
foreach row $rows {
    set first 1
    foreach cell $row {
        append text [expr {$first ? "   * - " : "     - "}] $cell \n
        set first 0
    }
}
append text "\n[expr {[llength $rows] - $missed}] of [llength $rows] samples met the row.\n"
write_text $document $text
puts "wakeup-mismatch: [expr {[llength $rows] - $missed}] of [llength $rows] samples met the row, table in $document"
exit [expr {$missed ? 1 : 0}]
