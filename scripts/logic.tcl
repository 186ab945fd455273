#!/usr/bin/env tclsh

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable shown 20
}

# SIMULATE
# Icarus prints nothing on a clean compile, so any message from it fails the run.
proc logic::simulate {folder name top sources plusargs} {
    variable root
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    file delete $image $log

    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$paths 2>@1} output]} {
        error "$name: iverilog failed: $output"
    }
    if {[string trim $output] ne ""} {
        error "$name: iverilog printed: $output"
    }
    if {[catch {exec vvp -n $image {*}$plusargs >& $log} message]} {
        error "$name: vvp failed ($message), see $log"
    }
    return $log
}

# READ
# A log holds a line for each failure (FAIL) or unknown output (UNKNOWN) and then its figures,
# one "name = count" each. Any other line fails.
proc logic::read_log {path names} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set figures [dict create]
    set failed {}
    set unknown {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[dict size $figures] == 0 && [string match "FAIL *" $line]} {
            lappend failed $line
            continue
        }
        if {[dict size $figures] == 0 && [string match "UNKNOWN *" $line]} {
            lappend unknown $line
            continue
        }
        if {![regexp {^(\w+) = ([0-9]+)$} $line -> name value]} {
            error "line $number of $path: unparsed line '$line'"
        }
        if {$name ni $names} {
            error "line $number of $path: unexpected figure $name"
        }
        if {[dict exists $figures $name]} {
            error "line $number of $path: $name given twice"
        }
        dict set figures $name [scan $value %d]
    }

    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path: figure $name is missing"
        }
    }
    if {[dict get $figures failures] != [llength $failed]} {
        error "$path: failures = [dict get $figures failures] over [llength $failed] failure lines"
    }
    if {[dict exists $figures unknown_outputs] &&
            ([dict get $figures unknown_outputs] > 0) != ([llength $unknown] > 0)} {
        error "$path: unknown_outputs = [dict get $figures unknown_outputs] over [llength $unknown] lines"
    }
    if {![dict exists $figures unknown_outputs] && [llength $unknown] > 0} {
        error "$path: lines on unknown outputs without their figure"
    }
    return [dict create figures $figures lines [concat $failed $unknown] path $path]
}

# REPORT
# Hold-off errors of the reset test count as failures of the bench, beside the unknown outputs.
proc logic::report {bench reset} {
    variable shown
    set text {}
    foreach log [list $bench $reset] {
        set lines [dict get $log lines]
        foreach line [lrange $lines 0 [expr {$shown - 1}]] {
            lappend text $line
        }
        if {[llength $lines] > $shown} {
            lappend text "... [expr {[llength $lines] - $shown}] more lines in [dict get $log path]"
        }
    }

    set failures [expr {[dict get $bench figures failures] + [dict get $reset figures failures]}]
    lappend text "conversions = [dict get $bench figures conversions]"
    lappend text "failures = $failures"
    lappend text "unknown_outputs = [dict get $reset figures unknown_outputs]"
    return [join $text \n]
}

# MAIN
proc logic::main {folder} {
    file mkdir $folder
    set bench [simulate $folder logic_tb logic_tb \
        {benches/logic_tb.sv model/apusar_model.sv rtl/sar_ctrl.sv} +noiseless]
    set reset [simulate $folder reset_tb reset_tb {benches/reset_tb.sv rtl/sar_ctrl.sv} {}]
    puts [report [read_log $bench {conversions failures}] \
        [read_log $reset {unknown_outputs failures}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 0} {
        puts stderr "usage: tclsh logic.tcl (in \$SIGNOFF_DIR when set, else build/logic)"
        exit 2
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $logic::root build logic]
    }
    if {[catch {logic::main [file normalize $folder]} message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
}
