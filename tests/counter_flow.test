# Report parsing of the counter's flow script, on short report excerpts

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches counter_flow.tcl]

proc case {name} {
    global root
    file join $root tests cases counter_flow_$name
}

# detailed router

test counter_flow-route-last {the count after the last iteration is taken} -body {
    counter_flow::route_violations [case route.log]
} -result 3

test counter_flow-route-garbled {an unreadable last count fails} -body {
    counter_flow::route_violations [case route_garbled.log]
} -returnCodes error -match glob -result {*cannot read the violation count*}

test counter_flow-route-unfinished {a log with no count fails} -body {
    counter_flow::route_violations [case route_unfinished.log]
} -returnCodes error -match glob -result {*no violation count*}

test counter_flow-route-missing {a missing log fails} -body {
    counter_flow::route_violations [case route_absent.log]
} -returnCodes error -match glob -result {*is missing}

# corner slacks

test counter_flow-slack-read {every path is read under its corner and check} -body {
    counter_flow::corner_slacks [case slack.rpt]
} -result {slow {setup {78.697 68.299} hold 0.392} fast {setup 79.040 hold {19.905 -0.052}}}

# The slow corner has the worse setup and the fast corner the worse hold.
test counter_flow-slack-worst {worst over groups and corners, slow corner first} -body {
    list [counter_flow::worst_slack [case slack.rpt] setup] [counter_flow::worst_slack [case slack.rpt] hold]
} -result {68.299 -0.052}

test counter_flow-slack-swapped {worst over corners, fast corner first} -body {
    list [counter_flow::worst_slack [case slack_swapped.rpt] setup] [counter_flow::worst_slack [case slack_swapped.rpt] hold]
} -result {78.299 0.103}

test counter_flow-slack-garbled {an unreadable slack fails} -body {
    counter_flow::worst_slack [case slack_garbled.rpt] hold
} -returnCodes error -match glob -result {*cannot read the slack*}

test counter_flow-slack-one-corner {a corner without paths fails} -body {
    counter_flow::worst_slack [case slack_one_corner.rpt] setup
} -returnCodes error -match glob -result {*no setup path at the fast corner}

test counter_flow-slack-missing {a missing report fails} -body {
    counter_flow::worst_slack [case slack_absent.rpt] setup
} -returnCodes error -match glob -result {*is missing}

cleanupTests
