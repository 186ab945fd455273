package require math::fourier

namespace eval sfdr {
    variable samples 64
}

proc sfdr::read_samples {path} {
    variable samples
    if {![file readable $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {![string is double -strict $line] || ![expr {abs($line) < 1e3}]} {
            error "$path:$number: not a sample: $line"
        }
        lappend values [expr {double($line)}]
    }
    if {[llength $values] != $samples} {
        error "$path: [llength $values] samples, expected $samples"
    }
    return $values
}

# Largest bin over the largest other bin, DC excluded.
proc sfdr::sfdr_db {values} {
    set spectrum [math::fourier::dft $values]
    set count [llength $values]
    set magnitudes {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $spectrum $bin] re im
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    set order [lsort -real -decreasing -indices $magnitudes]
    set carrier [lindex $magnitudes [lindex $order 0]]
    set spur [lindex $magnitudes [lindex $order 1]]
    if {$carrier <= 0} {
        error "no signal"
    }
    if {$spur <= 0} {
        set spur [expr {$carrier * 1e-15}]
    }
    return [expr {20 * log10($carrier / $spur)}]
}

# One record a run: quiet prints sfdr_db, ripple prints sfdr_ripple_db.
proc sfdr::main {argv} {
    set names {quiet sfdr_db ripple sfdr_ripple_db}
    set record [lindex $argv 0]
    if {![dict exists $names $record]} {
        error "record must be quiet or ripple, not '$record'"
    }
    if {[llength $argv] > 1} {
        set folder [lindex $argv 1]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no run folder: set SIGNOFF_DIR or give it as an argument"
    }
    set value [sfdr_db [read_samples [file join $folder sampler_$record.txt]]]
    puts [format "%s = %.2f" [dict get $names $record] $value]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sfdr::main $::argv} message]} {
        puts stderr "sfdr: $message"
        exit 1
    }
}
