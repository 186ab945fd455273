#!/usr/bin/env tclsh

namespace eval minutes {}

# RUNS
# Every tool run that signoff starts leaves NAME.log.cmd as it starts and NAME.log as it ends.
# A bench's run folder holds its run or command log and its post log. A command's own logs
# inside that folder fall within its command log, and a fault's outer run log spans the runs of
# its sign-off copy, so neither is counted again.
proc minutes::span {command} {
    set log [string range $command 0 end-4]
    if {![file exists $log]} {
        error "$command has no $log: the run did not end"
    }
    set seconds [expr {[file mtime $log] - [file mtime $command]}]
    if {$seconds < 0} {
        error "$log is older than $command"
    }
    return $seconds
}

proc minutes::commands {folder} {
    set found [glob -nocomplain -types f -directory $folder *.log.cmd]
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[commands $child]
    }
    return $found
}

# One entry a run: kind (bench, fault or check), name, run folder, seconds.
proc minutes::config_runs {config} {
    set runs {}
    set depth [llength [file split $config]]
    foreach command [commands $config] {
        set parts [lrange [file split $command] $depth end]
        set name [lindex $parts 0]
        if {$name eq "spec" && [llength $parts] == 4} {
            if {[lindex $parts 3] ni {run.log.cmd command.log.cmd post.log.cmd}} {
                continue
            }
            lappend runs [list bench [lindex $parts 1] [file dirname $command] [span $command]]
        } elseif {$name eq "spec"} {
            continue
        } elseif {$name eq "faults" && [llength $parts] > 2} {
            set fault [lindex $parts 1]
            if {[lindex $parts 2] in {run run.log.cmd}} {
                continue
            }
            lappend runs [list fault $fault [file dirname $command] [span $command]]
        } else {
            lappend runs [list check $name [file dirname $command] [span $command]]
        }
    }

    # runs of each fault's sign-off copy
    foreach copy [glob -nocomplain -types d [file join $config faults * run]] {
        set fault [file tail [file dirname $copy]]
        foreach entry [config_runs $copy] {
            lassign $entry kind name folder seconds
            lappend runs [list fault $fault $folder $seconds]
        }
    }
    return $runs
}

# TABLE
# One row a configuration, kind and name: runs, minutes of all runs, minutes of the longest.
proc minutes::table {root} {
    if {![file isdirectory $root]} {
        error "no sign-off folder at $root"
    }
    set seconds [dict create]
    foreach config [lsort [glob -nocomplain -types d -directory $root *]] {
        foreach entry [config_runs $config] {
            lassign $entry kind name folder span
            set key [list [file tail $config] $kind $name]
            if {[dict exists $seconds $key $folder]} {
                set span [expr {$span + [dict get $seconds $key $folder]}]
            }
            dict set seconds $key $folder $span
        }
    }
    if {[dict size $seconds] == 0} {
        error "no runs under $root"
    }

    set rows {}
    dict for {key folders} $seconds {
        set total 0
        set longest 0
        dict for {folder span} $folders {
            incr total $span
            set longest [expr {max($longest, $span)}]
        }
        lappend rows [list {*}$key [dict size $folders] [expr {$total / 60.0}] [expr {$longest / 60.0}]]
    }
    return [lsort -real -decreasing -index 4 $rows]
}

proc minutes::main {root} {
    set total 0
    foreach row [table $root] {
        lassign $row config kind name runs all longest
        puts [format "%-10s %-6s %-24s runs %3d, %7.1f min, longest %5.1f min" $config $kind $name $runs $all $longest]
        set total [expr {$total + $all}]
    }
    puts [format "total %.1f min" $total]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh run_minutes.tcl build/signoff"
        exit 2
    }
    if {[catch {minutes::main [lindex $::argv 0]} message]} {
        puts stderr "run_minutes.tcl: $message"
        exit 1
    }
}
