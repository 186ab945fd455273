#!/usr/bin/env tclsh

namespace eval codes {}

# READ
# Each line holds a run name, a conversion index, the ideal code and the code read.
proc codes::read_table {path} {
    if {![file readable $path]} {
        error "no code table at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 4} {
            error "line $number of $path: expected run, index, ideal and code"
        }
        lassign $line run index ideal code
        foreach value [list $index $ideal $code] {
            if {![string is integer -strict $value]} {
                error "line $number of $path: '$value' is not an integer"
            }
        }
        if {$code < 0 || $code > 1023 || $ideal < 0 || $ideal > 1023} {
            error "line $number of $path: code out of range"
        }
        if {[dict exists $table $run $index]} {
            error "line $number of $path: conversion $index of run $run given twice"
        }
        dict set table $run $index [list $ideal $code]
    }
    return $table
}

# FIGURES
proc codes::code_error {table run} {
    if {![dict exists $table $run]} {
        error "run $run is missing"
    }
    set worst 0
    dict for {index entry} [dict get $table $run] {
        lassign $entry ideal code
        set worst [expr {max($worst, abs($code - $ideal))}]
    }
    return $worst
}

# The error of the one conversion of a run whose ideal code is given.
proc codes::error_at {table run ideal} {
    if {![dict exists $table $run]} {
        error "run $run is missing"
    }
    set found {}
    dict for {index entry} [dict get $table $run] {
        lassign $entry expected code
        if {$expected == $ideal} {
            lappend found [expr {abs($code - $ideal)}]
        }
    }
    if {[llength $found] != 1} {
        error "run $run holds [llength $found] conversions of $ideal, not one"
    }
    return [lindex $found 0]
}

# A disturbed run must hold exactly the conversions of the reference run.
proc codes::worst_shift {table reference runs} {
    if {![dict exists $table $reference]} {
        error "run $reference is missing"
    }
    set quiet [dict get $table $reference]
    if {[llength $runs] == 0} {
        error "no disturbed run"
    }
    set worst 0
    foreach run $runs {
        if {![dict exists $table $run]} {
            error "run $run is missing"
        }
        set disturbed [dict get $table $run]
        if {[lsort [dict keys $disturbed]] ne [lsort [dict keys $quiet]]} {
            error "run $run does not hold the conversions of run $reference"
        }
        dict for {index entry} $disturbed {
            lassign $entry ideal code
            if {$ideal != [lindex [dict get $quiet $index] 0]} {
                error "run $run converts another input at index $index"
            }
            set shift [expr {abs($code - [lindex [dict get $quiet $index] 1])}]
            set worst [expr {max($worst, $shift)}]
        }
    }
    return $worst
}

proc codes::disturbed_runs {table} {
    return [lsearch -all -inline -not -exact [dict keys $table] quiet]
}

# MAIN
# The run that each bench must hold, and its count of conversions. The wake bench's run is its
# two conversions after power-down.
array set codes::conversions {convert {quiet 8} ripple200 {quiet 8} ripplephase {quiet 3}
    convert_quiet {quiet 8} wake {wake 2}}

proc codes::main {bench folder} {
    variable conversions
    if {![info exists conversions($bench)]} {
        error "unknown bench $bench"
    }
    lassign $conversions($bench) run count
    set table [read_table [file join $folder codes.txt]]
    if {![dict exists $table $run]} {
        error "run $run is missing"
    }
    set held [dict size [dict get $table $run]]
    if {$held != $count} {
        error "run $run holds $held conversions, not $count"
    }
    if {$bench in {convert_quiet wake}} {
        if {[dict size $table] > 1} {
            error "bench $bench holds a run other than $run"
        }
        puts "code_err_lsb = [code_error $table $run]"
        return
    }
    set shift [worst_shift $table quiet [disturbed_runs $table]]
    if {$bench eq "convert"} {
        puts "code_err_lsb = [code_error $table quiet]"
        puts "ripple_shift_lsb = $shift"
        # The quiet 998 once read 995 at ff_hot under a loose charge tolerance.
        puts "accuracy_case_err_lsb = [error_at $table quiet 998]"
    } else {
        puts "shift_lsb = $shift"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1 || ![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "usage: SIGNOFF_DIR=FOLDER tclsh codes.tcl convert|ripple200|ripplephase|convert_quiet|wake"
        exit 2
    }
    if {[catch {codes::main [lindex $::argv 0] $::env(SIGNOFF_DIR)} message]} {
        puts stderr "codes.tcl: $message"
        exit 1
    }
}
