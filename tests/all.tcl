#!/usr/bin/env tclsh
# Runs every tests/*.test file, each in its own interpreter, and lists the failures.
# A failure named in known_misses.txt is printed as a listed miss and does not fail the run.

set here [file dirname [file normalize [info script]]]
set misses {}
set missfile [file join $here known_misses.txt]
if {[file exists $missfile]} {
    set handle [open $missfile r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

set passed 0
set failed 0
set unlisted {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $file 2>@1} output]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "[file tail $file]: no tcltest summary"
        incr failed
        lappend unlisted [file tail $file]
        continue
    }
    if {$skip > 0} {
        puts $output
        puts "[file tail $file]: $skip skipped"
        lappend unlisted [file tail $file]
    }
    incr passed $pass
    incr failed $fail
    foreach {-> name} [regexp -all -inline {==== (\S+) .*? FAILED} $output] {
        if {$name in $misses} {
            puts "listed miss: $name"
        } else {
            puts "FAILED: $name"
            lappend unlisted $name
        }
    }
    if {$fail > 0} {
        puts $output
    }
}

puts "tcltest: $passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
