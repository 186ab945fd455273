set root [pwd]
source $root/layout/geometry.tcl
source $root/layout/devices.tcl
open_cell drivers build/layout/drivers

# SIZES
# Internal units, 200 per um. Both tiles share the row's height, taps, wells and rails.
set bp_width 1080                       ;# bpdrv tile
set height 4950
set feed 400                            ;# rail ends beyond the last tile

# LEVELS
# Logic pfets below the well edge, logic nfets above it; a substrate tap between the logic
# and the nfet stack, so that the stack's nfets reach a tap without crossing a well.
set well_edge 780
set vdd_tap 170                         ;# tap strips, 0.6 um tall from these
set vss_tap 1110
set top_tap 4729
set logic_well {120 780}
set output_well {2775 4909}
set stack_base 1350                     ;# bottom of the outne strips
set vdd_y [expr {$vdd_tap + 60}]
set vss_y [expr {$vss_tap + 60}]
set top_vdd_y [expr {$top_tap + 60}]
set pin_y [expr {$well_edge + 8}]       ;# joined gate contacts of a logic column

# Metal 4 rails, bottom and top edge.
# The references are fed at both ends of the row, so the MSB drivers (groups 16 and 15) sit
# at the ends. The drop is taken to the far edge of group 15's tile (2 um of feed and two
# tiles, 12.8 um) with both C9 halves on one rail at once and the fastest driver time
# constant of the cdac bench, 0.5 ns: peak 2 x 1.2 pF x 1 V / 0.5 ns = 4.8 mA. Metal 4 is
# 56 mohm/sq at the high corner (47 typical). VREFN 4.3 um wide: 3.0 squares, 0.17 ohm,
# 0.80 mV; VREFP 4.8 um wide: 2.7 squares, 0.15 ohm, 0.72 mV. At 1 ns both halve.
set rails {
    den   0    100
    vdd   160  300
    vss   1100 1240
    vcm   1300 1770
    vrefn 1850 2710
    vrefp 2790 3750
    vdd   4670 4930
}

# DEVICE CELLS
foreach {name type width} {
    n042 n 0.42  n084 n 0.84  n2 n 2  n3 n 3
    p084 p 0.84  p126 p 1.26  p168 p 1.68  p4 p 4
} {
    set $name [transistor $type $width 0]
}

# DRAWING HELPERS
# A rectangle of a cell placed at x y, upright or upside down
proc moved {rect x y flipped} {
    lassign $rect a b c d
    if {$flipped} {
        return [list [expr {$x + $a}] [expr {$y - $d}] [expr {$x + $c}] [expr {$y - $b}]]
    }
    return [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
}

proc place {cell x y flipped} {
    box 0 0 0 0
    if {$flipped} {
        getcell [dict get $cell name] v child 0 0 parent $x $y
    } else {
        getcell [dict get $cell name] child 0 0 parent $x $y
    }
    set strips {}
    foreach strip [dict get $cell strips] { lappend strips [moved $strip $x $y $flipped] }
    return [dict create strips $strips gate [moved [dict get $cell gate] $x $y $flipped]]
}

proc strip_top {cell} { return [lindex [dict get $cell strips] 0 3] }
proc strip_bottom {cell} { return [lindex [dict get $cell strips] 0 1] }

# Upright with its strips ending at top or starting at bottom, or upside down with its
# strips starting at bottom
proc place_below {cell x top} { return [place $cell $x [expr {$top - [strip_top $cell]}] 0] }
proc place_up {cell x bottom} { return [place $cell $x [expr {$bottom - [strip_bottom $cell]}] 0] }
proc place_flipped {cell x bottom} { return [place $cell $x [expr {$bottom + [strip_top $cell]}] 1] }

proc strip {device side} { return [lindex [dict get $device strips] $side] }
proc strip_x {strip} { return [expr {([lindex $strip 0] + [lindex $strip 2]) / 2}] }

# via1 with landings 0.26 um across and 0.32 um along the strip or bar that it sits on
proc via1_v {x y} {
    paint_box metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    paint_box metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    paint_square via1 $x $y 52
}

proc via1_h {x y} {
    paint_box metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    paint_box metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    paint_square via1 $x $y 52
}

# metal 2 up to a metal 4 rail; the metal 3 landing is grown to its minimum area
proc up_to_m4 {x y} {
    via2_at $x $y
    paint_box metal3 [expr {$x - 40}] [expr {$y - 64}] [expr {$x + 40}] [expr {$y + 64}]
    via3_at $x $y
}

# metal 2 or metal 3 wire 0.2 um wide between two points on one line
proc wire {layer x1 y1 x2 y2} {
    paint_box $layer [expr {min($x1, $x2) - 20}] [expr {min($y1, $y2) - 20}] \
        [expr {max($x1, $x2) + 20}] [expr {max($y1, $y2) + 20}]
}

# A strip stretched on metal 1 to y
proc stretch {strip y} {
    lassign $strip a b c d
    paint_box metal1 $a [expr {min($b, $y)}] $c [expr {max($d, $y)}]
}

# Tap strip 0.6 um tall from y, the cell's whole width, so that tiles join it by abutment
proc tap_strip {kind x1 x2 y} {
    paint_box ${kind}diff $x1 $y $x2 [expr {$y + 120}]
    paint_box ${kind}diffcont [expr {$x1 + 40}] [expr {$y + 43}] [expr {$x2 - 40}] [expr {$y + 77}]
    paint_box locali [expr {$x1 + 20}] [expr {$y + 27}] [expr {$x2 - 20}] [expr {$y + 93}]
    paint_box metal1 $x1 [expr {$y + 28}] $x2 [expr {$y + 92}]
    for {set x [expr {$x1 + 100}]} {$x < $x2 - 60} {incr x 200} {
        paint_square mcon $x [expr {$y + 60}] 34
    }
}

# ROW FRAME
# Taps and wells common to both tiles
proc frame {width} {
    global vdd_tap vss_tap top_tap logic_well output_well
    tap_strip nsub 0 $width $vdd_tap
    tap_strip psub 0 $width $vss_tap
    tap_strip nsub 0 $width $top_tap
    paint_box nwell 0 [lindex $logic_well 0] $width [lindex $logic_well 1]
    paint_box nwell 0 [lindex $output_well 0] $width [lindex $output_well 1]
}

# LOGIC COLUMNS
# A pfet upright below the well edge and an nfet upside down above it, their gate contacts
# apart by the contact spacing and joined on metal 1 and poly.
proc logic_column {x ncell pcell} {
    global well_edge
    set p [place_below $pcell $x [expr {$well_edge - 100}]]
    set n [place_flipped $ncell $x [expr {$well_edge + 108}]]
    paint_box metal1 [expr {$x - 29}] [expr {$well_edge - 59}] [expr {$x + 29}] [expr {$well_edge + 76}]
    paint_box poly [expr {$x - 33}] [expr {$well_edge - 10}] [expr {$x + 33}] [expr {$well_edge + 27}]
    return [list $n $p]
}

# Drain strips of a column joined around the gate contacts, on side -1 (left) or 1 (right)
proc jog {x side} {
    global well_edge
    set a [expr {$x + $side * 57}]
    set b [expr {$x + $side * 103}]
    paint_box metal1 [expr {min($a, $b)}] [expr {$well_edge - 140}] [expr {max($a, $b)}] [expr {$well_edge + 148}]
}

# Sources stretched to their taps, by strip index or "" for none
proc to_taps {pair nside pside} {
    global vss_y vdd_y
    lassign $pair n p
    if {$nside ne ""} { stretch [strip $n $nside] $vss_y }
    if {$pside ne ""} { stretch [strip $p $pside] $vdd_y }
}

# BPDRV TILE
# Logic at the bottom, then the nfet stack (outne upside down under outnd), the shared inb
# gates, and the pfet stack (outpd upside down under outpe). The stacks' middle nodes join
# strip to strip; out leaves on metal 2 at the left edge.
load bpdrv -silent
frame $bp_width

# logic: be2 (enb to enbuf), be1 (en to enb), bin (in to inb)
set be2 [logic_column 200 $n084 $p168]
set be1 [logic_column 400 $n042 $p084]
set bin [logic_column 600 $n042 $p084]
jog 200 -1
jog 400 -1
jog 600 1
to_taps $be2 1 1
to_taps $be1 1 1
to_taps $bin 0 0
paint_box metal1 200 [expr {$pin_y - 30}] 343 [expr {$pin_y + 30}]

# output stacks
# Each finger's middle node joins its partner's strip to strip, and a metal 2 bar joins the
# fingers, as in the schematic's multi-finger devices.
set base $stack_base
set outne {}; set outnd {}; set outpd {}; set outpe {}
foreach x {200 400} {
    lappend outne [place_flipped $n3 $x $base]
    lappend outnd [place_below $n3 $x [expr {$base + 1298}]]
}
foreach x {200 400 600 800} {
    lappend outpd [place_flipped $p4 $x [expr {$base + 1525}]]
    lappend outpe [place_up $p4 $x [expr {$base + 2423}]]
}
foreach lower $outne upper $outnd {
    lassign [strip $lower 1] a b c d
    paint_box metal1 $a $d $c [lindex [strip $upper 1] 1]
}
foreach lower $outpd upper $outpe {
    lassign [strip $lower 0] a b c d
    paint_box metal1 $a $d $c [lindex [strip $upper 0] 1]
}
foreach x {244 444} { via1_v $x [expr {$base + 649}] }
paint_box metal2 218 [expr {$base + 617}] 470 [expr {$base + 681}]
foreach x {156 356 556 756} { via1_v $x [expr {$base + 2374}] }
paint_box metal2 130 [expr {$base + 2342}] 782 [expr {$base + 2406}]
set enbuf_y [expr {$base - 55}]         ;# gate bars
set inb_y [expr {$base + 1461}]
set enb_y [expr {$base + 3287}]

# enbuf: be2's drain to the outne gates
set y [expr {[lindex [strip [lindex $be2 0] 0] 3] - 32}]
via1_v 156 $y
paint_box metal2 80 [expr {$y - 32}] 182 [expr {$y + 32}]
wire metal2 100 $y 100 $enbuf_y
via1_h 100 $enbuf_y
paint_box metal1 68 [expr {$enbuf_y - 23}] 429 [expr {$enbuf_y + 23}]

# enb: be1's drain up the right edge to the outpe gates
set y [expr {[lindex [strip [lindex $be1 1] 0] 1] + 32}]
via1_v 356 $y
paint_box metal2 330 [expr {$y - 32}] 950 [expr {$y + 32}]
wire metal2 930 $y 930 $enb_y
via1_h 930 $enb_y
paint_box metal1 171 [expr {$enb_y - 23}] 962 [expr {$enb_y + 23}]

# inb: bin's drain to the gates of outnd and outpd
set y [expr {[lindex [strip [lindex $bin 1] 1] 3] - 32}]
via1_v 644 $y
paint_box metal2 618 [expr {$y - 32}] 800 [expr {$y + 32}]
wire metal2 780 $y 780 $inb_y
via1_h 780 $inb_y
paint_box metal1 171 [expr {$inb_y - 23}] 829 [expr {$inb_y + 23}]
paint_box metal1 171 [expr {$base + 1330}] 429 [expr {$inb_y + 23}]

# in: down to the bottom edge on metal 3, under the logic's metal 2
via1_v 600 $pin_y
via2_at 600 $pin_y
paint_box metal3 570 0 630 [expr {$pin_y + 40}]

# en: down to den
via1_v 400 $pin_y
via2_at 400 $pin_y
paint_box metal3 370 50 430 [expr {$pin_y + 40}]
via3_at 400 50

# out
foreach y [list [expr {$base + 150}] [expr {$base + 450}]] {
    foreach device $outne { via1_v [strip_x [strip $device 0]] $y }
    paint_box metal2 22 [expr {$y - 32}] 382 [expr {$y + 32}]
}
foreach dy {2500 2700 2900 3100} {
    set y [expr {$base + $dy}]
    foreach device $outpe { via1_v [strip_x [strip $device 1]] $y }
    paint_box metal2 22 [expr {$y - 32}] 870 [expr {$y + 32}]
}
paint_box metal2 22 [expr {$base + 118}] 74 $height

# references
foreach dy {800 1000 1200} {
    set y [expr {$base + $dy}]
    foreach device $outnd { via1_v [strip_x [strip $device 0]] $y }
    paint_box metal2 130 [expr {$y - 32}] 382 [expr {$y + 32}]
    up_to_m4 256 $y
}
foreach dy {1600 1800 2000 2200} {
    set y [expr {$base + $dy}]
    foreach device $outpd { via1_v [strip_x [strip $device 1]] $y }
    paint_box metal2 218 [expr {$y - 32}] 870 [expr {$y + 32}]
    foreach x {344 544 744} { up_to_m4 $x $y }
}

# supplies: taps to their rails; the right edge joins both vdd rails and taps
foreach x {200 800} {
    via1_at $x $vdd_y
    up_to_m4 $x $vdd_y
}
foreach x {300 600} {
    via1_at $x $vss_y
    up_to_m4 $x $vss_y
    via1_at $x $top_vdd_y
    up_to_m4 $x $top_vdd_y
}
foreach y [list $vdd_y $top_vdd_y] {
    via1_at 1020 $y
    up_to_m4 1020 $y
}
paint_box metal3 990 $vdd_y 1050 $top_vdd_y
save bpdrv

# C1DRV TILE
# Output devices on the left, as transmission gate and inverter columns between the stacks'
# rows; the logic in inverter columns on the right. Logic nets rise on metal 3 from each
# column to metal 2 tracks above the substrate tap, and the output gates come down to them.
set c1_out {400 800 1200}
set c1_logic 1700
set c1_pitch 280
# name, nfet, pfet, gate, right side (drains joined, n or p drain alone), and its net
set c1_columns {
    bu1 n042 p084 up    jog upb
    bu2 n042 p084 upb   jog upbuf
    gb  n084 p084 upbuf p   gp
    ga  n084 p084 enbuf jog gp
    be1 n042 p084 en    jog enb
    be2 n042 p084 enb   jog enbuf
    gc  n042 p084 enb   n   gn
    gd  n042 p084 dnb   jog gn
    bd1 n042 p084 dn    jog dnb
    bd2 n042 p084 dnb   jog dnbuf
    sa  n042 p126 enb   n   sel
    sb  n042 p126 upbuf n   sel
    sc  n042 p126 dnbuf jog sel
    bs  n042 p084 sel   jog selb
}
set c1_width [expr {$c1_logic + ([llength $c1_columns] / 6 - 1) * $c1_pitch + 140 + 200}]

load c1drv -silent
frame $c1_width

# output devices
lassign $c1_out o0 o1 o2
set n_top [expr {$base + 1298}]
set p_bottom [expr {$base + 1525}]
set tgn {}; set tgp {}
foreach x [list $o0 $o1] {
    lappend tgn [place_below $n2 $x $n_top]
    lappend tgp [place_up $p4 $x $p_bottom]
}
set outn [place_below $n042 $o2 $n_top]
set outp [place_up $p084 $o2 $p_bottom]
foreach x $c1_out {
    paint_box metal1 [expr {$x - 107}] [expr {$n_top - 40}] [expr {$x - 61}] [expr {$p_bottom + 40}]
}
foreach x [list $o0 $o1] {
    paint_box metal1 [expr {$x + 61}] [expr {$n_top - 40}] [expr {$x + 107}] [expr {$p_bottom + 40}]
}
set n_gate [expr {$n_top + 55}]
set p_gate [expr {[lindex [dict get [lindex $tgp 0] gate] 1] + 23}]
set outp_gate [expr {[lindex [dict get $outp gate] 1] + 23}]

# out: the left columns to the left edge, then up
set y [expr {$p_bottom + 62}]
foreach x [list $o0 $o1] { via1_v [expr {$x - 44}] $y }
via1_v [expr {$o2 - 84}] [expr {$n_top + 122}]
wire metal2 [expr {$o2 - 84}] [expr {$n_top + 122}] [expr {$o2 - 84}] $y
paint_box metal2 120 [expr {$y - 32}] [expr {$o2 - 64}] [expr {$y + 32}]
paint_box metal2 120 [expr {$y - 32}] 172 $height

# vcm: the right columns down to the rail
set y [expr {$n_top + 171}]
foreach x [list $o0 $o1] { via1_v [expr {$x + 87}] $y }
paint_box metal2 [expr {$o0 + 58}] [expr {$y - 32}] [expr {$o1 + 220}] [expr {$y + 32}]
via2_at [expr {$o1 + 200}] $y
paint_box metal3 [expr {$o1 + 170}] 1520 [expr {$o1 + 230}] $y
via3_at [expr {$o1 + 200}] 1520

# references
via1_v [expr {$o2 + 44}] [expr {$n_top - 42}]
up_to_m4 [expr {$o2 + 44}] [expr {$n_top - 42}]
via1_v [expr {$o2 + 44}] [expr {$p_bottom + 84}]
up_to_m4 [expr {$o2 + 44}] [expr {$p_bottom + 84}]

# output gates, each to a riser down to its track
set risers {}                           ;# net x y of the end away from the tracks
foreach x [list $o0 $o1] { via1_h $x $n_gate }
paint_box metal2 [expr {$o0 - 32}] [expr {$n_gate - 32}] [expr {$o1 + 32}] [expr {$n_gate + 32}]
lappend risers [list sel [expr {$o0 + 130}] $n_gate]
paint_box metal1 [expr {$o0 - 29}] [expr {$p_gate - 23}] [expr {$o1 + 29}] [expr {$p_gate + 23}]
via1_h [expr {$o0 + 270}] $p_gate
lappend risers [list selb [expr {$o0 + 270}] $p_gate]
paint_box metal1 [expr {$o2 - 29}] [expr {$n_gate - 23}] [expr {$o2 + 232}] [expr {$n_gate + 23}]
via1_h [expr {$o2 + 200}] $n_gate
lappend risers [list gn [expr {$o2 + 200}] $n_gate]
paint_box metal1 [expr {$o2 - 29}] [expr {$outp_gate - 23}] [expr {$o2 + 372}] [expr {$outp_gate + 23}]
via1_h [expr {$o2 + 340}] $outp_gate
lappend risers [list gp [expr {$o2 + 340}] $outp_gate]
foreach riser $risers {
    lassign $riser net x y
    via2_at $x $y
}

# logic columns
set x $c1_logic
set placed [dict create]
foreach {name ncell pcell gate side drain} $c1_columns {
    set pair [logic_column $x [set $ncell] [set $pcell]]
    dict set placed $name [list $x $pair]
    switch $side {
        jog { jog $x 1 }
        n { paint_box metal1 [expr {$x + 57}] [expr {$pin_y - 32}] [expr {$x + 103}] [expr {$well_edge + 148}] }
        p { paint_box metal1 [expr {$x + 57}] [expr {$well_edge - 140}] [expr {$x + 103}] [expr {$pin_y + 32}] }
    }
    paint_box metal1 [expr {$x + 57}] [expr {$pin_y - 32}] [expr {$x + 166}] [expr {$pin_y + 32}]
    via1_v [expr {$x + 140}] $pin_y
    via2_at [expr {$x + 140}] $pin_y
    lappend risers [list $drain [expr {$x + 140}] $pin_y]
    via1_v $x $pin_y
    via2_at $x $pin_y
    switch $gate {
        up - dn {
            paint_box metal3 [expr {$x - 30}] 0 [expr {$x + 30}] [expr {$pin_y + 40}]
            dict set placed $gate $x
        }
        en {
            paint_box metal3 [expr {$x - 30}] 50 [expr {$x + 30}] [expr {$pin_y + 40}]
            via3_at $x 50
        }
        default {
            lappend risers [list $gate $x $pin_y]
        }
    }
    incr x $c1_pitch
}

# sources to their taps; the series nodes strip to strip
foreach name {bu1 bu2 gb be1 be2 gc gd bd1 bd2 sa sb sc bs} { to_taps [lindex [dict get $placed $name] 1] 0 {} }
foreach name {bu1 bu2 gb ga be1 be2 gc bd1 bd2 sa bs} { to_taps [lindex [dict get $placed $name] 1] {} 0 }
foreach {left right row y1 y2} {gb ga 0 940 990  gc gd 1 560 610  sa sb 1 560 610  sb sc 1 560 610} {
    set a [lindex [dict get $placed $left] 1 $row]
    set b [lindex [dict get $placed $right] 1 $row]
    paint_box metal1 [lindex [strip $a 1] 0] $y1 [lindex [strip $b 0] 2] $y2
}

# Tracks on metal 2 above the substrate tap, packed from the left: one per net span
set spans [dict create]
foreach riser $risers {
    lassign $riser net x
    dict lappend spans $net $x
}
set entries {}
dict for {net xs} $spans {
    lappend entries [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set track_pitch 120
set track_base 1320
set ends {}
set track_of [dict create]
foreach entry [lsort -integer -index 1 $entries] {
    lassign $entry net x1 x2
    set k 0
    while {$k < [llength $ends] && [lindex $ends $k] > $x1 - 140} { incr k }
    if {$k == [llength $ends]} { lappend ends $x2 } else { lset ends $k $x2 }
    set y [expr {$track_base + $k * $track_pitch}]
    dict set track_of $net $y
    paint_box metal2 [expr {$x1 - 40}] [expr {$y - 32}] [expr {$x2 + 40}] [expr {$y + 32}]
}
if {[llength $ends] > 9} { error "c1drv needs [llength $ends] tracks" }
foreach riser $risers {
    lassign $riser net x y
    set ty [dict get $track_of $net]
    paint_box metal3 [expr {$x - 30}] [expr {min($y, $ty)}] [expr {$x + 30}] [expr {max($y, $ty)}]
    via2_at $x $ty
}
set c1_up [dict get $placed up]
set c1_dn [dict get $placed dn]
save c1drv

# ROW
# P side from the left end: groups 16 to 1, then C1. The N side is its mirror image about the
# centre, so each side's outputs rise under its own array.
load drivers -silent
set centre [expr {$feed + 16 * $bp_width + $c1_width}]
proc mirror {x} { return [expr {2 * $::centre - $x}] }

# bpdrv tiles from the P side's end: input and output of each side
set tiles {
    pa9 bpp16 na9 bpn16
    pb9 bpp15 nb9 bpn15
    pa8 bpp14 na8 bpn14
    pb8 bpp13 nb8 bpn13
    pa7 bpp12 na7 bpn12
    pb7 bpp11 nb7 bpn11
    pa6 bpp10 na6 bpn10
    pb6 bpp9  nb6 bpn9
    pa5 bpp8  na5 bpn8
    pb5 bpp7  nb5 bpn7
    pa4 bpp6  na4 bpn6
    pb4 bpp5  nb4 bpn5
    pa3 bpp4  na3 bpn4
    pb3 bpp3  nb3 bpn3
    pa2 bpp2  na2 bpn2
    pb2 bpp1  nb2 bpn1
}
set inputs {}                           ;# port x
set outputs {}
set x $feed
foreach {in_p out_p in_n out_n} $tiles {
    box 0 0 0 0
    getcell bpdrv child 0 0 parent $x 0
    identify drv_$in_p
    box 0 0 0 0
    getcell bpdrv h child 0 0 parent [mirror $x] 0
    identify drv_$in_n
    lappend inputs $in_p [expr {$x + 600}] $in_n [mirror [expr {$x + 600}]]
    lappend outputs $out_p [expr {$x + 48}] $out_n [mirror [expr {$x + 48}]]
    incr x $bp_width
}
set x [expr {$feed + 16 * $bp_width}]
box 0 0 0 0
getcell c1drv child 0 0 parent $x 0
identify c1p
box 0 0 0 0
getcell c1drv h child 0 0 parent [mirror $x] 0
identify c1n
lappend inputs p1u [expr {$x + $c1_up}] p1d [expr {$x + $c1_dn}]
lappend outputs bpp0 [expr {$x + 146}] bpn0 [mirror [expr {$x + 146}]]

# The N side's C1 driver is held at VCM: its up and dn inputs rise to the substrate tap.
foreach pin [list $c1_up $c1_dn] {
    set tie [mirror [expr {$x + $pin}]]
    paint_box metal3 [expr {$tie - 30}] $pin_y [expr {$tie + 30}] $vss_y
    via2_at $tie $vss_y
    via1_at $tie $vss_y
}

# RAILS
# The wells reach past the end tiles to enclose their taps.
set row_end [expr {2 * $centre}]
foreach {net y1 y2} $rails {
    paint_box metal4 0 $y1 $row_end $y2
}
foreach well [list $logic_well $output_well] {
    paint_box nwell [expr {$feed - 60}] [lindex $well 0] [expr {$row_end - $feed + 60}] [lindex $well 1]
}

# LABELS
foreach {net y1 y2} $rails {
    label_at $net metal4 [expr {$feed / 2}] [expr {($y1 + $y2) / 2}]
}
foreach {net y1 y2} $rails {
    if {$net in {vrefp vrefn vcm}} {
        label_at $net metal4 [expr {$row_end - $feed / 2}] [expr {($y1 + $y2) / 2}]
    }
}
foreach {net x} $inputs { label_at $net metal3 $x 40 }
foreach {net x} $outputs { label_at $net metal2 $x [expr {$height - 40}] }

# OUTPUT
close_cell drivers ../drivers.gds
