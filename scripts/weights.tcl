#!/usr/bin/env tclsh

namespace eval weights {
    # bottom-plate index of the a and b halves of bits 9 down to 2
    variable halves {9 {16 15} 8 {14 13} 7 {12 11} 6 {10 9} 5 {8 7} 4 {6 5} 3 {4 3} 2 {2 1}}
}

# READ
# One group a line: side (p or n), bottom-plate index, capacitance to the top plate in farads.
# The N side's C1 never moves, so the file has no line for it.
proc weights::read_file {path} {
    if {![file readable $path]} {
        error "no weights at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set caps [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3} {
            error "line $number of $path: expected side, index and capacitance"
        }
        lassign $line side index value
        if {$side ni {p n} || ![string is integer -strict $index] || $index < 0 || $index > 16} {
            error "line $number of $path: no group '$side $index'"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "line $number of $path: '$value' is not a capacitance"
        }
        if {[dict exists $caps $side,$index]} {
            error "line $number of $path: group '$side $index' twice"
        }
        dict set caps $side,$index [expr {double($value)}]
    }
    for {set index 0} {$index <= 16} {incr index} {
        foreach side {p n} {
            if {$side eq "n" && $index == 0} continue
            if {![dict exists $caps $side,$index]} {
                error "$path: no line for group '$side $index'"
            }
        }
    }
    return $caps
}

# STEPS
# The step after the decision on bit k, in LSB, for the bit's value. A 1 moves the P side's b
# half up and the N side's a half down; a 0 moves P's a half down and N's b half up. C1 moves
# the P side alone by half the reference. The N side's C1 enters its total with the P side's.
proc weights::steps {caps} {
    variable halves
    set totalp 0.0
    set totaln [dict get $caps p,0]
    for {set index 0} {$index <= 16} {incr index} {
        set totalp [expr {$totalp + [dict get $caps p,$index]}]
        if {$index > 0} {
            set totaln [expr {$totaln + [dict get $caps n,$index]}]
        }
    }

    set steps [dict create]
    foreach {bit pair} $halves {
        lassign $pair a b
        dict set steps $bit,1 [expr {512 * ([dict get $caps p,$b] / $totalp + [dict get $caps n,$a] / $totaln)}]
        dict set steps $bit,0 [expr {512 * ([dict get $caps p,$a] / $totalp + [dict get $caps n,$b] / $totaln)}]
    }
    set c1 [expr {512 * 0.5 * [dict get $caps p,0] / $totalp}]
    dict set steps 1,1 $c1
    dict set steps 1,0 $c1
    return $steps
}

# Worst distance of any step from its binary weight.
proc weights::step_error {steps} {
    set worst 0.0
    dict for {key value} $steps {
        set bit [lindex [split $key ,] 0]
        set worst [expr {max($worst, abs($value - (1 << ($bit - 1))))}]
    }
    return $worst
}

# TRANSITIONS
# The lower edge of code n is where the decision on its lowest set bit j flips, after the steps
# of the bits above j.
proc weights::transition {steps code} {
    set lowest 0
    while {!(($code >> $lowest) & 1)} {
        incr lowest
    }
    set level 0.0
    for {set bit 9} {$bit > $lowest} {incr bit -1} {
        if {($code >> $bit) & 1} {
            set level [expr {$level + [dict get $steps $bit,1]}]
        } else {
            set level [expr {$level - [dict get $steps $bit,0]}]
        }
    }
    return $level
}

# Worst |DNL| over codes 1 to 1022; it falls at a binary transition.
proc weights::worst_dnl {steps} {
    set worst 0.0
    set lower [transition $steps 1]
    for {set code 1} {$code < 1023} {incr code} {
        set upper [transition $steps [expr {$code + 1}]]
        set worst [expr {max($worst, abs($upper - $lower - 1))}]
        set lower $upper
    }
    return $worst
}

proc weights::main {argv} {
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no run folder: set SIGNOFF_DIR or give it as an argument"
    }
    set steps [steps [read_file [file join $folder weights.txt]]]
    puts [format "step_err_lsb = %.4f" [step_error $steps]]
    puts [format "weight_dnl_lsb = %.4f" [worst_dnl $steps]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {weights::main $::argv} message]} {
        puts stderr "weights: $message"
        exit 1
    }
}
