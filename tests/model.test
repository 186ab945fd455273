package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts model.tcl]
set cases [file join [file dirname [info script]] cases]

proc ideal {} {
    set levels {}
    for {set code 1} {$code <= 1023} {incr code} {
        lappend levels [expr {double($code - 512)}]
    }
    return $levels
}

# Transitions with code c widened by extra LSB, every later one moved up.
proc widened {code extra} {
    set levels {}
    for {set level 1} {$level <= 1023} {incr level} {
        lappend levels [expr {$level - 512 + ($level > $code ? $extra : 0)}]
    }
    return $levels
}

proc rounded {result} {
    list [format %.3f [dict get $result dnl]] [format %.3f [dict get $result inl]] \
        [dict get $result missing] [dict get $result worst_code]
}

# LINEARITY
test model-linearity-1 {an ideal transfer has no DNL, INL or missing code} -body {
    rounded [model::linearity [ideal]]
} -result {0.000 0.000 0 0}

test model-linearity-2 {code 100 half an LSB wide reads DNL 0.5 there} -body {
    set result [model::linearity [widened 100 -0.5]]
    list [format %.2f [dict get $result dnl]] [dict get $result worst_code] [dict get $result missing]
} -result {0.50 100 0}

test model-linearity-3 {a code of no width is missing and reads DNL 1} -body {
    set result [model::linearity [widened 700 -1]]
    list [format %.2f [dict get $result dnl]] [dict get $result worst_code] [dict get $result missing]
} -result {1.00 700 1}

test model-linearity-4 {the worst DNL is taken in either order} -body {
    set early [widened 40 0.8]
    set levels {}
    set code 0
    foreach level $early {
        incr code
        lappend levels [expr {$level + ($code > 900 ? 0.3 : 0)}]
    }
    set first [dict get [model::linearity $levels] worst_code]
    set late [widened 900 0.8]
    set levels {}
    set code 0
    foreach level $late {
        incr code
        lappend levels [expr {$level + ($code > 40 ? 0.3 : 0)}]
    }
    list $first [dict get [model::linearity $levels] worst_code]
} -result {40 900}

test model-linearity-5 {INL by the end points: a bow of one LSB at mid-scale} -body {
    set levels {}
    for {set code 1} {$code <= 1023} {incr code} {
        set x [expr {($code - 512) / 511.0}]
        lappend levels [expr {$code - 512 + (1 - $x * $x)}]
    }
    format %.2f [dict get [model::linearity $levels] inl]
} -result {1.00}

test model-linearity-6 {a falling transfer fails} -body {
    model::linearity [lreverse [ideal]]
} -returnCodes error -match glob -result {*does not rise*}

test model-transitions-1 {a garbled transition file fails} -body {
    model::read_transitions $cases/model_transitions_garbled.txt
} -returnCodes error -match glob -result {*expected code and level*}

test model-transitions-2 {a missing transition file fails} -body {
    model::read_transitions $cases/no_such_file.txt
} -returnCodes error -match glob -result {*missing*}

# EXPECTED DNL
test model-expected-1 {binary MSBs spread more than thermometer ones, and twice the sigma doubles it} -body {
    set binary [model::expected_dnl 0.01 binary]
    set thermometer [model::expected_dnl 0.01 thermometer]
    set double [model::expected_dnl 0.02 binary]
    list [expr {$binary > 1.3 * $thermometer}] [format %.2f [expr {$double / $binary}]]
} -result {1 2.00}

test model-expected-2 {binary at 1 % per unit: mid-scale sigma of sqrt(510.5) percent, about 2.4 of them over 20 samples} -body {
    set value [model::expected_dnl 0.01 binary]
    expr {$value > 0.45 && $value < 0.65}
} -result 1

# SNDR
proc tones {signal spur {count 1024} {cycles 497}} {
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {6.283185307179586 * $index / $count}]
        lappend codes [expr {round(512 + $signal * sin($cycles * $phase) + $spur * sin(101 * $phase))}]
    }
    return $codes
}

test model-sndr-1 {a spur 40 dB below the tone reads 40 dB} -body {
    format %.1f [model::sndr_db [tones 400 4] 497]
} -result {39.9}

test model-sndr-2 {a spur 20 dB down reads 20 dB, and a wrong tone bin reads far lower} -body {
    list [format %.1f [model::sndr_db [tones 400 40] 497]] [expr {[model::sndr_db [tones 400 40] 495] < 0}]
} -result {20.0 1}

test model-sndr-3 {a short record fails} -body {
    model::read_codes $cases/model_codes_short.txt 1024
} -returnCodes error -match glob -result {*2 codes, not 1024*}

# FITS
test model-quadratic-1 {three coefficients back from their own parabola} -body {
    set points {}
    foreach x {-0.5 -0.25 0 0.25 0.5} {
        lappend points [list $x [expr {1e-10 + 2e-11 * $x - 3e-12 * $x * $x}]]
    }
    set fit [model::quadratic $points]
    list [format %.3e [lindex $fit 0]] [format %.3e [lindex $fit 1]] [format %.3e [lindex $fit 2]]
} -result {1.000e-10 2.000e-11 -3.000e-12}

test model-quadratic-2 {two points do not fix a quadratic} -body {
    model::quadratic {{0 1} {1 2}}
} -returnCodes error -match glob -result {*three points*}

test model-lags-1 {the lag weights each group by its capacitance} -body {
    set caps [dict create p,0 1.0]
    set measured [dict create lag {}]
    for {set index 0} {$index <= 16} {incr index} {
        dict set caps p,$index [expr {$index == 16 ? 3.0 : 1.0}]
        # group 16 lags 2 ns, every other group 1 ns, for a 10 mV step
        set tau [expr {$index == 16 ? 2e-9 : 1e-9}]
        dict lappend measured lag [list p 0.9 1.8 $index [expr {$tau * 0.01}]]
    }
    format %.4e [lindex [model::lags $measured $caps p] 0 2]
} -result {1.1579e-09}

test model-measurements-1 {a garbled measurement fails} -body {
    model::read_measurements $cases/model_measurements_garbled/model_deck.txt
} -returnCodes error -match glob -result {*not a number*}

test model-measurements-2 {a missing total fails} -body {
    model::read_measurements $cases/model_measurements_short.txt
} -returnCodes error -match glob -result {*no total,n*}

# AGREEMENT
test model-difference-1 {the worst difference is taken in either order} -body {
    set model [dict create 0 {512 512} 1 {998 996} 2 {26 27} 3 {767 767} 4 {256 256} 5 {640 640} 6 {133 133} 7 {885 885}]
    set circuit [dict create 0 {512 512} 1 {998 998} 2 {26 26} 3 {767 767} 4 {256 256} 5 {640 640} 6 {133 133} 7 {885 885}]
    list [model::worst_difference $model $circuit] [model::worst_difference $circuit $model]
} -result {2 2}

test model-difference-2 {benches that converted different inputs fail} -body {
    set model [dict create 0 {512 512}]
    set circuit [dict create 0 {513 513}]
    model::worst_difference $model $circuit
} -returnCodes error -match glob -result {*converted 512 and 513*}

# DECKS
test model-inline-1 {includes are written out in place, the skipped file left out, ROOT filled in} -body {
    set lines [lsearch -all -inline -not -exact [model::inline $cases/model_inline/top.spice {tests/cases/model_inline/skipped.spice}] {}]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [string match "*$model::root/build/x.so*" [lindex $lines 3]]
} -result {4 {top of the deck} {r1 a b 1k} 1}

cleanupTests
