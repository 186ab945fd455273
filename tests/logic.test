package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts logic.tcl]
set cases [file join [file dirname [info script]] cases]

# KNOWN ANSWERS
test logic-read-1 {figures of a clean bench log} -body {
    dict get [logic::read_log $cases/logic_bench_pass.txt {conversions failures}] figures
} -result {conversions 12 failures 0}

test logic-read-2 {failure lines are kept in order} -body {
    set log [logic::read_log $cases/logic_bench_fail.txt {conversions failures}]
    list [dict get $log figures failures] [lindex [dict get $log lines] 1]
} -result {2 {FAIL conversion 5: smpt is 0 after the falling edge of c2, expected 1}}

test logic-report-1 {hold-off errors of the reset test add to the bench failures} -body {
    logic::report [logic::read_log $cases/logic_bench_fail.txt {conversions failures}] \
        [logic::read_log $cases/logic_reset_fail.txt {unknown_outputs failures}]
} -match glob -result {FAIL conversion 3:*
FAIL conversion 5:*
FAIL power-up, as reset is asserted:*
FAIL reset in the high half of c0*
FAIL reset in the low half of c0*
UNKNOWN power-up*
conversions = 12
failures = 5
unknown_outputs = 4}

test logic-report-2 {the sum is the same with the failures on the other bench} -body {
    logic::report [logic::read_log $cases/logic_bench_pass.txt {conversions failures}] \
        [logic::read_log $cases/logic_reset_fail.txt {unknown_outputs failures}]
} -match glob -result {*
conversions = 12
failures = 3
unknown_outputs = 4}

test logic-report-3 {lines past the shown count are summed up} -setup {
    set logic::shown 1
} -body {
    logic::report [logic::read_log $cases/logic_bench_fail.txt {conversions failures}] \
        [logic::read_log $cases/logic_reset_pass.txt {unknown_outputs failures}]
} -cleanup {
    set logic::shown 20
} -match glob -result {FAIL conversion 3:*
... 1 more lines in *logic_bench_fail.txt
conversions = 12
failures = 2
unknown_outputs = 0}

# BAD INPUT
test logic-bad-1 {a missing log fails} -body {
    logic::read_log $cases/logic_absent.txt {conversions failures}
} -returnCodes error -match glob -result {no log at*}

test logic-bad-2 {a fatal message is an unparsed line} -body {
    logic::read_log $cases/logic_garbled.txt {conversions failures}
} -returnCodes error -match glob -result {line 2 of *: unparsed line 'FATAL:*}

test logic-bad-3 {a missing figure fails} -body {
    logic::read_log $cases/logic_missing.txt {conversions failures}
} -returnCodes error -match glob -result {*figure failures is missing}

test logic-bad-4 {a failure count unlike its lines fails} -body {
    logic::read_log $cases/logic_count.txt {conversions failures}
} -returnCodes error -match glob -result {*failures = 1 over 2 failure lines}

test logic-bad-5 {a figure given twice fails} -body {
    logic::read_log $cases/logic_twice.txt {conversions failures}
} -returnCodes error -match glob -result {*failures given twice}

test logic-bad-6 {a failure line after the figures fails} -body {
    logic::read_log $cases/logic_late.txt {conversions failures}
} -returnCodes error -match glob -result {line 3 of *: unparsed line*}

test logic-bad-7 {unknown outputs without their lines fail} -body {
    logic::read_log $cases/logic_unknown_lines.txt {unknown_outputs failures}
} -returnCodes error -match glob -result {*unknown_outputs = 2 over 0 lines}

test logic-bad-8 {a figure that is not a count fails} -body {
    logic::read_log $cases/logic_fraction.txt {conversions failures}
} -returnCodes error -match glob -result {line 1 of *: unparsed line 'conversions = 1.5'}

test logic-bad-9 {a figure of another bench fails} -body {
    logic::read_log $cases/logic_bench_pass.txt {unknown_outputs failures}
} -returnCodes error -match glob -result {line 1 of *: unexpected figure conversions}

# SIMULATION
test logic-run-1 {a missing source fails the compile} -body {
    logic::simulate [makeDirectory logic_run] absent absent {tests/cases/logic_absent.sv} {}
} -returnCodes error -match glob -result {absent: iverilog failed*}

test logic-run-2 {a fatal stop fails the run} -body {
    logic::simulate [makeDirectory logic_run] fatal logic_fatal {tests/cases/logic_fatal.sv} {}
} -returnCodes error -match glob -result {fatal: vvp failed*}

cleanupTests
