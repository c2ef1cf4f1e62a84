package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root flow flow.tcl]

# make, klayout and openroad replaced by the stand-ins of tests/cases/flow/run
set tools [makeDirectory flow_tools]
file link -symbolic [file join $tools cases] [file join $root tests cases flow run]
set source [open [file join $root tests cases flow run tools.sh]]
set body [read $source]
close $source
foreach tool {make klayout openroad} {
    set file [open [file join $tools $tool] w]
    puts $file "#!/bin/sh\n$body"
    close $file
    file attributes [file join $tools $tool] -permissions 0755
}

# exit status and output lines of flow.tcl, run with the stand-ins
proc flow {args} {
    set build [makeDirectory flow_build]
    set command [list env PATH=$::tools:$::env(PATH) FLOW_HOME=[temporaryDirectory] PDK_ROOT=[temporaryDirectory]]
    lappend command {*}$args tclsh $::script $build N_BIAS=16 N_GATE=2 N_FS=4
    set status [catch {exec {*}$command 2>/dev/null} output]
    list $status [lsearch -all -inline -regexp [split $output \n] { = }]
}

test flow-known {worse module of each figure, slow and fast kept apart} -body {
    flow
} -result {0 {{violations = 3} {setup_slack_slow_ns = 90.125} {hold_slack_slow_ns = 0.4} {setup_slack_fast_ns = 120.25} {hold_slack_fast_ns = -0.05}}}

test flow-make-fails {a failed flow step fails and prints no figure} -body {
    flow FAKE_FAIL=make
} -result {1 {}}

test flow-drc-fails {a failed DRC run fails and prints no figure} -body {
    flow FAKE_FAIL=klayout
} -result {1 {}}

test flow-timing-fails {a failed timing run fails and prints no figure} -body {
    flow FAKE_FAIL=openroad
} -result {1 {}}

test flow-tool-missing {a missing openroad fails and prints no figure} -setup {
    set partial [makeDirectory flow_partial]
    file link -symbolic [file join $partial cases] [file join $root tests cases flow run]
    foreach tool {make klayout} {
        file copy [file join $tools $tool] [file join $partial $tool]
    }
} -constraints {[file executable /usr/bin/tclsh] && ![file exists /usr/bin/openroad]} -body {
    set build [makeDirectory flow_build]
    set status [catch {exec env PATH=$partial:/usr/bin:/bin FLOW_HOME=[temporaryDirectory] PDK_ROOT=[temporaryDirectory] \
        /usr/bin/tclsh $script $build N_BIAS=16 N_GATE=2 N_FS=4 2>@1} output]
    list $status [regexp -line {^flow: openroad failed} $output] [regexp -line { = } $output]
} -cleanup {
    removeDirectory flow_partial
} -result {1 1 0}

test flow-bad-count {a garbled count fails before any run} -body {
    set status [catch {exec tclsh $script [temporaryDirectory] N_BIAS=16 N_GATE=two N_FS=4 2>@1} output]
    list $status $output
} -match glob -result {1 {flow: not a count: N_GATE=two*}}

test flow-no-flow-home {a missing FLOW_HOME fails} -body {
    set status [catch {exec env -u FLOW_HOME tclsh $script [temporaryDirectory] N_BIAS=16 N_GATE=2 N_FS=4 2>@1} output]
    list $status $output
} -match glob -result {1 {flow: FLOW_HOME is not set*}}

removeDirectory flow_build
removeDirectory flow_tools
cleanupTests
