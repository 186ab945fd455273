#!/usr/bin/env tclsh

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc flow::read_text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# READ
# Detailed routing prints its count after every pass, so the last count is the routed one.
proc flow::route_violations {path} {
    set text [read_text $path "detailed routing log"]
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $text]
    if {![llength $counts]} {
        error "$path: no violation count"
    }
    set count [lindex $counts end]
    if {![string is integer -strict $count] || $count < 0} {
        error "$path: '$count' is not a violation count"
    }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $text]} {
        error "$path: detailed routing did not complete"
    }
    return $count
}

# The timing session must be clean: a name in the SDC that matches nothing only warns.
proc flow::warnings {path} {
    set text [read_text $path "session log"]
    return [regexp -all -inline -line {^(?:\[WARNING [A-Z]+-\d+\]|\[ERROR [A-Z]+-\d+\]|Warning:|Error:).*$} $text]
}

# One line a check: corner, setup or hold, worst slack in ns. Returns the worst setup and the
# worst hold slack over the slow and fast corners.
proc flow::worst_slacks {path} {
    set text [read_text $path "slack report"]
    set slacks [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3} {
            error "line $number of $path: expected corner, check and slack"
        }
        lassign $line corner check slack
        if {$corner ni {slow fast} || $check ni {setup hold}} {
            error "line $number of $path: no check '$corner $check'"
        }
        # an unconstrained design reads as a slack of 1e30
        if {![string is double -strict $slack] || abs($slack) > 1000} {
            error "line $number of $path: '$slack' is not a slack"
        }
        if {[dict exists $slacks $check,$corner]} {
            error "line $number of $path: '$corner $check' twice"
        }
        dict set slacks $check,$corner $slack
    }
    set worst {}
    foreach check {setup hold} {
        foreach corner {slow fast} {
            if {![dict exists $slacks $check,$corner]} {
                error "$path: no line for '$corner $check'"
            }
        }
        lappend worst [expr {min([dict get $slacks $check,slow], [dict get $slacks $check,fast])}]
    }
    return $worst
}

# Total power in uW from the last column group of report_power's Total row.
proc flow::power_uw {path} {
    set text [read_text $path "power report"]
    if {![regexp -line {^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$} $text]
            || ![regexp -line {Power\s+Power\s+Power\s+Power \(Watts\)\s*$} $text]} {
        error "$path: no power table in watts"
    }
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$} $text -> internal switching leakage total]} {
        error "$path: no total row"
    }
    foreach value [list $internal $switching $leakage $total] {
        if {![string is double -strict $value] || $value < 0} {
            error "$path: '$value' is not a power"
        }
    }
    return [expr {$total * 1e6}]
}

proc flow::size {path} {
    set text [read_text $path "size report"]
    if {![regexp -line {^cells (\d+)$} $text -> cells] || ![regexp -line {^area_um2 ([0-9.]+)$} $text -> area]} {
        error "$path: no cell count and area"
    }
    return [list $cells $area]
}

# RUN
proc flow::run {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        set handle [open $log r]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-30 end] \n]
        error "[lindex $command 0] failed, log in $log"
    }
}

proc flow::child_cpu_seconds {} {
    set fields [split [string trim [read_text /proc/self/stat "process status"]]]
    set ticks [expr {[lindex $fields 15] + [lindex $fields 16]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

proc flow::main {} {
    variable root
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name does not name a folder"
        }
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }

    # Every run starts from an empty work folder, so no stage is taken from an earlier run.
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set start [clock seconds]

    set config [file join $root flow config.mk]
    set make [list make --no-print-directory -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=1 \
        OPENROAD_EXE=[lindex [auto_execok openroad] 0] YOSYS_EXE=[lindex [auto_execok yosys] 0]]
    run [concat $make route] [file join $work flow.log]

    set results [file join $work results sky130hd sar_ctrl base]
    set reports [file join $work reports sky130hd sar_ctrl base]
    set logs [file join $work logs sky130hd sar_ctrl base]
    set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set ::env(FLOW_RESULTS_DIR) $results
    set ::env(FLOW_REPORTS_DIR) $reports
    set ::env(SAR_CTRL_SDC) [file join $root flow constraint.sdc]
    set ::env(TYPICAL_LIB_FILES) [file join $liberty sky130_fd_sc_hd__tt_025C_1v80.lib]
    foreach variable {SLOW_LIB_FILES FAST_LIB_FILES} {
        set printed [exec {*}$make print-$variable 2>@1]
        if {![regexp -line "^$variable: (.*\\S.*)$" $printed -> files]} {
            error "the flow configuration sets no $variable"
        }
        set ::env($variable) [string trim $files]
    }
    run [list openroad -exit -no_init -threads 1 [file join $root scripts flow_report.tcl]] \
        [file join $work report.log]

    set warnings [warnings [file join $work report.log]]
    if {[llength $warnings]} {
        error "the timing session warned:\n[join $warnings \n]"
    }

    lassign [worst_slacks [file join $reports 6_slack.rpt]] setup hold
    set violations [route_violations [file join $logs 5_2_route.log]]
    set power [power_uw [file join $reports 6_power.rpt]]
    set idle_power [power_uw [file join $reports 6_power_idle.rpt]]
    lassign [size [file join $reports 6_size.rpt]] cells area

    puts "sar_ctrl on sky130hd: $cells cells, $area um2 without taps and fill"
    puts [format "flow took %d s, and %.0f s of CPU" [expr {[clock seconds] - $start}] [child_cpu_seconds]]
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
    puts "route_violations = $violations"
    puts [format "logic_power_uw = %.2f" $power]
    puts [format "logic_idle_power_uw = %.2f" $idle_power]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
