package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases flow]
source [file join $root flow reports.tcl]

proc case {name} {
    file join $::cases $name
}

# route violations

test route-last-counts {the router's and the antenna checker's last counts add up, not their first} -body {
    flowreport::route_violations [case route.log]
} -result 3

test route-unfinished {a log without the end of detailed routing fails} -body {
    flowreport::route_violations [case route_unfinished.log]
} -returnCodes error -match glob -result {*did not complete}

test route-garbled {a count that is not a number fails} -body {
    flowreport::route_violations [case route_garbled.log]
} -returnCodes error -match glob -result {*not a count: 2x}

test route-no-antenna {a log without the antenna check fails} -body {
    flowreport::route_violations [case route_no_antenna.log]
} -returnCodes error -match glob -result {*antenna net violations}

test route-missing {a missing log fails} -body {
    flowreport::route_violations [case nothing.log]
} -returnCodes error -match glob -result {no report *}

# final report

test final-counts {slew, fanout and capacitance counts add up, setup violations are left to the slack} -body {
    flowreport::final_violations [case finish.rpt]
} -result 3

test final-missing-count {a report without the capacitance count fails} -body {
    flowreport::final_violations [case finish_no_cap.rpt]
} -returnCodes error -match glob -result {*no max cap violation count}

test final-garbled {a count that is not a number fails} -body {
    flowreport::final_violations [case finish_garbled.rpt]
} -returnCodes error -match glob -result {*not a count: -}

# KLayout DRC

test drc-items {each item of the report database counts once} -body {
    flowreport::drc_violations [case drc.lyrdb]
} -result 2

test drc-clean {an empty items section is no violation} -body {
    flowreport::drc_violations [case drc_clean.lyrdb]
} -result 0

test drc-truncated {a report database cut short fails} -body {
    flowreport::drc_violations [case drc_truncated.lyrdb]
} -returnCodes error -match glob -result {*not a whole KLayout report database}

# slack

test slack-known {setup and hold slack as printed} -body {
    flowreport::slack [case slack.log]
} -result {setup 27464.9844 hold 0.4903}

test slack-negative {a negative slack stays negative} -body {
    dict get [flowreport::slack [case slack_negative.log]] hold
} -result -0.0312

test slack-unconstrained {a port without a delay fails, whatever the slack} -body {
    flowreport::slack [case slack_unconstrained.log]
} -returnCodes error -match glob -result {*There is 1 input port missing set_input_delay.}

test slack-untimed {the slack of an untimed design fails} -body {
    flowreport::slack [case slack_untimed.log]
} -returnCodes error -match glob -result {*no path was timed}

test slack-inf {a slack that is not a number fails} -body {
    flowreport::slack [case slack_inf.log]
} -returnCodes error -match glob -result {*not a number: INF}

test slack-no-hold {a report without the hold line fails} -body {
    flowreport::slack [case slack_no_hold.log]
} -returnCodes error -match glob -result {*one worst min slack line}

test slack-twice {a report with two hold lines fails} -body {
    flowreport::slack [case slack_twice.log]
} -returnCodes error -match glob -result {*one worst min slack line}

# worse of the two modules

set aon {violations 0 setup_slack_slow_ns 27464.98 hold_slack_slow_ns -0.02 setup_slack_fast_ns 27465.41}
set count {violations 2 setup_slack_slow_ns 27464.44 hold_slack_slow_ns 0.37 setup_slack_fast_ns 27465.19}

test worst-one-order {largest count, smallest slack, a negative one kept} -body {
    flowreport::worst [dict create seq_aon $aon seq_count $count]
} -result {violations 2 setup_slack_slow_ns 27464.44 hold_slack_slow_ns -0.02 setup_slack_fast_ns 27465.19}

test worst-other-order {the same figures with the modules the other way round} -body {
    flowreport::worst [dict create seq_count $count seq_aon $aon]
} -result {violations 2 setup_slack_slow_ns 27464.44 hold_slack_slow_ns -0.02 setup_slack_fast_ns 27465.19}

test worst-unlike-figures {modules with different figures fail} -body {
    flowreport::worst [dict create seq_aon $aon seq_count [dict remove $count hold_slack_slow_ns]]
} -returnCodes error -match glob -result {seq_count has the figures *}

cleanupTests
