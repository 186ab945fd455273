package require tcltest
namespace import ::tcltest::*

# The finger merge runs as the Makefile runs it, on the cases in tests/cases.
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts merge_fingers.tcl]

proc merged {case} {
    global root script
    set output [makeFile {} merged_$case.spice]
    exec tclsh $script [file join $root tests cases $case.spice] $output
    set handle [open $output r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return $lines
}

proc merge_error {case} {
    global root script
    set output [makeFile {} merged_$case.spice]
    catch {exec tclsh $script [file join $root tests cases $case.spice] $output} message
    return [lindex [split $message \n] 0]
}

# KNOWN ANSWERS
test merge-1 {two fingers with drain and source swapped become one device of m=2, junctions kept} -body {
    lsearch -inline [merged merge_fingers] {X0 *}
} -result {X0 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.25 as=0.4 ps=2.5 w=2 l=0.15 mult=2 m=2}

test merge-2 {fingers of another width, or another gate, stay devices of their own} -body {
    lmap line [merged merge_fingers] {
        if {![string match X* $line]} continue
        lrange $line 0 2
    }
} -result {{X0 outp inp} {X2 outn inn} {X3 outn inn} {X5 outn inp} {X6 outp vss}}

test merge-3 {a resistor and the wiring capacitors pass through in their order, after the devices} -body {
    lrange [merged merge_fingers] end-2 end
} -result {{X6 outp vss sky130_fd_pr__res_xhigh_po_0p35 l=10} {Cw0 outp outn 1.5e-15} .ends}

test merge-4 {the count of devices and fingers is written under the subcircuit line} -body {
    lindex [merged merge_fingers] 2
} -match glob -result {* 4 transistors from the 6 fingers of *merge_fingers.spice, merged by scripts/merge_fingers.tcl}

# INPUTS IT DOES NOT READ
test merge-5 {a continuation line is an error, not a device dropped} -body {
    merge_error merge_fingers_continued
} -match glob -result {*continuation lines are not read*}

test merge-6 {devices with no subcircuit around them are an error} -body {
    merge_error merge_fingers_no_subckt
} -match glob -result {*no .subckt with its .ends*}

test merge-7 {a finger without its drain area is an error} -body {
    merge_error merge_fingers_no_area
} -match glob -result {*no ad= in*}

test merge-8 {a finger with a parameter that the merge does not read is an error, not a multiplier dropped} -body {
    merge_error merge_fingers_multiplied
} -match glob -result {*a parameter that is not read, 'm=2'*}

cleanupTests
