# Coordinates are in internal units, as the scripts set Magic, and sizes in um through i.
set grid 200                            ;# internal units per um

proc i {um} { return [expr {int(round($um * $::grid))}] }

proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# square of side s (internal units) centred on x y
proc paint_square {layer x y s} {
    set h [expr {$s / 2}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $s - $h}] [expr {$y + $s - $h}]
}

# Vias centred on x y, each with its landing on the metal below and above
proc via1_at {x y} {
    paint_square metal1 $x $y [i 0.32]
    paint_square metal2 $x $y [i 0.32]
    paint_square via1 $x $y [i 0.26]
}

proc via2_at {x y} {
    paint_box metal2 [expr {$x - [i 0.2]}] [expr {$y - [i 0.16]}] [expr {$x + [i 0.2]}] [expr {$y + [i 0.16]}]
    paint_square metal3 $x $y [i 0.4]
    paint_square via2 $x $y [i 0.28]
}

proc via3_at {x y} {
    paint_square metal3 $x $y [i 0.4]
    paint_square metal4 $x $y [i 0.4]
    paint_square via3 $x $y [i 0.32]
}

# port label centred on x y, on the given layer
proc label_at {name layer x y} {
    box [expr {$x - [i 0.1]}] [expr {$y - [i 0.1]}] [expr {$x + [i 0.1]}] [expr {$y + [i 0.1]}]
    label $name c $layer
}

# CELL FILES
# A drawing script opens its cell in a folder of its own, since it clears the folder's .mag
# files, and closes it by writing the GDS.
proc open_cell {name folder} {
    drc off
    units internal
    snap internal
    file mkdir $folder
    cd $folder
    foreach old [glob -nocomplain *.mag] { file delete $old }
    set ::top_cell $name
    load $name -silent
    box 0 0 0 0
}

proc close_cell {name gds} {
    select top cell
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($::grid)}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($::grid)}]
    puts [format "%s: %.2f x %.2f um, %.0f um2" $name $width $height [expr {$width * $height}]]
    save $name
    gds write $gds
    cd $::root
    quit -noprompt
}
