package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [info script]] .. scripts flow.tcl]
source $script
set cases [file join [file dirname [info script]] cases]

# ROUTING
test flow-route-1 {the count after the last pass is taken, not the first or the least} -body {
    list [flow::route_violations $cases/flow_route_clean.log] [flow::route_violations $cases/flow_route_dirty.log]
} -result {0 3}

test flow-route-2 {a routing log that stops before completion fails} -body {
    flow::route_violations $cases/flow_route_unfinished.log
} -returnCodes error -match glob -result {*detailed routing did not complete}

test flow-route-3 {a garbled count fails} -body {
    flow::route_violations $cases/flow_route_garbled.log
} -returnCodes error -match glob -result {*'none' is not a violation count}

test flow-route-4 {a log without a count fails} -body {
    flow::route_violations $cases/flow_route_empty.log
} -returnCodes error -match glob -result {*no violation count}

test flow-route-5 {a missing log fails} -body {
    flow::route_violations $cases/flow_route_none.log
} -returnCodes error -match glob -result {no detailed routing log at *}

# SLACK
test flow-slack-1 {setup worst at slow, hold worst at fast} -body {
    flow::worst_slacks $cases/flow_slack_slow_setup.rpt
} -result {1.6327 0.2037}

test flow-slack-2 {setup worst at fast, hold worst at slow, both negative} -body {
    flow::worst_slacks $cases/flow_slack_fast_setup.rpt
} -result {-0.75 -0.125}

test flow-slack-3 {a garbled slack fails} -body {
    flow::worst_slacks $cases/flow_slack_garbled.rpt
} -returnCodes error -match glob -result {line 3 of *: '3,2086' is not a slack}

test flow-slack-4 {a missing check fails} -body {
    flow::worst_slacks $cases/flow_slack_missing.rpt
} -returnCodes error -match glob -result {*no line for 'fast hold'}

test flow-slack-5 {the slack of an unconstrained design fails} -body {
    flow::worst_slacks $cases/flow_slack_unconstrained.rpt
} -returnCodes error -match glob -result {line 4 of *: '1e+30' is not a slack}

test flow-slack-6 {a check given twice fails} -body {
    flow::worst_slacks $cases/flow_slack_twice.rpt
} -returnCodes error -match glob -result {line 5 of *: 'slow setup' twice}

test flow-slack-7 {a missing report fails} -body {
    flow::worst_slacks $cases/flow_slack_none.rpt
} -returnCodes error -match glob -result {no slack report at *}

# POWER
test flow-power-1 {total power in uW} -body {
    list [format %.2f [flow::power_uw $cases/flow_power_typical.rpt]] \
        [format %.2f [flow::power_uw $cases/flow_power_small.rpt]]
} -result {129.00 4.20}

test flow-power-2 {a garbled total fails} -body {
    flow::power_uw $cases/flow_power_garbled.rpt
} -returnCodes error -match glob -result {*'1.29x-04' is not a power}

test flow-power-3 {a report without the table fails} -body {
    flow::power_uw $cases/flow_power_no_table.rpt
} -returnCodes error -match glob -result {*no power table in watts}

test flow-power-4 {a missing report fails} -body {
    flow::power_uw $cases/flow_power_none.rpt
} -returnCodes error -match glob -result {no power report at *}

# SIZE
test flow-size-1 {cell count and area} -body {
    flow::size $cases/flow_size.rpt
} -result {325 3562.2}

test flow-size-2 {a report without them fails} -body {
    flow::size $cases/flow_power_typical.rpt
} -returnCodes error -match glob -result {*no cell count and area}

# SESSION
test flow-session-1 {warnings and errors of the timing session are listed} -body {
    list [flow::warnings $cases/flow_session_clean.log] [llength [flow::warnings $cases/flow_session_warned.log]] \
        [lindex [flow::warnings $cases/flow_session_warned.log] 0]
} -result {{} 2 {[WARNING STA-0366] port 'dan' not found.}}

test flow-session-2 {a missing session log fails} -body {
    flow::warnings $cases/flow_session_none.log
} -returnCodes error -match glob -result {no session log at *}

# SCRIPT
test flow-main-1 {the script exits non-zero without the flow} -body {
    list [catch {exec env FLOW_HOME=[file join $cases flow_none] tclsh $script 2>@1} message] $message
} -match glob -result {1 {flow: FLOW_HOME does not name a folder*}}

cleanupTests
