#!/usr/bin/env tclsh
# Usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is the spec folder of a signoff run of signoff/apusar.toml.

package require math::fourier
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval plots {}

proc plots::folders {run bench pattern} {
    set found [lsort [glob -nocomplain -types d -directory [file join $run $bench] $pattern]]
    if {$found eq {}} {
        error "no $bench runs under $run"
    }
    return $found
}

proc plots::printed {folder name} {
    model::printed [model::slurp [file join $folder command.log]] $name
}

proc plots::gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot: $message"
    }
}

proc plots::data {path rows} {
    set text {}
    foreach row $rows {
        append text [join $row " "] \n
    }
    model::write $path $text
}

proc plots::style {png title xlabel ylabel} {
    return [join [list \
        "set terminal pngcairo size 720,400 font 'DejaVu Sans,10' noenhanced" \
        "set output '$png'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid" \
        "set key top right"] \n]\n
}

# DNL AND INL OF THE WORST SAMPLE
proc plots::linearity {run out} {
    set worst {}
    set worst_dnl -1
    foreach folder [folders $run linearity tt_sample_*] {
        set dnl [plots::printed $folder dnl_lsb]
        if {$dnl > $worst_dnl} {
            set worst_dnl $dnl
            set worst $folder
        }
    }
    set levels [model::read_transitions [file join $worst transitions.txt]]
    set first [lindex $levels 0]
    set mean [expr {([lindex $levels end] - $first) / 1022.0}]
    set rows {}
    for {set code 1} {$code <= 1022} {incr code} {
        set dnl [expr {([lindex $levels $code] - [lindex $levels $code-1]) / $mean - 1}]
        set inl [expr {([lindex $levels $code-1] - $first) / $mean - ($code - 1)}]
        lappend rows [list $code $dnl $inl]
    }
    set table [file join $out linearity.dat]
    data $table $rows
    set sample [lindex [split [file tail $worst] _] end]
    gnuplot "[style [file join $out plot_linearity.png] "DNL and INL, model, worst of the mismatch samples (sample $sample, tt)" code LSB]
set xrange \[0:1023\]
plot '$table' using 1:2 with lines title 'DNL', '' using 1:3 with lines title 'INL (end points)'
"
    file delete $table
    return "linearity: sample $sample, DNL [format %.3f $worst_dnl] LSB"
}

# SPECTRUM OF THE WORST SNDR RUN
proc plots::spectrum {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set centred {}
    foreach value $values {
        lappend centred [expr {$value - $mean}]
    }
    set bins {}
    set index 0
    foreach pair [math::fourier::dft $centred] {
        if {$index > 0 && $index <= $count / 2} {
            lassign $pair re im
            lappend bins [list $index [expr {hypot($re, $im)}]]
        }
        incr index
    }
    return $bins
}

proc plots::sndr {run out} {
    set worst {}
    set worst_sndr 1e9
    foreach folder [folders $run sndr *_sample_*] {
        set value [plots::printed $folder sndr_db]
        if {$value < $worst_sndr} {
            set worst_sndr $value
            set worst $folder
        }
    }
    set codes [model::read_codes [file join $worst codes.txt] 1024]
    # full scale: a sine of 512 codes peak
    set full [expr {512.0 * 1024 / 2}]
    set rows {}
    foreach bin [spectrum $codes] {
        lassign $bin index magnitude
        lappend rows [list [expr {$index / 1024.0 * 1000}] [expr {20 * log10(max($magnitude, 1e-9) / $full)}]]
    }
    set table [file join $out spectrum.dat]
    data $table $rows
    set where [string map {_sample_ ", sample "} [file tail $worst]]
    gnuplot "[style [file join $out plot_spectrum.png] "Output spectrum, model, 1024 points, 485.4 kHz at -1 dBFS ($where): SNDR [format %.2f $worst_sndr] dB" {frequency (kHz)} dBFS]
set xrange \[0:500\]
set yrange \[-130:0\]
plot '$table' using 1:2 with lines notitle
"
    file delete $table
    return "spectrum: $where, SNDR [format %.2f $worst_sndr] dB"
}

# SAMPLER SPECTRUM, EXTRACTED FRONT END
proc plots::sampler {run out} {
    set folder [file join $run sampler tt]
    set values [sfdr_samples [file join $folder sampler_quiet.txt]]
    set peak 0.0
    set bins [spectrum $values]
    foreach bin $bins {
        set peak [expr {max($peak, [lindex $bin 1])}]
    }
    set rows {}
    foreach bin $bins {
        lassign $bin index magnitude
        lappend rows [list $index [expr {20 * log10(max($magnitude, 1e-12) / $peak)}]]
    }
    set table [file join $out sampler.dat]
    data $table $rows
    gnuplot "[style [file join $out plot_sampler.png] {Sampler spectrum, extracted front end, 64 samples of vtp - vtn, tt} {bin (fin in bin 31)} {dB below the carrier}]
set xrange \[0:32\]
set yrange \[-140:5\]
plot '$table' using 1:(-140):(0):(\$2 + 140) with vectors nohead lw 2 notitle
"
    file delete $table
    return "sampler: tt"
}

proc plots::sfdr_samples {path} {
    set values {}
    foreach line [split [model::slurp $path] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {![string is double -strict $line]} {
            error "$path: not a sample: $line"
        }
        lappend values $line
    }
    if {[llength $values] != 64} {
        error "$path: [llength $values] samples, not 64"
    }
    return $values
}

# TOP-PLATE RESIDUE OF ONE CONVERSION
# The model bench's transistor run writes time, vtp - vtn and clk.
proc plots::residue {run out} {
    set folder [file join $run model tt transistors]
    set rows {}
    foreach line [split [model::slurp [file join $folder residue.txt]] \n] {
        if {[llength $line] < 4} continue
        lassign $line time residue - clock
        # the first conversion, from code 512's c0
        if {$time < 125e-9 || $time > 1125e-9} continue
        lappend rows [list [expr {($time - 125e-9) * 1e9}] [expr {$residue * 1e3}] [expr {$clock}]]
    }
    if {[llength $rows] < 100} {
        error "residue.txt: [llength $rows] points in the first conversion"
    }
    set table [file join $out residue.dat]
    data $table $rows
    gnuplot "[style [file join $out plot_residue.png] {Top-plate residue vtp - vtn, first conversion (code 512), transistors, tt} {time from c0 (ns)} {mV}]
set xrange \[0:1000\]
set yrange \[-100:550\]
set y2range \[-0.2:8\]
set y2tics 0,2,2
set ytics nomirror
plot '$table' using 1:2 with lines title 'vtp - vtn', '' using 1:3 axes x1y2 with lines lc rgb '#999999' title 'clk'
"
    file delete $table
    return "residue: tt"
}

proc plots::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: plots.tcl RUN_FOLDER OUT_FOLDER"
    }
    lassign $argv run out
    file mkdir $out
    foreach plot {linearity sndr sampler residue} {
        puts [$plot $run $out]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
