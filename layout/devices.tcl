# Device cells from Magic's generators, read back as rectangles by layer. The script that
# sources this sets top_cell to the cell that it draws, and works in its own folder.

# SHAPE HELPERS
proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Rectangles of one generated cell, by layer, read back from its saved file
proc read_cell {name} {
    load $name -silent
    save $name
    load $::top_cell -silent
    set layers [dict create]
    set layer ""
    set handle [open $name.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list $a $b $c $d]
        }
    }
    close $handle
    return $layers
}

# Touching rectangles of one layer merged into the bounds of each shape
proc shapes {rects} {
    set groups {}
    foreach r $rects {
        lassign $r a b c d
        set joined [list $r]
        set rest {}
        foreach g $groups {
            set hit 0
            foreach s $g {
                lassign $s p q u v
                if {$a <= $u && $p <= $c && $b <= $v && $q <= $d} { set hit 1; break }
            }
            if {$hit} { set joined [concat $joined $g] } else { lappend rest $g }
        }
        set groups [concat $rest [list $joined]]
    }
    set result {}
    foreach g $groups { lappend result [bounds $g] }
    return [lsort -integer -index 0 $result]
}

# PLACEMENT
# placed x of a cell feature
proc fx {x0 mirrored x} { return [expr {$mirrored ? $x0 - $x : $x0 + $x}] }

# a terminal's pin in a routing channel, in the drawing script's pins dict
proc add_pin {channel net x} {
    global pins
    dict lappend pins $channel [list $net $x]
}

# net -> the channels that hold its pins, in the order of channels
proc channels_of_nets {channels} {
    global pins
    set nets_in [dict create]
    foreach channel $channels {
        foreach pin [dict get $pins $channel] {
            set net [lindex $pin 0]
            if {![dict exists $nets_in $net] || $channel ni [dict get $nets_in $net]} {
                dict lappend nets_in $net $channel
            }
        }
    }
    return $nets_in
}

# GENERATED CELLS
# One device from the kit's generator, its cell name and its rectangles by layer
proc generate {device args} {
    box 0 0 0 0
    magic::gencell sky130::$device probe {*}$args
    set name [instance list celldef probe]
    select cell probe
    delete
    return [list $name [read_cell $name]]
}

# TRANSISTOR CELLS
# The generator puts the gate contacts of a multi-finger device alternately on top and at
# the bottom, so every finger is drawn as its own single-finger device with its contact on
# top. Each terminal then leaves on its own metal 1 strip.
set device_cells [dict create]
proc transistor {type width guard {length 0.15}} {
    global device_cells
    set key $type/$width/$guard/$length
    if {[dict exists $device_cells $key]} { return [dict get $device_cells $key] }
    set generator [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    lassign [generate $generator w $width l $length nf 1 guard $guard topc 1 botc 0 viagl 100] name layers
    set all {}
    dict for {layer rects} $layers { set all [concat $all $rects] }
    set channel [bounds [dict get $layers [expr {$type eq "n" ? "nmos" : "pmos"}]]]
    lassign $channel cx1 cy1 cx2 cy2
    set strips {}
    set gate ""
    set body ""
    foreach s [shapes [dict get $layers metal1]] {
        lassign $s x1 y1 x2 y2
        if {$y1 >= $cy2} {
            set gate $s
        } elseif {$x2 < $cx1 - [i 0.3]} {
            set body $s
        } else {
            lappend strips $s
        }
    }
    if {[llength $strips] != 2 || $gate eq ""} { error "unexpected terminals in $name" }
    set cell [dict create name $name extent [bounds $all] strips $strips gate $gate body $body]
    dict set device_cells $key $cell
    return $cell
}
