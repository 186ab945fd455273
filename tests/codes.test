package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts codes.tcl]
set cases [file join [file dirname [info script]] cases]

# KNOWN ANSWERS
test codes-error-1 {worst code error of the quiet run, either sign} -body {
    codes::code_error [codes::read_table $cases/codes_typical.txt] quiet
} -result 2

test codes-shift-1 {worst shift over every disturbed run} -body {
    set table [codes::read_table $cases/codes_typical.txt]
    codes::worst_shift $table quiet [codes::disturbed_runs $table]
} -result 3

test codes-shift-2 {the worst is found in either order of the runs} -body {
    set table [codes::read_table $cases/codes_typical.txt]
    list [codes::worst_shift $table quiet {ripple phase1}] \
        [codes::worst_shift $table quiet {phase1 ripple}]
} -result {3 3}

test codes-error-2 {a code below its ideal counts as much as one above} -body {
    set low [dict create quiet [dict create 0 {100 97} 1 {200 201}]]
    set high [dict create quiet [dict create 0 {100 101} 1 {200 197}]]
    list [codes::code_error $low quiet] [codes::code_error $high quiet]
} -result {3 3}

test codes-at-1 {error of the conversion with a given ideal code, either sign} -body {
    set table [codes::read_table $cases/codes_typical.txt]
    list [codes::error_at $table quiet 998] [codes::error_at $table quiet 26] \
        [codes::error_at $table phase1 998]
} -result {2 1 1}

# BAD INPUT
test codes-bad-1 {a missing table fails} -body {
    codes::read_table $cases/codes_absent.txt
} -returnCodes error -match glob -result {no code table*}

test codes-bad-2 {a garbled code fails} -body {
    codes::read_table $cases/codes_garbled.txt
} -returnCodes error -match glob -result {*not an integer}

test codes-bad-3 {a disturbed run that lost a conversion fails} -body {
    set table [codes::read_table $cases/codes_short_run.txt]
    codes::worst_shift $table quiet [codes::disturbed_runs $table]
} -returnCodes error -match glob -result {*does not hold the conversions*}

test codes-bad-4 {a code past 1023 fails} -body {
    codes::read_table $cases/codes_range.txt
} -returnCodes error -match glob -result {*out of range}

test codes-bad-5 {a table with no disturbed run fails} -body {
    set table [dict create quiet [dict create 0 {100 100}]]
    codes::worst_shift $table quiet [codes::disturbed_runs $table]
} -returnCodes error -result {no disturbed run}


test codes-main-1 {the ripplephase figure, as printed} -body {
    set folder [makeDirectory codes_run]
    file copy -force $cases/codes_phase.txt [file join $folder codes.txt]
    codes::main ripplephase $folder
} -output "shift_lsb = 2\n"

test codes-main-2 {a quiet run short of its conversions fails} -body {
    set folder [makeDirectory codes_run]
    file copy -force $cases/codes_typical.txt [file join $folder codes.txt]
    codes::main convert $folder
} -returnCodes error -result {run quiet holds 4 conversions, not 8}

test codes-main-3 {an unknown bench fails} -body {
    codes::main sampler [makeDirectory codes_run]
} -returnCodes error -result {unknown bench sampler}

test codes-main-4 {the convert_quiet figure alone, a code below its ideal the worst} -body {
    set folder [makeDirectory codes_run]
    file copy -force $cases/codes_quiet.txt [file join $folder codes.txt]
    codes::main convert_quiet $folder
} -output "code_err_lsb = 2\n"

test codes-main-5 {convert_quiet with a disturbed run fails} -body {
    set folder [makeDirectory codes_run]
    set handle [open $cases/codes_quiet.txt r]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder codes.txt] w]
    puts -nonewline $handle "${text}ripple 0 512 513\n"
    close $handle
    codes::main convert_quiet $folder
} -returnCodes error -result {bench convert_quiet holds a run other than quiet}

test codes-main-7 {the wake figure, from the two conversions after power-down} -body {
    set folder [makeDirectory codes_run]
    file copy -force $cases/codes_wake.txt [file join $folder codes.txt]
    codes::main wake $folder
} -output "code_err_lsb = 3\n"

test codes-main-8 {a wake table of one conversion fails} -body {
    set folder [makeDirectory codes_run]
    set handle [open [file join $folder codes.txt] w]
    puts $handle "wake 0 512 512"
    close $handle
    codes::main wake $folder
} -returnCodes error -result {run wake holds 1 conversions, not 2}

test codes-main-9 {a wake bench that wrote a quiet run fails} -body {
    set folder [makeDirectory codes_run]
    file copy -force $cases/codes_quiet.txt [file join $folder codes.txt]
    codes::main wake $folder
} -returnCodes error -result {run wake is missing}

test codes-bad-6 {an ideal code that a run does not hold fails} -body {
    codes::error_at [codes::read_table $cases/codes_typical.txt] quiet 640
} -returnCodes error -result {run quiet holds 0 conversions of 640, not one}

test codes-bad-7 {an ideal code held twice fails} -body {
    set table [dict create quiet [dict create 0 {998 998} 1 {998 997}]]
    codes::error_at $table quiet 998
} -returnCodes error -result {run quiet holds 2 conversions of 998, not one}

test codes-main-6 {the convert figures, as printed} -body {
    set folder [makeDirectory codes_run]
    set handle [open $cases/codes_quiet.txt r]
    set text [read $handle]
    close $handle
    regsub -all -line {^quiet (\d+) (\d+) (\d+)$} $text {ripple \1 \2 \3} ripple
    set handle [open [file join $folder codes.txt] w]
    puts -nonewline $handle $text$ripple
    close $handle
    codes::main convert $folder
} -output "code_err_lsb = 2\nripple_shift_lsb = 0\naccuracy_case_err_lsb = 0\n"

cleanupTests
