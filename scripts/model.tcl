#!/usr/bin/env tclsh

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23
    variable vcm 0.9
    variable lag_step 0.01
    variable record 1024
    variable cycles 497

    # Kit figures for the MIM unit of 2 x 2 um, relative sigma: the combined library that the
    # benches load, and the older ngspice library of the same kit.
    variable unit_sigma {combined 0.00235 ngspice 0.014}
}

source [file join $model::root scripts weights.tcl]

# RUN FOLDER AND CORNER
proc model::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)]} {
        error "SIGNOFF_$name is not set: run this through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc model::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::slurp {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DECKS
# A deck of the sample: the corner's header, the cells, then the project's own levels and
# benches, all by absolute path.
proc model::deck {title files} {
    variable root
    set lines [list $title ".include [setting HEADER]" ".include [setting NETLIST]"]
    foreach file $files {
        lappend lines ".include [file join $root $file]"
    }
    return [join $lines \n]\n
}

# A deck of our own that includes the cells' schematics: its includes are written out in place,
# relative to the including file and then to the project, leaving out the files in skip, whose
# cells come from the netlist.
proc model::inline {path skip {depth 0}} {
    variable root
    if {$depth > 8} {
        error "$path: includes nest too deep"
    }
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set found [file join [file dirname $path] $name]
            if {![file exists $found]} {
                set found [file join $root $name]
            }
            set found [file normalize $found]
            if {[string map [list $root/ {}] $found] in $skip} {
                continue
            }
            lappend lines {*}[inline $found $skip [expr {$depth + 1}]]
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return $lines
}

# ngspice reads .spiceinit from the folder that it starts in, before any deck. It takes the
# kit's own init, whose compatibility mode sets how the kit's models read nf and W, as in
# signoff's own runs, and one thread a run. Without that mode the fingered devices were modelled
# otherwise, and at ff and 85 C BSIM4's parameter check stopped the run (failures log). A log
# that does not name the mode fails.
proc model::ngspice {folder deck} {
    write [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write [file join $folder $deck.spice] [set ::model::decks($deck)]
    set log [file join $folder $deck.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck.spice < /dev/null > $log 2>@1} message]
    cd $here
    set text [slurp $log]
    if {$status} {
        error "ngspice on $deck failed: $message; see $log"
    }
    if {![regexp {Compatibility modes selected: hs a} $text]} {
        error "ngspice on $deck ran without the kit's compatibility mode; see $log"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*(ERROR|Error)\b} $line]} {
            error "ngspice on $deck: $line; see $log"
        }
    }
    return $text
}

# One printed figure of an ngspice log, which must be there exactly once.
proc model::printed {text name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "ngspice printed $name [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$name = $value is not a number"
    }
    return $value
}

# MEASUREMENTS
# model_deck.txt: "total p|n C", "preamp_offset SUPPLY V", "comparator_noise 0 V",
# "lag p|n LEVEL SUPPLY INDEX AREA".
proc model::read_measurements {path} {
    set found [dict create lag {} preamp_offset {}]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {}} continue
        foreach word [lrange $line 1 end] {
            if {$word ni {p n} && ![string is double -strict $word]} {
                error "line $number of $path: '$word' is not a number"
            }
        }
        switch -- [lindex $line 0] {
            total {
                if {[llength $line] != 3 || [lindex $line 1] ni {p n} || [lindex $line 2] <= 0} {
                    error "line $number of $path: expected total, side and capacitance"
                }
                dict set found total,[lindex $line 1] [lindex $line 2]
            }
            preamp_offset {
                if {[llength $line] != 3} {
                    error "line $number of $path: expected preamp_offset, supply and offset"
                }
                dict lappend found preamp_offset [lrange $line 1 2]
            }
            comparator_noise {
                if {[llength $line] != 3 || [lindex $line 2] <= 0} {
                    error "line $number of $path: expected comparator_noise, 0 and a noise"
                }
                dict set found comparator_noise [lindex $line 2]
            }
            lag {
                if {[llength $line] != 6 || [lindex $line 1] ni {p n}} {
                    error "line $number of $path: expected lag, side, level, supply, index and area"
                }
                dict lappend found lag [lrange $line 1 end]
            }
            default {
                error "line $number of $path: unknown measurement '[lindex $line 0]'"
            }
        }
    }
    foreach key {total,p total,n} {
        if {![dict exists $found $key]} {
            error "$path: no $key"
        }
    }
    return $found
}

# Least-squares quadratic through the points {x y}: {c0 c1 c2} of c0 + c1 x + c2 x^2.
proc model::quadratic {points} {
    if {[llength $points] < 3} {
        error "a quadratic needs three points, not [llength $points]"
    }
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach point $points {
        lassign $point x y
        for {set power 0} {$power <= 4} {incr power} {
            lset sums $power [expr {[lindex $sums $power] + $x ** $power}]
        }
        for {set power 0} {$power <= 2} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $y * $x ** $power}]
        }
    }
    set matrix {}
    for {set row 0} {$row < 3} {incr row} {
        lappend matrix [list {*}[lrange $sums $row [expr {$row + 2}]] [lindex $moments $row]]
    }
    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row $column} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the points do not fix a quadratic"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set lead [lindex $matrix $column $column]
        set scaled {}
        foreach value [lindex $matrix $column] {
            lappend scaled [expr {$value / $lead}]
        }
        lset matrix $column $scaled
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} continue
            set factor [lindex $matrix $row $column]
            set reduced {}
            foreach value [lindex $matrix $row] top $scaled {
                lappend reduced [expr {$value - $factor * $top}]
            }
            lset matrix $row $reduced
        }
    }
    return [list [lindex $matrix 0 3] [lindex $matrix 1 3] [lindex $matrix 2 3]]
}

# The side's lag at each level and supply: the groups' time constants weighted by their
# capacitance, as the sampled charge weights them.
proc model::lags {measured caps side} {
    variable lag_step
    set sums [dict create]
    foreach entry [dict get $measured lag] {
        lassign $entry which level supply index area
        if {$which ne $side} continue
        # the N side's C1 is taken as the P side's, as in the weights
        set group [expr {$side eq "n" && $index == 0 ? "p,0" : "$side,$index"}]
        set weight [dict get $caps $group]
        if {![dict exists $sums $level,$supply,count]} {
            dict set sums $level,$supply,area 0.0
            dict set sums $level,$supply,weight 0.0
            dict set sums $level,$supply,count 0
        }
        dict set sums $level,$supply,area [expr {[dict get $sums $level,$supply,area] + $weight * $area}]
        dict set sums $level,$supply,weight [expr {[dict get $sums $level,$supply,weight] + $weight}]
        dict incr sums $level,$supply,count
    }
    set result {}
    foreach key [lsort [dict keys $sums *,area]] {
        lassign [split $key ,] level supply
        if {[dict get $sums $level,$supply,count] != 17} {
            error "side $side, $level V at $supply V: [dict get $sums $level,$supply,count] groups, not 17"
        }
        set tau [expr {[dict get $sums $level,$supply,area] / [dict get $sums $level,$supply,weight] / $lag_step}]
        lappend result [list $level $supply $tau]
    }
    return $result
}

# PARAMETERS OF THE MODEL
# Returns the lines of the model's parameter file, "name index value".
proc model::parameters {folder {full 1}} {
    variable vcm
    variable boltzmann
    set caps [weights::read_file [file join $folder weights.txt]]
    set measured [read_measurements [file join $folder model_deck.txt]]
    set lines {}

    # weights and top plates
    # The N side's C1 never moves, so it has no weight of its own; it is taken as the P side's.
    set sum_p 0.0
    set sum_n 0.0
    for {set index 0} {$index <= 16} {incr index} {
        set cp [dict get $caps p,$index]
        set cn [expr {$index == 0 ? $cp : [dict get $caps n,$index]}]
        lappend lines [list cp $index $cp] [list cn $index $cn]
        set sum_p [expr {$sum_p + $cp}]
        set sum_n [expr {$sum_n + $cn}]
    }
    set total_p [dict get $measured total,p]
    set total_n [dict get $measured total,n]
    if {$total_p < $sum_p || $total_n < $sum_n} {
        error "a top plate's total is below the sum of its groups"
    }
    lappend lines [list cpar_p 0 [expr {$total_p - $sum_p}]] [list cpar_n 0 [expr {$total_n - $sum_n}]]

    # The sampled noise is kT/C of each side's total, added in power.
    set kelvin [expr {[setting TEMP] + 273.15}]
    lappend lines [list sigma_ktc 0 [expr {sqrt($boltzmann * $kelvin * (1 / $total_p + 1 / $total_n))}]]
    set seed [setting SEED]
    lappend lines [list seed 0 [expr {$seed eq {} ? 1 : $seed}]]
    lappend lines [list vdd_fit 0 [setting VDD]]
    if {!$full} {
        return $lines
    }

    # switch lag
    set nominal [setting VDD]
    foreach side {p n} {
        set points {}
        set high {}
        foreach entry [lags $measured $caps $side] {
            lassign $entry level supply tau
            if {abs($supply - $nominal) < 1e-6} {
                lappend points [list [expr {$level - $vcm}] $tau]
            } else {
                set high [list $supply $tau]
            }
        }
        if {[llength $points] != 5 || $high eq {}} {
            error "side $side: lags at [llength $points] levels, and [expr {$high eq {} ? "none" : "one"}] at the higher supply"
        }
        set fit [quadratic $points]
        foreach coefficient $fit index {0 1 2} {
            lappend lines [list tau_$side $index $coefficient]
        }
        if {$side eq "p"} {
            lassign $high supply tau
            set centre [lindex $fit 0]
            lappend lines [list tau_vdd 0 [expr {($tau - $centre) / ($supply - $nominal)}]]
        }
    }

    # comparator
    if {![dict exists $measured comparator_noise] || [llength [dict get $measured preamp_offset]] != 2} {
        error "no comparator noise, or not two preamp offsets"
    }
    lappend lines [list sigma_cmp 0 [dict get $measured comparator_noise]]
    lassign [lsort -real -index 0 [dict get $measured preamp_offset]] low high
    lappend lines [list offset_vdd 0 [expr {([lindex $high 1] - [lindex $low 1]) / ([lindex $high 0] - [lindex $low 0])}]]
    return $lines
}

proc model::write_parameters {path lines} {
    set text {}
    foreach line $lines {
        lassign $line name index value
        append text [format "%s %d %.12e\n" $name $index $value]
    }
    write $path $text
}

proc model::parameter {lines name {index 0}} {
    foreach line $lines {
        if {[lindex $line 0] eq $name && [lindex $line 1] == $index} {
            return [lindex $line 2]
        }
    }
    error "no parameter $name $index"
}

# MODEL RUNS
proc model::simulate {folder bench arguments} {
    variable root
    set binary [file join $folder $bench.vvp]
    set sources [list [file join $root rtl sar_ctrl.sv] [file join $root model apusar_model.sv] [file join $root benches $bench.sv]]
    if {[catch {exec iverilog -g2012 -I [file join $root benches] -o $binary {*}$sources 2>@1} message]} {
        error "iverilog on $bench: $message"
    }
    set log [file join $folder $bench.log]
    set status [catch {exec vvp -n $binary {*}$arguments > $log 2>@1} message]
    set text [slurp $log]
    if {$status || [regexp -nocase {fatal|error} $text]} {
        error "vvp on $bench failed: see $log"
    }
    if {![regexp {\$finish called} $text]} {
        error "vvp on $bench did not finish: see $log"
    }
}

# LINEARITY
# Transition levels in LSB, one a line: "code level", codes 1 to 1023 in order.
proc model::read_transitions {path} {
    set levels {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {}} continue
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "line $number of $path: expected code and level"
        }
        if {[lindex $line 0] != [llength $levels] + 1} {
            error "line $number of $path: code [lindex $line 0] out of order"
        }
        lappend levels [lindex $line 1]
    }
    if {[llength $levels] != 1023} {
        error "$path: [llength $levels] transitions, not 1023"
    }
    return $levels
}

# Code widths from the transitions, against the mean width of codes 1 to 1022; INL by the end
# points. A code narrower than a thousandth of an LSB never appears, so it is missing.
proc model::linearity {levels} {
    set first [lindex $levels 0]
    set last [lindex $levels end]
    set mean [expr {($last - $first) / 1022.0}]
    if {$mean <= 0} {
        error "the transfer does not rise"
    }
    set dnl 0.0
    set inl 0.0
    set missing 0
    set worst_code 0
    for {set code 1} {$code <= 1022} {incr code} {
        set width [expr {[lindex $levels $code] - [lindex $levels $code-1]}]
        set error [expr {$width / $mean - 1}]
        if {abs($error) > $dnl} {
            set dnl [expr {abs($error)}]
            set worst_code $code
        }
        if {$width < 1e-3} {
            incr missing
        }
    }
    for {set code 1} {$code <= 1023} {incr code} {
        set error [expr {([lindex $levels $code-1] - $first) / $mean - ($code - 1)}]
        set inl [expr {max($inl, abs($error))}]
    }
    return [dict create dnl $dnl inl $inl missing $missing worst_code $worst_code]
}

# Expected worst DNL over a set of samples for a relative unit sigma. Each bit's units enter
# the step as one LSB each (C1's two at half), so the DNL at a transition is the sum of the
# step's deviations less those of every step below it. Binary: bits 9 to 1. Thermometer:
# the top three bits as seven equal elements of 64 LSB over six binary bits.
proc model::expected_dnl {sigma coding {samples 20} {sets 400} {seed 12345}} {
    expr {srand($seed)}
    set binary {256 128 64 32 16 8 4 2 0.5}
    set total 0.0
    for {set set_index 0} {$set_index < $sets} {incr set_index} {
        set worst 0.0
        for {set sample 0} {$sample < $samples} {incr sample} {
            set lower 0.0
            set deviations {}
            foreach units [lreverse $binary] {
                set spread [expr {$sigma * sqrt($units == 0.5 ? 0.5 : $units)}]
                lappend deviations [expr {$spread * [gauss]}]
            }
            # deviations from C1 upwards
            set below 0.0
            set errors {}
            set count [expr {$coding eq "binary" ? 9 : 6}]
            for {set bit 0} {$bit < $count} {incr bit} {
                set step [lindex $deviations $bit]
                lappend errors [expr {$step - $below}]
                set below [expr {$below + $step}]
            }
            if {$coding ne "binary"} {
                for {set element 0} {$element < 7} {incr element} {
                    lappend errors [expr {sqrt(64) * $sigma * [gauss] - $below}]
                }
            }
            foreach error $errors {
                set worst [expr {max($worst, abs($error))}]
            }
        }
        set total [expr {$total + $worst}]
    }
    return [expr {$total / $sets}]
}

proc model::gauss {} {
    expr {sqrt(-2 * log(1 - rand())) * cos(6.283185307179586 * rand())}
}

# SNDR
proc model::read_codes {path expected} {
    set codes {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {![string is integer -strict $line] || $line < 0 || $line > 1023} {
            error "line $number of $path: '$line' is not a code"
        }
        lappend codes $line
    }
    if {[llength $codes] != $expected} {
        error "$path: [llength $codes] codes, not $expected"
    }
    return $codes
}

# Coherent record: the tone is one bin, everything else but DC is noise and distortion.
proc model::sndr_db {codes cycles} {
    set count [llength $codes]
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set power 0.0
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach code $codes {
        set value [expr {$code - $mean}]
        set power [expr {$power + $value * $value}]
        set phase [expr {6.283185307179586 * $cycles * $index / $count}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary + $value * sin($phase)}]
        incr index
    }
    set signal [expr {2 * ($real * $real + $imaginary * $imaginary) / $count}]
    set rest [expr {$power - $signal}]
    if {$signal <= 0} {
        error "no tone in the record"
    }
    if {$rest <= 0} {
        error "no noise in the record: the tone is all there is"
    }
    return [expr {10 * log10($signal / $rest)}]
}

# AGREEMENT
# Lines "run k ideal code", from the model's bench and the transistors' codes.txt.
proc model::read_conversions {path run} {
    set found [dict create]
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq {}} continue
        if {[llength $line] != 4 || ![string is integer -strict [lindex $line 1]]} {
            error "$path: unreadable line '$line'"
        }
        lassign $line name index ideal code
        if {$name ne $run} continue
        if {![string is double -strict $code]} {
            error "$path: conversion $index has no code"
        }
        dict set found $index [list [expr {round($ideal)}] [expr {round($code)}]]
    }
    if {[dict size $found] != 8} {
        error "$path: [dict size $found] $run conversions, not 8"
    }
    return $found
}

proc model::worst_difference {model transistors} {
    set worst 0
    dict for {index pair} $model {
        lassign $pair ideal code
        lassign [dict get $transistors $index] other_ideal other_code
        if {$ideal != $other_ideal} {
            error "conversion $index: the benches converted $ideal and $other_ideal"
        }
        set worst [expr {max($worst, abs($code - $other_code))}]
    }
    return $worst
}

# BENCHES
proc model::measure {folder full} {
    variable decks
    set files {benches/fixture.spice spice/wires_frontend.spice spice/cdac.spice spice/wires_cdac.spice}
    # The drawn cells (front end, array, drivers and comparator) come from the netlist.
    if {$full} {
        lappend files spice/wires_comparator.spice
    }
    lappend files benches/weights_setup.spice
    if {$full} {
        lappend files benches/preamp_setup.spice
    }
    lappend files benches/weights_control.spice benches/model_totals.spice
    if {$full} {
        lappend files benches/model_parameters.spice
    }
    set decks(parameters) [deck "apusar model parameters" $files]

    # The offset comes from the comparator_offset bench as it is, sourced as a second circuit in
    # the same ngspice start. Its devices draw their mismatch after the first circuit's, so they
    # are other devices of the same sample, and a seed gives another offset than that bench's.
    # With both circuits in one deck, the first step of the search had not finished after 12
    # minutes, against under 2 s a step for the comparator alone.
    if {$full} {
        variable root
        set body [inline [file join $root benches comparator_offset.spice] {spice/comparator.spice}]
        write [file join $folder offset.spice] [deck [lindex $body 0] {}][join [lrange $body 1 end] \n]\n.end\n
        append decks(parameters) ".control\nsource [file join $folder offset.spice]\n.endc\n"
    }
    set log [ngspice $folder parameters]
    set lines [parameters $folder $full]
    if {$full} {
        lappend lines [list offset 0 [expr {[printed $log offset_mv] * 1e-3}]]
    }
    write_parameters [file join $folder model_params.txt] $lines
    return $lines
}

proc model::bench_linearity {folder} {
    variable unit_sigma
    set lines [measure $folder 0]
    set caps [weights::read_file [file join $folder weights.txt]]
    puts [format "weights_dnl_lsb = %.4f" [weights::worst_dnl [weights::steps $caps]]]

    set transitions [file join $folder transitions.txt]
    simulate $folder linearity_tb [list +noiseless +model_params=[file join $folder model_params.txt] \
        +transitions=$transitions +vdd=[setting VDD]]
    set result [linearity [read_transitions $transitions]]
    puts [format "dnl_lsb = %.4f" [dict get $result dnl]]
    puts [format "dnl_worst_code = %d" [dict get $result worst_code]]
    puts [format "inl_lsb = %.4f" [dict get $result inl]]
    puts [format "missing_codes = %d" [dict get $result missing]]
    dict for {library sigma} $unit_sigma {
        foreach coding {binary thermometer} {
            puts [format "expected_dnl_%s_%s_lsb = %.3f" $coding $library [expected_dnl $sigma $coding]]
        }
    }
}

proc model::report_parameters {lines} {
    puts [format "offset_mv = %.4f" [expr {[parameter $lines offset] * 1e3}]]
    puts [format "comparator_noise_uv = %.2f" [expr {[parameter $lines sigma_cmp] * 1e6}]]
    puts [format "sampled_noise_uv = %.2f" [expr {[parameter $lines sigma_ktc] * 1e6}]]
    puts [format "lag_ps = %.2f" [expr {[parameter $lines tau_p 0] * 1e12}]]
}

proc model::bench_sndr {folder} {
    variable record
    variable cycles
    set lines [measure $folder 1]
    report_parameters $lines
    set codes [file join $folder codes.txt]
    simulate $folder sndr_tb [list +model_params=[file join $folder model_params.txt] +codes=$codes +vdd=[setting VDD]]
    puts [format "sndr_db = %.3f" [sndr_db [read_codes $codes $record] $cycles]]
}

proc model::bench_agreement {folder} {
    variable decks
    variable root
    set lines [measure $folder 1]
    report_parameters $lines
    set model_codes [file join $folder model_codes.txt]
    simulate $folder agreement_tb [list +noiseless +model_params=[file join $folder model_params.txt] \
        +codes=$model_codes +vdd=[setting VDD]]

    set transistors [file join $folder transistors]
    file mkdir $transistors
    set body [inline [file join $root benches convert_quiet.spice] {spice/frontend.spice}]
    # The top plates and the clock are saved too, for the datasheet's residue plot.
    set saves ".control\nsave v(xadc.vtp) v(xadc.vtn) v(clk)\n.endc\n"
    set residue ".control\nlet residue = v(xadc.vtp) - v(xadc.vtn)\nwrdata residue.txt residue v(clk)\n.endc\n"
    set decks(transistors) [deck [lindex $body 0] {}]$saves[join [lrange $body 1 end] \n]\n$residue.end\n
    ngspice $transistors transistors
    set model [read_conversions $model_codes model]
    set circuit [read_conversions [file join $transistors codes.txt] quiet]
    set worst_ideal 0
    dict for {index pair} $model {
        lassign $pair ideal code
        set worst_ideal [expr {max($worst_ideal, abs($code - $ideal))}]
    }
    puts [format "model_code_err_lsb = %d" $worst_ideal]
    puts [format "code_diff_lsb = %d" [worst_difference $model $circuit]]
}

proc model::main {argv} {
    set benches {linearity bench_linearity sndr bench_sndr model bench_agreement}
    set bench [lindex $argv 0]
    if {[llength $argv] != 1 || ![dict exists $benches $bench]} {
        error "usage: model.tcl linearity|sndr|model"
    }
    set folder [setting DIR]
    [dict get $benches $bench] $folder
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
