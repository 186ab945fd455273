package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts run_minutes.tcl]

# A run's two files, the command line at start and the log at end seconds later.
proc run_files {folder name start seconds} {
    file mkdir $folder
    foreach {file time} [list $name.log.cmd $start $name.log [expr {$start + $seconds}]] {
        close [open [file join $folder $file] w]
        file mtime [file join $folder $file] $time
    }
}

proc tree {} {
    set root [makeDirectory minutes_root]
    file delete -force $root
    file mkdir $root
    return $root
}

proc rounded {rows} {
    lmap row $rows {
        lassign $row config kind name runs all longest
        list $config $kind $name $runs [format %.1f $all] [format %.1f $longest]
    }
}

# KNOWN ANSWERS
test minutes-bench-1 {a deck's run and post logs add up in its run folder, corners apart} -body {
    set root [tree]
    run_files $root/macro/spec/convert/tt run 1000 600
    run_files $root/macro/spec/convert/tt post 1600 60
    run_files $root/macro/spec/convert/ss_cold run 1000 300
    rounded [minutes::table $root]
} -result {{macro bench convert 2 16.0 11.0}}

test minutes-bench-2 {a command's own logs inside its run folder are not counted again} -body {
    set root [tree]
    run_files $root/macro/spec/model/tt command 0 600
    run_files $root/macro/spec/model/tt/transistors transistors 10 500
    run_files $root/macro/spec/model/tt parameters 5 90
    rounded [minutes::table $root]
} -result {{macro bench model 1 10.0 10.0}}

test minutes-fault-1 {a fault counts its patch, its build and its copy's runs, not its outer run} -body {
    set root [tree]
    run_files $root/macro/faults/slip patch 0 6
    run_files $root/macro/faults/slip build 6 54
    run_files $root/macro/faults/slip run 60 6000
    run_files $root/macro/faults/slip/run/spec/dnl/tt_sample_1 command 70 120
    run_files $root/macro/faults/slip/run/spec/dnl/tt_sample_2 command 70 240
    rounded [minutes::table $root]
} -result {{macro fault slip 3 7.0 4.0}}

test minutes-check-1 {a configuration's checks go by their folder} -body {
    set root [tree]
    run_files $root/array/drc main 0 30
    run_files $root/array/drc magic_drc 0 6
    run_files $root/array/cells/carray extract 0 12
    rounded [minutes::table $root]
} -result {{array check drc 1 0.6 0.6} {array check cells 1 0.2 0.2}}

test minutes-order-1 {the longest run is found in either order, and rows sort by their minutes} -body {
    set root [tree]
    run_files $root/macro/spec/sampler/a_tt run 0 120
    run_files $root/macro/spec/sampler/z_tt run 0 480
    run_files $root/macro/spec/convert/a_tt run 0 900
    run_files $root/macro/spec/convert/z_tt run 0 60
    rounded [minutes::table $root]
} -result {{macro bench convert 2 16.0 15.0} {macro bench sampler 2 10.0 8.0}}

test minutes-main-1 {the table as printed, with its total} -body {
    set root [tree]
    run_files $root/macro/spec/convert/tt run 0 90
    minutes::main $root
} -output "macro      bench  convert                  runs   1,     1.5 min, longest   1.5 min\ntotal 1.5 min\n"

# BAD INPUT
test minutes-bad-1 {a run that did not end fails} -body {
    set root [tree]
    run_files $root/macro/spec/convert/tt run 0 90
    file delete $root/macro/spec/convert/tt/run.log
    minutes::table $root
} -returnCodes error -match glob -result {*has no*the run did not end}

test minutes-bad-2 {a log older than its command line fails} -body {
    set root [tree]
    run_files $root/macro/spec/convert/tt run 100 -10
    minutes::table $root
} -returnCodes error -match glob -result {*is older than*}

test minutes-bad-3 {a folder without runs fails} -body {
    set root [tree]
    file mkdir $root/macro/spec
    minutes::table $root
} -returnCodes error -match glob -result {no runs under *}

test minutes-bad-4 {a missing folder fails} -body {
    minutes::table [file join [temporaryDirectory] minutes_absent]
} -returnCodes error -match glob -result {no sign-off folder at *}

cleanupTests
