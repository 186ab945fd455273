#!/usr/bin/env tclsh
# Usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice
#
# Magic extracts every finger of a drawn transistor as a device of its own. Fingers that share
# gate, bulk, size and the same two diffusion nets are one transistor in parallel, and with
# capacitance-only extraction nothing lies between them, so they are written as one device with
# m (the simulator's multiplier) and mult (the kit's mismatch area) set to their count. Their
# diffusion areas and perimeters are averaged with drain and source taken in one order, so that
# each net keeps its total junction.

# A finger's parameters as a dict. Any other parameter (m, mult, nf) would be lost in the merge,
# so it is an error, as is a missing one.
proc finger_parameters {words} {
    set names {ad as pd ps w l}
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(.*)$} $word -> name value] || [string tolower $name] ni $names} {
            error "a parameter that is not read, '$word', in '$words'"
        }
        dict set parameters [string tolower $name] $value
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "no $name= in '$words'"
        }
    }
    return $parameters
}

proc is_transistor {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

# READ
lassign $argv input output
if {$input eq "" || $output eq ""} {
    error "usage: merge_fingers.tcl IN.spice OUT.spice"
}
set handle [open $input r]
set lines [split [read $handle] \n]
close $handle

set order {}
set groups [dict create]
set others {}
set transistors 0
set continued [lsearch -inline -glob $lines +*]
if {$continued ne ""} {
    error "$input: continuation lines are not read: '$continued'"
}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase X* [lindex $words 0]] || ![is_transistor [lindex $words 5]]} {
        lappend others $line
        continue
    }
    incr transistors
    lassign $words name drain gate source bulk model
    set parameters [finger_parameters $words]
    dict with parameters {}
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
    }
    set key [list $model $w $l $gate $bulk $drain $source]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [list $name 0 0.0 0.0 0.0 0.0]
    }
    lassign [dict get $groups $key] first count sum_ad sum_as sum_pd sum_ps
    dict set groups $key [list $first [incr count] [expr {$sum_ad + $ad}] [expr {$sum_as + $as}] \
        [expr {$sum_pd + $pd}] [expr {$sum_ps + $ps}]]
}
set subckt [lsearch -glob $others .subckt*]
if {$subckt < 0 || [lsearch -glob $others .ends*] < $subckt} {
    error "$input: no .subckt with its .ends"
}

# WRITE
# The merged devices take the place of the first finger's line, ahead of the wiring.
set handle [open $output w]
puts $handle [join [lrange $others 0 $subckt] \n]
puts $handle "* [llength $order] transistors from the $transistors fingers of $input, merged by scripts/merge_fingers.tcl"
foreach key $order {
    lassign $key model width length gate bulk drain source
    lassign [dict get $groups $key] name count sum_ad sum_as sum_pd sum_ps
    set mean [lmap value [list $sum_ad $sum_pd $sum_as $sum_ps] {format %.6g [expr {$value / $count}]}]
    lassign $mean ad pd as ps
    set line "$name $drain $gate $source $bulk $model ad=$ad pd=$pd as=$as ps=$ps w=$width l=$length"
    if {$count > 1} {
        append line " mult=$count m=$count"
    }
    puts $handle $line
}
puts $handle [join [lrange $others $subckt+1 end] \n]
close $handle
