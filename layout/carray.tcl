set root [pwd]
source $root/layout/geometry.tcl
open_cell carray build/layout/carray

# SIZES
# Internal units, 200 per um. Positions are capm centres: column c and row r of the
# active grid sit at (c * pitch_x, r * pitch_y).
set columns 22
set rows 24
set pitch_x 780
set pitch_y 720
set ring_gap 200                        ;# extra room above and below for the top-plate buses
set mim_keepout 268                     ;# unrelated metal 3 to capm (capm.11)
set strip_half 60                       ;# metal 4 column strips, 0.6 um
set bus_half 80                         ;# metal 4 buses, 0.8 um
set track_half 14                       ;# metal 1 tracks, 0.14 um
set via_x 252                           ;# via2 and dummy via3 from the capm centre
set slots {-148 -74 0 74 148}           ;# track centres from the row centre
set collector_pitch 100

# Plate of the unit after trimming, from the capm centre
set plate_left -240
set plate_right 300
set plate_half 240

# UNIT CELL
# The kit's generator draws the 2 x 2 um unit with a bottom-plate contact on metal 4 at the
# right of the plate. That contact is erased and the plate trimmed to 0.5 um past the capm:
# the plate is reached from below on via2, and metal 4 over a bottom plate is what the routing
# rule forbids.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe w 2 l 2
set unit [instance list celldef probe]
select cell probe
delete
load $unit -silent
box 286 -240 400 240
erase via3
erase metal4
box 154 -240 400 240
erase metal3
save $unit
load carray -silent
set capm_offset 146                     ;# capm centre of the generated cell at (-146, 0)

# GROUP PLACEMENT
# Units of each group in each row of the upper half, the centre row first. The lower half is
# the point mirror, so every group of two or more units has its centroid at the array centre.
# The end columns of rows 8 to 15 are spare dummies.
set upper_rows {
    12 {3 1 4 1 12 16}
    13 {5 2 6 2 7 4 8 4 9 8}
    14 {10 8 11 12}
    15 {11 4 13 8 14 8}
    16 {16 8 15 8 14 3 13 3}
    17 {16 8 15 8 14 3 13 3}
    18 {16 8 15 8 14 3 13 3}
    19 {16 8 15 8 14 3 13 3}
    20 {16 8 15 8 14 3 13 3}
    21 {16 8 15 8 14 3 13 3}
    22 {16 8 15 8 14 3 13 3}
    23 {16 8 15 8 14 3 13 3}
}
set spare_rows {8 9 10 11 12 13 14 15}

# Groups interleaved along a row: each place goes to the group furthest behind its share.
proc spread {counts places} {
    set order {}
    set placed [dict create]
    foreach {group count} $counts { dict set placed $group 0 }
    for {set k 0} {$k < $places} {incr k} {
        set best ""
        set lag -1e9
        foreach {group count} $counts {
            set behind [expr {double($count) * ($k + 1) / $places - [dict get $placed $group]}]
            if {$behind > $lag + 1e-9} { set best $group; set lag $behind }
        }
        dict incr placed $best
        lappend order $best
    }
    return $order
}

set group_at [dict create]              ;# {c r} -> bottom-plate index

# centre: the two C1 units on one diagonal, the halves of C2 on the other
dict set group_at {10 12} 0
dict set group_at {11 11} 0
dict set group_at {11 12} 1
dict set group_at {10 11} 2

foreach {r counts} $upper_rows {
    set free {}
    for {set c 0} {$c < $columns} {incr c} {
        if {[dict exists $group_at [list $c $r]]} continue
        if {$r in $spare_rows && ($c == 0 || $c == $columns - 1)} continue
        lappend free $c
    }
    set total 0
    foreach {group count} $counts { incr total $count }
    if {$total != [llength $free]} { error "row $r: $total units for [llength $free] places" }
    # Each row starts its pattern further along, so no column holds a single group.
    set order [spread $counts $total]
    set shift [expr {$r * 5 % $total}]
    set order [concat [lrange $order $shift end] [lrange $order 0 [expr {$shift - 1}]]]
    foreach c $free group $order {
        dict set group_at [list $c $r] $group
        dict set group_at [list [expr {$columns - 1 - $c}] [expr {$rows - 1 - $r}]] $group
    }
}

set units [dict create]
dict for {position group} $group_at { dict incr units $group }
set summary {}
for {set group 16} {$group >= 0} {incr group -1} { lappend summary bp$group=[dict get $units $group] }
puts "carray units: $summary"
if {[dict size $group_at] != 512} { error "[dict size $group_at] active units" }

# Dummies: the spare places and a ring around the grid, both plates on vss
set y_low [expr {-$pitch_y - $ring_gap}]
set y_high [expr {$rows * $pitch_y + $ring_gap}]
set dummies {}
foreach r $spare_rows {
    lappend dummies [list 0 [expr {$r * $pitch_y}]]
    lappend dummies [list [expr {($columns - 1) * $pitch_x}] [expr {$r * $pitch_y}]]
}
for {set c -1} {$c <= $columns} {incr c} {
    lappend dummies [list [expr {$c * $pitch_x}] $y_low]
    lappend dummies [list [expr {$c * $pitch_x}] $y_high]
}
for {set r 0} {$r < $rows} {incr r} {
    lappend dummies [list [expr {-$pitch_x}] [expr {$r * $pitch_y}]]
    lappend dummies [list [expr {$columns * $pitch_x}] [expr {$r * $pitch_y}]]
}

# UNITS
dict for {position group} $group_at {
    lassign $position c r
    box 0 0 0 0
    getcell $unit child 0 0 parent [expr {$c * $pitch_x + $capm_offset}] [expr {$r * $pitch_y}]
    identify c${group}_${c}_$r
}
set k 0
foreach dummy $dummies {
    lassign $dummy x y
    box 0 0 0 0
    getcell $unit child 0 0 parent [expr {$x + $capm_offset}] $y
    identify dummy_$k
    incr k
}

# BOTTOM-PLATE TRACKS
# Each row has a metal 1 track under its plates for every group in it, and all tracks leave
# to the left. Each unit's via2 sits on its plate beside the capm, and via1 beside it drops to
# its group's track. A metal 2 sheet on vss covers the tracks of each row, with a hole at each
# unit's landing: between the plates a track would otherwise see the neighbouring top plates.
set ring_left [expr {-$pitch_x + $plate_left}]
proc collector_x {group} {
    return [expr {$::ring_left - 160 - (16 - $group) * $::collector_pitch}]
}

set track_y [dict create]               ;# {r group} -> y
set track_end [dict create]             ;# {r group} -> rightmost via x
dict for {position group} $group_at {
    lassign $position c r
    set x [expr {$c * $pitch_x + $via_x}]
    if {![dict exists $track_end [list $r $group]] || [dict get $track_end [list $r $group]] < $x} {
        dict set track_end [list $r $group] $x
    }
}
for {set r 0} {$r < $rows} {incr r} {
    set present {}
    dict for {key x} $track_end {
        if {[lindex $key 0] == $r} { lappend present [lindex $key 1] }
    }
    set present [lsort -integer -decreasing $present]
    if {[llength $present] > [llength $slots]} { error "row $r needs [llength $present] tracks" }
    foreach group $present slot [lrange $slots 0 [expr {[llength $present] - 1}]] {
        dict set track_y [list $r $group] [expr {$r * $pitch_y + $slot}]
    }
}

# landing of each unit's vias
set landing [dict create]
dict for {position group} $group_at {
    lassign $position c r
    dict set landing $position [dict get $track_y [list $r $group]]
}

# vss sheets, tied to the left ring
set sheet_right [expr {($columns - 1) * $pitch_x + $plate_right + 20}]
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch_y}]
    paint_box metal2 [expr {$ring_left + 40}] [expr {$y - 220}] $sheet_right [expr {$y + 220}]
}
dict for {position group} $group_at {
    lassign $position c r
    set x [expr {$c * $pitch_x}]
    set y [dict get $landing $position]
    set y1 [expr {$y - 60}]
    set y2 [expr {$y + 60}]
    # a hole near the sheet's edge opens it, so that no sliver remains
    if {$y1 < $r * $pitch_y - 192} { set y1 [expr {$r * $pitch_y - 240}] }
    if {$y2 > $r * $pitch_y + 192} { set y2 [expr {$r * $pitch_y + 240}] }
    box [expr {$x + $via_x - 132}] $y1 [expr {$x + $via_x + 68}] $y2
    erase metal2
}
for {set r 0} {$r < $rows} {incr r} {
    via2_at [expr {-$pitch_x + $via_x}] [expr {$r * $pitch_y}]
}

dict for {key y} $track_y {
    lassign $key r group
    set x1 [expr {[collector_x $group] - 32}]
    set x2 [expr {[dict get $track_end $key] - 40}]
    paint_box metal1 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
    via1_at [collector_x $group] $y
}

dict for {position group} $group_at {
    lassign $position c r
    set x [expr {$c * $pitch_x + $via_x}]
    set y [dict get $landing $position]
    via2_at $x $y
    via1_at [expr {$x - 72}] $y
    paint_box metal2 [expr {$x - 104}] [expr {$y - 32}] $x [expr {$y + 32}]
}

# Collectors on metal 2 outside the ring, down to the ports below the array
set port_y [expr {$y_low - $plate_half - 200}]
for {set group 16} {$group >= 0} {incr group -1} {
    set top $port_y
    dict for {key y} $track_y {
        if {[lindex $key 1] == $group} { set top [expr {max($top, $y)}] }
    }
    set x [collector_x $group]
    paint_box metal2 [expr {$x - 20}] $port_y [expr {$x + 20}] $top
}

# VSS SHIELD
# The ring's plates, the spare places and the bands that carry the top-plate buses are one
# metal 3 piece, kept clear of every active capm by the unrelated-metal-3 spacing.
set right_edge [expr {$columns * $pitch_x + $plate_right}]
set band_right [expr {$right_edge + 260}]
set top_edge [expr {$y_high + $plate_half + 200}]
set inner_low [expr {-200 - $mim_keepout}]
set inner_high [expr {($rows - 1) * $pitch_y + 200 + $mim_keepout}]
paint_box metal3 $ring_left [expr {$y_low - $plate_half}] [expr {-$pitch_x + $plate_right}] [expr {$y_high + $plate_half}]
paint_box metal3 [expr {$columns * $pitch_x + $plate_left}] [expr {$y_low - $plate_half}] $band_right $top_edge
paint_box metal3 $ring_left [expr {$y_low - $plate_half}] $band_right $inner_low
paint_box metal3 $ring_left $inner_high $band_right [expr {$y_high + $plate_half}]
set spare_low [expr {[lindex $spare_rows 0] * $pitch_y - $plate_half}]
set spare_high [expr {[lindex $spare_rows end] * $pitch_y + $plate_half}]
paint_box metal3 $ring_left $spare_low $plate_right $spare_high
paint_box metal3 [expr {($columns - 1) * $pitch_x + $plate_left}] $spare_low $right_edge $spare_high

# SUBSTRATE TAP
# A tap under the lower band ties the substrate to vss. Untied, the extracted substrate is a
# floating node that couples the top plate to every bottom-plate net in series.
set tap_y [expr {$inner_low - 106 - 60}]
set tap_x2 [expr {($columns - 1) * $pitch_x}]
paint_box psubdiff 0 $tap_y $tap_x2 [expr {$tap_y + 120}]
paint_box psubdiffcont 40 [expr {$tap_y + 43}] [expr {$tap_x2 - 40}] [expr {$tap_y + 77}]
paint_box locali 20 [expr {$tap_y + 27}] [expr {$tap_x2 - 20}] [expr {$tap_y + 93}]
for {set x 100} {$x < $tap_x2 - 300} {set x [expr {$x + 2 * $pitch_x}]} {
    set y [expr {$tap_y + 60}]
    paint_square mcon $x $y 34
    paint_box metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 132}] [expr {$y + 32}]
    via1_at [expr {$x + 100}] $y
    paint_box metal2 [expr {$x + 68}] [expr {$y - 32}] [expr {$x + 240}] [expr {$y + 32}]
    via2_at [expr {$x + 200}] $y
}

# Each dummy's capm to its own plate through metal 4 and via3 beside the capm
foreach dummy $dummies {
    lassign $dummy x y
    paint_box metal4 [expr {$x + 150}] [expr {$y - 40}] [expr {$x + $via_x + 40}] [expr {$y + 40}]
    via3_at [expr {$x + $via_x}] $y
}

# TOP-PLATE GRID
# Metal 4 strips run up the columns over the capm and cross the row gaps, where nothing lies
# under them. They join two buses over the vss bands, and a riser over the right band
# joins the buses and leaves the cell at the top.
set bus_low [expr {$inner_low - 26 - $bus_half}]
set bus_high [expr {$inner_high + 26 + $bus_half}]
set riser_x [expr {$right_edge + 140}]
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch_x}]
    set spans [list [list $bus_low $bus_high]]
    if {$c == 0 || $c == $columns - 1} {
        set spans [list [list $bus_low [expr {([lindex $spare_rows 0] - 1) * $pitch_y}]] \
            [list [expr {([lindex $spare_rows end] + 1) * $pitch_y}] $bus_high]]
    }
    foreach span $spans {
        lassign $span y1 y2
        paint_box metal4 [expr {$x - $strip_half}] $y1 [expr {$x + $strip_half}] $y2
    }
}
foreach y [list $bus_low $bus_high] {
    paint_box metal4 [expr {-$strip_half}] [expr {$y - $bus_half}] [expr {$riser_x + $bus_half}] [expr {$y + $bus_half}]
}
paint_box metal4 [expr {$riser_x - $bus_half}] [expr {$bus_low - $bus_half}] [expr {$riser_x + $bus_half}] $top_edge

# LABELS
label_at top metal4 $riser_x [expr {$top_edge - 40}]
for {set group 16} {$group >= 0} {incr group -1} {
    label_at bp$group metal2 [collector_x $group] [expr {$port_y + 40}]
}
label_at vss metal3 [expr {-$pitch_x}] [expr {$y_low - 120}]

# OUTPUT
close_cell carray ../carray.gds
