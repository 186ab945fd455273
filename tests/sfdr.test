package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [info script]] .. scripts sfdr.tcl]
source $script
set cases [file join [file dirname [info script]] cases]

proc rounded {value} { format %.3f $value }

# KNOWN ANSWERS
test sfdr-tone-1 {a spur 70 dB down, ahead of an 80 dB one and behind a DC offset} -body {
    rounded [sfdr::sfdr_db [sfdr::read_samples $cases/sfdr_tone/sampler_quiet.txt]]
} -result 70.000

test sfdr-tone-2 {the larger spur is found after a smaller one} -body {
    rounded [sfdr::sfdr_db [sfdr::read_samples $cases/sfdr_tone/sampler_ripple.txt]]
} -result 66.000

test sfdr-tone-3 {an inverted record gives the same figure} -body {
    set values {}
    foreach value [sfdr::read_samples $cases/sfdr_tone/sampler_quiet.txt] {
        lappend values [expr {-$value}]
    }
    rounded [sfdr::sfdr_db $values]
} -result 70.000

test sfdr-main-1 {each record under its own name, as printed} -body {
    sfdr::main [list quiet $cases/sfdr_tone]
    sfdr::main [list ripple $cases/sfdr_tone]
} -output "sfdr_db = 70.00\nsfdr_ripple_db = 66.00\n"

test sfdr-main-2 {the run folder comes from SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases/sfdr_tone
} -body {
    sfdr::main ripple
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -output "sfdr_ripple_db = 66.00\n"

# BAD INPUT
test sfdr-bad-1 {a missing file fails} -body {
    sfdr::main [list ripple $cases/sfdr_missing]
} -returnCodes error -match glob -result {*sampler_ripple.txt: missing}

test sfdr-bad-2 {a short file fails} -body {
    sfdr::main [list quiet $cases/sfdr_short]
} -returnCodes error -match glob -result {*40 samples, expected 64}

test sfdr-bad-3 {a garbled line fails} -body {
    sfdr::main [list ripple $cases/sfdr_garbled]
} -returnCodes error -match glob -result {*:22: not a sample*}

test sfdr-bad-4 {the script exits non-zero on bad input} -body {
    list [catch {exec tclsh $script ripple $cases/sfdr_garbled 2>@1}] \
        [catch {exec tclsh $script ripple $cases/sfdr_missing 2>@1}] \
        [catch {exec tclsh $script $cases/sfdr_tone 2>@1}] \
        [catch {exec tclsh $script quiet $cases/sfdr_tone 2>@1}]
} -result {1 1 1 0}

test sfdr-bad-5 {an unknown record name fails} -body {
    sfdr::main [list noisy $cases/sfdr_tone]
} -returnCodes error -result {record must be quiet or ripple, not 'noisy'}

cleanupTests
