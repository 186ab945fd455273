package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [info script]] .. scripts weights.tcl]
source $script
set cases [file join [file dirname [info script]] cases]

proc figures {folder} {
    set steps [weights::steps [weights::read_file [file join $folder weights.txt]]]
    list [format %.4f [weights::step_error $steps]] [format %.4f [weights::worst_dnl $steps]]
}

# KNOWN ANSWERS
test weights-ideal-1 {unit counts give binary steps and no DNL} -body {
    figures $cases/weights_ideal
} -result {0.0000 0.0000}

test weights-ideal-2 {the steps are 256 down to 1 for either decision} -body {
    set steps [weights::steps [weights::read_file $cases/weights_ideal/weights.txt]]
    set list {}
    foreach bit {9 8 7 6 5 4 3 2 1} {
        lappend list [format %.3f [dict get $steps $bit,1]] [format %.3f [dict get $steps $bit,0]]
    }
    set list
} -result {256.000 256.000 128.000 128.000 64.000 64.000 32.000 32.000 16.000 16.000 8.000 8.000 4.000 4.000 2.000 2.000 1.000 1.000}

test weights-msb-1 {C9 two units long after a 0 and two short after a 1: DNL +2 and -2 at mid-scale} -body {
    figures $cases/weights_msb
} -result {2.0000 2.0000}

test weights-msb-2 {the heavy step is the one a 0 takes} -body {
    set steps [weights::steps [weights::read_file $cases/weights_msb/weights.txt]]
    list [format %.3f [dict get $steps 9,0]] [format %.3f [dict get $steps 9,1]]
} -result {258.000 254.000}

test weights-msb-3 {code 511 is three LSB wide and code 512 is missing} -body {
    set steps [weights::steps [weights::read_file $cases/weights_msb/weights.txt]]
    list [format %.3f [weights::transition $steps 511]] [format %.3f [weights::transition $steps 512]] \
        [format %.3f [weights::transition $steps 513]]
} -result {-3.000 0.000 -1.000}

test weights-lsb-1 {a C2 error is found as surely as a C9 one} -body {
    figures $cases/weights_lsb
} -result {1.0000 1.0000}

test weights-lsb-2 {the heavy step is the one a 1 takes} -body {
    set steps [weights::steps [weights::read_file $cases/weights_lsb/weights.txt]]
    list [format %.3f [dict get $steps 2,1]] [format %.3f [dict get $steps 2,0]]
} -result {3.000 1.000}

test weights-gain-1 {a common scale on every group is gain, not DNL} -setup {
    set folder [makeDirectory weights_doubled]
    set out [open [file join $folder weights.txt] w]
    foreach {key value} [weights::read_file $cases/weights_msb/weights.txt] {
        lassign [split $key ,] side index
        puts $out "$side $index [expr {2 * $value}]"
    }
    close $out
} -body {
    figures $folder
} -cleanup {
    removeDirectory weights_doubled
} -result {2.0000 2.0000}

test weights-main-1 {both figures, as printed, from SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases/weights_msb
} -body {
    weights::main {}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -output "step_err_lsb = 2.0000\nweight_dnl_lsb = 2.0000\n"

# BAD INPUT
test weights-bad-1 {a garbled capacitance fails} -body {
    weights::main [list $cases/weights_garbled]
} -returnCodes error -match glob -result {line 10 of *: '2.960000x-13' is not a capacitance}

test weights-bad-2 {a missing group fails} -body {
    weights::main [list $cases/weights_missing]
} -returnCodes error -match glob -result {*no line for group 'n 7'}

test weights-bad-3 {a group given twice fails} -body {
    weights::main [list $cases/weights_twice]
} -returnCodes error -match glob -result {*group 'p 3' twice}

test weights-bad-4 {a missing file fails} -body {
    weights::main [list $cases/sfdr_missing]
} -returnCodes error -match glob -result {no weights at *}

test weights-bad-5 {the script exits non-zero on bad input} -body {
    list [catch {exec tclsh $script $cases/weights_garbled 2>@1}] \
        [catch {exec tclsh $script $cases/weights_missing 2>@1}] \
        [catch {exec tclsh $script $cases/weights_ideal 2>@1}]
} -result {1 1 0}

cleanupTests
