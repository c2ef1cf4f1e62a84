source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl crossings crossings.tcl]

proc crossing_case {name} {
    set channel [open [file join $::cases crossings $name.log]]
    set text [read $channel]
    close $channel
    return $text
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] wimqfg-crossings-[pid]]
file mkdir $scratch

proc config_case {text} {
    set path [file join $::scratch crossings.toml]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

set project_config [file join $root signoff crossings crossings.toml]

test crossings-1.1 {corners of the project's configuration in file order} -body {
    lmap corner [read_corners $project_config] {dict get $corner name}
} -result {ss_0v8_70c ff_0v8_70c sf_0v8_0c fs_0v8_0c ss_bcs ff_wcs}

test crossings-1.2 {passives typical unless named, the opposite of the transistors where named} -body {
    lmap corner [read_corners $project_config] {list [dict get $corner process] [passives $corner]}
} -result {{ss typ} {ff typ} {sf typ} {fs typ} {ss bcs} {ff wcs}}

test crossings-1.3 {verdicts of a run, each row once} -body {
    dict map {row verdict} [read_verdicts [crossing_case ff_wcs]] {lindex $verdict 0}
} -result {gain_ecg {missed on the schematic} gain_emg {missed on the schematic} fhigh_ecg {met on the schematic} fhigh_emg {met on the schematic} hp_ecg {missed on the schematic} hp_emg {missed on the schematic}}

test crossings-1.4 {figure and unit at the head of a verdict, none when not measured} -body {
    set verdicts [dict merge [read_verdicts [crossing_case ff_wcs]] [read_verdicts [crossing_case sf_0v8_0c]]]
    lmap row {hp_ecg fhigh_emg gain_ecg} {verdict_value {*}[dict get $verdicts $row]}
} -result {{35.28 Hz} {2820 Hz} {}}

test crossings-1.5 {every row not met is a failure, and a run that judged nothing is one} -setup {
    set doc [file join $scratch crossings.rst]
} -body {
    set results [dict create]
    foreach {corner status} {ff_wcs 1 sf_0v8_0c 1 ss_bcs 2} {
        set text [crossing_case [expr {$corner eq "ss_bcs" ? "error" : $corner}]]
        dict set results $corner [dict create status $status output $text verdicts [read_verdicts $text]]
    }
    set count [write_doc $doc $project_config [read_corners $project_config] {ff_wcs sf_0v8_0c ss_bcs} $results ac test]
    set channel [open $doc]
    set text [read $channel]
    close $channel
    list $count [regexp -all -line {^- } $text] [string match "*- 35.28 Hz missed*" $text] \
        [string match "*ss_bcs: signoff sim ended with status 2 and judged no row*" $text]
} -cleanup {
    file delete $doc
} -result {6 6 1 1}

test crossings-2.1 {a verdict line that is not understood} -body {
    read_verdicts "row gain_ecg met 39.9 dB"
} -returnCodes error -result {verdict line not understood: "row gain_ecg met 39.9 dB"}

test crossings-2.2 {a row judged twice} -body {
    read_verdicts "[crossing_case ff_wcs]row hp_ecg, met on the schematic: 0.5 Hz (at most 1) at ff_wcs\n"
} -returnCodes error -result {row hp_ecg is judged twice}

test crossings-2.3 {a corner without its process} -body {
    read_corners [config_case "\[\[corner\]\]\nname = \"cold\"\nvdd = 0.8\ntemp = 0"]
} -returnCodes error -match glob -result {*: a corner has no process}

test crossings-2.4 {a corner line that is not a key and a value} -body {
    read_corners [config_case "\[\[corner\]\]\nname = \"cold\"\nprocess ss"]
} -returnCodes error -match glob -result {*line 3: "process ss" is not a key and a value}

test crossings-2.5 {a configuration without corners} -body {
    read_corners [config_case "include = \"signoff/wimqfg.toml\""]
} -returnCodes error -match glob -result {* has no corner}

test crossings-2.6 {a met or missed verdict without its figure} -body {
    verdict_value {met on the schematic} {at ff_wcs}
} -returnCodes error -result {no value at the head of "at ff_wcs"}

file delete -force $scratch
cleanupTests
