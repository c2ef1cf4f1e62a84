#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require wimqfg::measure
namespace import ::wimqfg::measure::*

if {[catch {require_dc_op [file join [signoff_dir] run.log]} message]} {
    puts stderr "op: $message"
    exit 1
}
