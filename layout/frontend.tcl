set root [pwd]
source $root/layout/geometry.tcl
source $root/layout/devices.tcl
open_cell frontend build/layout

# SIZES
set boost_half {24 12}                  ;# bootsw CBA and CBB, w l in um
set top_cap {16 16}                     ;# topsw CB
set track_pitch 0.6
set gate_track_pitch 1.5
set track_width 0.32
set column_pitch 1.0
set switch_pitch 1.2
set aux_gap 1.5
set cap_gap 2.0

# SWITCH SEGMENTS
# index, total width, fingers, P strap, N strap; largest first, so they sit at the centre
set segments {
    {16 8    4 bpp16 bpn16}
    {15 8    4 bpp15 bpn15}
    {14 4    2 bpp14 bpn14}
    {13 4    2 bpp13 bpn13}
    {12 2    2 bpp12 bpn12}
    {11 2    2 bpp11 bpn11}
    {10 1    2 bpp10 bpn10}
    {9  1    2 bpp9  bpn9}
    {8  0.84 2 bpp8  bpn8}
    {7  0.84 2 bpp7  bpn7}
    {6  0.84 2 bpp6  bpn6}
    {5  0.84 2 bpp5  bpn5}
    {4  0.84 2 bpp4  bpn4}
    {3  0.84 2 bpp3  bpn3}
    {2  0.84 2 bpp2  bpn2}
    {1  0.84 2 bpp1  bpn1}
    {0  0.84 2 bpp0  bpn0}
}

# AUXILIARY DEVICES
# name, type, total width, fingers, first diffusion, gate, second diffusion, body;
# outermost first
set boost_devices {
    {MB1   n 1 1 smpx smp  vss  vss}
    {MB2   p 2 1 smpx smp  vdd  vdd}
    {MB3   n 2 1 smpy smpx vss  vss}
    {MB4   p 4 1 smpy smpx vdd  vdd}
    {MPG   p 1 1 pg   smpy vdd  vdd}
    {MKICK n 1 1 pg   smpy cb   vss}
    {MPGB  n 1 1 pg   g    cb   vss}
    {MOFF2 n 2 1 goff smpx vss  vss}
    {MOFF1 n 2 1 g    vdd  goff vss}
    {MCB   n 2 1 cb   smpx vss  vss}
    {MCT   p 2 1 ct   g    vdd  ct}
    {MTOP  p 4 2 g    pg   ct   ct}
    {MIN   n 4 2 vin  g    cb   vss}
}
set top_left {
    {MB1   n 1 1 smpx smp  vss  vss}
    {MB2   p 2 1 smpx smp  vdd  vdd}
    {MB3   n 1 1 smpy smpx vss  vss}
    {MB4   p 2 1 smpy smpx vdd  vdd}
    {MPG   p 1 1 pg   smpy vdd  vdd}
    {MKICK n 1 1 pg   smpy cb   vss}
    {MPGB  n 1 1 pg   g    cb   vss}
}
set top_right {
    {MIN   n 2 1 vin  g    cb   vss}
    {MTOP  p 2 1 g    pg   ct   ct}
    {MCT   p 1 1 ct   g    vdd  ct}
    {MCB   n 1 1 cb   smpx vss  vss}
    {MOFF1 n 2 1 g    vdd  goff vss}
    {MOFF2 n 2 1 goff smpx vss  vss}
}
set top_switch {10 5}                   ;# MSP and MSN, total width and fingers

# Local nets of each switch, and the ports that they stand for
set boost_p {smp smpb vin vinp vdd vdd vss vss}
set boost_n {smp smpb vin vinn vdd vdd vss vss}
set top_ports {smp smpt vin vcm vdd vdd vss vss}

# PLACEMENT RECORDS
# Each placed device: row, instance, cell, x of the cell origin, mirrored, and the nets of
# its first strip, second strip, gate and body
set placed {}
set pins [dict create]                  ;# channel -> list of {net x}

# cells packed from left to right starting at x
proc pack {row_name entries x gap guard below above} {
    global placed
    foreach entry $entries {
        lassign $entry instance type width mirrored nets
        set cell [transistor $type $width $guard]
        lassign [dict get $cell extent] ex1 ey1 ex2 ey2
        set x0 [expr {$mirrored ? $x + $ex2 : $x - $ex1}]
        lappend placed [list $row_name $instance $cell $x0 $mirrored $nets]
        lassign $nets first second gate body
        foreach strip [dict get $cell strips] net [list $first $second] {
            lassign $strip sx1 sy1 sx2 sy2
            add_pin $below $net [fx $x0 $mirrored [expr {($sx1 + $sx2) / 2}]]
        }
        lassign [dict get $cell gate] gx1 gy1 gx2 gy2
        add_pin $above $gate [fx $x0 $mirrored [expr {($gx1 + $gx2) / 2}]]
        if {[dict get $cell body] ne ""} {
            lassign [dict get $cell body] bx1 by1 bx2 by2
            add_pin $below $body [fx $x0 $mirrored [expr {($bx1 + $bx2) / 2}]]
        }
        set x [expr {$x + $ex2 - $ex1 + $gap}]
    }
}

# SWITCH ROW
# From the centre outwards: P and N halves of each segment side by side, largest first,
# the left half the mirror image of the right one.
set half {}
foreach segment $segments {
    lassign $segment index width fingers strap_p strap_n
    set finger [expr {double($width) / $fingers}]
    for {set k 0} {$k < $fingers / 2} {incr k} {
        lappend half [list xbootp.MS$index.$k $finger $strap_p vinp xbootp.g]
    }
    for {set k 0} {$k < $fingers / 2} {incr k} {
        lappend half [list xbootn.MS$index.$k $finger $strap_n vinn xbootn.g]
    }
}
lappend half [list dummy 0.42 vss vss vss]

set right {}
foreach item $half {
    lassign $item instance finger strap vin gate
    lappend right [list ${instance}b n $finger 0 [list $strap $vin $gate vss]]
}
set left {}
foreach item [lreverse $half] {
    lassign $item instance finger strap vin gate
    lappend left [list ${instance}a n $finger 1 [list $strap $vin $gate vss]]
}

# The switch row uses a fixed pitch, so both halves land on the same grid.
proc pack_switches {entries x} {
    global placed switch_pitch
    foreach entry $entries {
        lassign $entry instance type width mirrored nets
        set cell [transistor n $width 0]
        lappend placed [list switch $instance $cell $x $mirrored $nets]
        lassign $nets first second gate body
        foreach strip [dict get $cell strips] net [list $first $second] {
            lassign $strip sx1 sy1 sx2 sy2
            add_pin bottom $net [fx $x $mirrored [expr {($sx1 + $sx2) / 2}]]
        }
        lassign [dict get $cell gate] gx1 gy1 gx2 gy2
        add_pin gates $gate [fx $x $mirrored [expr {($gx1 + $gx2) / 2}]]
        set x [expr {$x + [i $switch_pitch]}]
    }
}
set count [llength $right]
pack_switches $right [i [expr {$switch_pitch / 2}]]
pack_switches $left [i [expr {-$switch_pitch / 2 - ($count - 1) * $switch_pitch}]]
set switch_edge [i [expr {$switch_pitch / 2 + ($count - 1) * $switch_pitch + 2.5}]]

# AUXILIARY ROW
# bootsw P on the left, topsw in the middle with its two switches mirrored about the centre,
# bootsw N on the right as the mirror image of P.
proc expand {devices prefix ports mirrored} {
    set entries {}
    foreach device $devices {
        lassign $device name type width fingers first gate second body
        set nets {}
        foreach net [list $first $second $gate $body] {
            if {[dict exists $ports $net]} {
                lappend nets [dict get $ports $net]
            } else {
                lappend nets $prefix.$net
            }
        }
        lassign $nets first second gate body
        for {set k 0} {$k < $fingers} {incr k} {
            lappend entries [list $prefix.$name.$k $type [expr {double($width) / $fingers}] \
                $mirrored [list $first $second $gate $body]]
        }
    }
    return $entries
}

# row widths
proc row_width {entries gap} {
    set x 0
    foreach entry $entries {
        lassign $entry instance type width
        lassign [dict get [transistor $type $width 1] extent] ex1 ey1 ex2 ey2
        set x [expr {$x + $ex2 - $ex1 + $gap}]
    }
    return [expr {$x - $gap}]
}

set gap [i $aux_gap]
lassign $top_switch width fingers
set msp {}
set msn {}
for {set k 0} {$k < $fingers} {incr k} {
    lappend msp [list xtop.MSP.$k n [expr {double($width) / $fingers}] 0 {vtp vcm xtop.g vss}]
    lappend msn [list xtop.MSN.$k n [expr {double($width) / $fingers}] 1 {vtn vcm xtop.g vss}]
}
set msn [lreverse $msn]
set top_l [expand $top_left xtop $top_ports 0]
set top_r [expand $top_right xtop $top_ports 0]
set side [expr {max([row_width $top_l $gap], [row_width $top_r $gap])}]
set inner [expr {[row_width $msp $gap] + $gap / 2}]
set boost_l [expand $boost_devices xbootp $boost_p 0]
set boost_r [lreverse [expand $boost_devices xbootn $boost_n 1]]
set boost_w [row_width $boost_l $gap]

set aux_edge [expr {$inner + $gap + $side + $gap + $boost_w}]
pack aux $boost_l [expr {-$aux_edge}] $gap 1 sd auxg
pack aux $top_l [expr {-$inner - $gap - $side}] $gap 1 sd auxg
pack aux $msp [expr {-$inner}] $gap 1 sd auxg
pack aux $msn [expr {$gap / 2}] $gap 1 sd auxg
pack aux $top_r [expr {$inner + $gap}] $gap 1 sd auxg
pack aux $boost_r [expr {$inner + $gap + $side + $gap}] $gap 1 sd auxg

# CAPACITOR ROW
# P N topsw N P, the right half mirrored, each cell's plates brought down to the channel:
# the bottom plate on metal 3, the top plate on metal 4 and then metal 3.
proc capacitor {w l} {
    global device_cells
    set key mim/$w/$l
    if {[dict exists $device_cells $key]} { return [dict get $device_cells $key] }
    lassign [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l] name layers
    set cell [dict create name $name plate [bounds [dict get $layers metal3]] \
        top [bounds [dict get $layers mimcapcontact]]]
    dict set device_cells $key $cell
    return $cell
}

set caps {}
set half_cap [capacitor {*}$boost_half]
set mid_cap [capacitor {*}$top_cap]
lassign [dict get $half_cap plate] hx1 hy1 hx2 hy2
lassign [dict get $mid_cap plate] mx1 my1 mx2 my2
set half_w [expr {$hx2 - $hx1}]
set cgap [i $cap_gap]
set x [expr {($mx2 - $mx1) / 2 + $cgap}]
lappend caps [list xtop.CB $mid_cap [expr {-($mx1 + $mx2) / 2}] 0 xtop.ct xtop.cb]
lappend caps [list xbootn.CBB $half_cap [expr {$x - $hx1}] 0 xbootn.ct xbootn.cb]
lappend caps [list xbootn.CBA $half_cap [expr {-$x + $hx1}] 1 xbootn.ct xbootn.cb]
set x [expr {$x + $half_w + $cgap}]
lappend caps [list xbootp.CBB $half_cap [expr {$x - $hx1}] 0 xbootp.ct xbootp.cb]
lappend caps [list xbootp.CBA $half_cap [expr {-$x + $hx1}] 1 xbootp.ct xbootp.cb]

# Plate pins a quarter in from each side of the cell, bottom plate on the left and top plate
# on the right before mirroring
foreach cap $caps {
    lassign $cap instance cell x0 mirrored top bottom
    lassign [dict get $cell plate] px1 py1 px2 py2
    set quarter [expr {($px2 - $px1) / 4}]
    add_pin cap $bottom [fx $x0 $mirrored [expr {$px1 + $quarter}]]
    add_pin cap $top [fx $x0 $mirrored [expr {$px2 - $quarter}]]
}

# CHANNELS
# bottom: bottom-plate straps and inputs; gates: boosted gates of the switch row;
# sd and auxg: the auxiliary row; cap: the capacitor plates.
set channels {bottom gates sd auxg cap}

# Every bottom-plate strap and both inputs run the full width of the switch row, so every
# strap of a P/N pair has the same length.
# The C1 straps settle to VCM through their driver's weak VCM gate, so each has empty tracks
# on both sides, and the P and N straps, which settle from opposite sides, sit apart.
set c1_gap 3                            ;# empty tracks beside each C1 strap
set bottom_order {vinp vinn vss}
foreach segment $segments {
    lassign $segment index width fingers strap_p strap_n
    if {$index == 0} {
        set spacer [lrepeat $c1_gap {}]
        lappend bottom_order {*}$spacer $strap_p {*}$spacer $strap_n
    } else {
        lappend bottom_order $strap_p $strap_n
    }
}

# Columns join the tracks of a net in different channels. A column may not share x with
# another metal 3 column or plate pin whose span of channels overlaps its own.
set column_uses {}
foreach pin [dict get $pins cap] {
    lappend column_uses [list [lindex $pin 1] 4 4]
}
set columns [dict create]
set nets_in [channels_of_nets $channels]
# The switch-row taps reach vss in both of its channels.
foreach channel {bottom gates} {
    if {[lsearch [dict get $nets_in vss] $channel] < 0} { dict lappend nets_in vss $channel }
}

foreach net [lsort [dict keys $nets_in]] {
    set used [dict get $nets_in $net]
    if {[llength $used] < 2} continue
    # The straps of the switch row span the whole row, so a column goes where the net's
    # other pins are.
    set indices {}
    set xs {}
    set outside {}
    foreach channel $used {
        lappend indices [lsearch $channels $channel]
        foreach pin [dict get $pins $channel] {
            if {[lindex $pin 0] ne $net} continue
            lappend xs [lindex $pin 1]
            if {$channel ni {bottom gates}} { lappend outside [lindex $pin 1] }
        }
    }
    if {[llength $outside]} { set xs $outside }
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]
    set xs [lsort -integer $xs]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set step [i $column_pitch]
    set start [expr {$step * round(double($middle) / $step) + $step / 2}]
    for {set n 0} {$n < 400} {incr n} {
        set offset [expr {($n + 1) / 2 * $step * ($n % 2 ? 1 : -1)}]
        set x [expr {$start + $offset}]
        set free 1
        foreach use $column_uses {
            lassign $use ux ulow uhigh
            if {abs($ux - $x) < $step && $ulow <= $high && $low <= $uhigh} { set free 0; break }
        }
        if {$free} break
    }
    if {!$free} { error "no column for $net" }
    lappend column_uses [list $x $low $high]
    dict set columns $net [list $x $low $high]
}

# Track spans from pins and columns; tracks packed from the row side outwards.
set tracks [dict create]                ;# channel -> dict net -> {track x1 x2}
foreach channel $channels {
    set spans [dict create]
    foreach pin [dict get $pins $channel] {
        lassign $pin net x
        dict lappend spans $net $x
    }
    dict for {net column} $columns {
        lassign $column x low high
        if {[lsearch [dict get $nets_in $net] $channel] >= 0} { dict lappend spans $net $x }
    }
    set margin [i 0.4]
    set entries {}
    dict for {net xs} $spans {
        lappend entries [list $net [expr {[tcl::mathfunc::min {*}$xs] - $margin}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $margin}]]
    }
    set assigned [dict create]
    if {$channel in {bottom gates}} {
        set order [expr {$channel eq "bottom" ? $bottom_order : {xbootp.g vss xbootn.g}}]
        set k 0
        foreach net $order {
            if {$net eq ""} {
                incr k
                continue
            }
            set x1 [expr {-$switch_edge}]
            set x2 $switch_edge
            if {[dict exists $columns $net]} {
                set x [lindex [dict get $columns $net] 0]
                set x1 [expr {min($x1, $x - $margin)}]
                set x2 [expr {max($x2, $x + $margin)}]
            }
            dict set assigned $net [list $k $x1 $x2]
            incr k
        }
    } else {
        # The top-plate nets take the track next to the row, with vss beside them.
        set ends {}
        set fixed [expr {$channel eq "sd" ? {vtp 0 vtn 0 vss 1} : {}}]
        foreach entry $entries {
            lassign $entry net x1 x2
            if {[dict exists $fixed $net]} {
                set k [dict get $fixed $net]
                dict set assigned $net [list $k $x1 $x2]
                while {[llength $ends] <= $k} { lappend ends 1e9 }
            }
        }
        foreach entry [lsort -integer -index 1 $entries] {
            lassign $entry net x1 x2
            if {[dict exists $fixed $net]} continue
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $x1 - [i 0.4]} { incr k }
            if {$k == [llength $ends]} { lappend ends $x2 } else { lset ends $k $x2 }
            dict set assigned $net [list $k $x1 $x2]
        }
    }
    foreach entry $entries {
        if {![dict exists $assigned [lindex $entry 0]]} { error "no track for [lindex $entry 0] in $channel" }
    }
    dict set tracks $channel $assigned
}

proc track_count {channel} {
    set n 0
    dict for {net track} [dict get $::tracks $channel] { set n [expr {max($n, [lindex $track 0] + 1)}] }
    return $n
}

# VERTICAL STACK
# Bands from the bottom: bottom-plate channel, switch row, switch gate channel, auxiliary
# source and drain channel, auxiliary row, auxiliary gate channel, capacitor channel and
# capacitor row. Channels hold metal 2 tracks, device terminals reach them on metal 1 and
# metal 3 columns join the channels. Track 0 of a channel is the one nearest its row.
set pitch [i $track_pitch]
set clear [i 0.8]

proc row_span {row_name} {
    set low 1e9; set high -1e9
    foreach p $::placed {
        lassign $p row instance cell
        if {$row ne $row_name} continue
        lassign [dict get $cell extent] ex1 ey1 ex2 ey2
        lassign [lindex [dict get $cell strips] 0] sx1 sy1
        set low [expr {min($low, $ey1 - $sy1)}]
        set high [expr {max($high, $ey2 - $sy1)}]
    }
    return [list $low $high]
}

set track_y [dict create]
proc set_tracks {channel y0 direction {step 0}} {
    global track_y pitch
    if {$step == 0} { set step $pitch }
    dict for {net track} [dict get $::tracks $channel] {
        dict set track_y $channel $net [expr {$y0 + $direction * [lindex $track 0] * $step}]
    }
}

set y 0
set_tracks bottom [expr {$y + ([track_count bottom] - 1) * $pitch}] -1
set y [expr {$y + ([track_count bottom] - 1) * $pitch + $clear}]
# tap strip under the switch row
set tap_low $y
set y [expr {$y + [i 0.6] + $clear}]
lassign [row_span switch] low high
set switch_base [expr {$y - $low}]
set y [expr {$switch_base + $high + $clear}]
set tap_high $y
set y [expr {$y + [i 0.6] + $clear}]
# The boosted gates are spread wider, since their load costs boost.
set gate_pitch [i $gate_track_pitch]
set_tracks gates $y 1 $gate_pitch
set y [expr {$y + ([track_count gates] - 1) * $gate_pitch + $pitch}]
set_tracks sd [expr {$y + ([track_count sd] - 1) * $pitch}] -1
set y [expr {$y + ([track_count sd] - 1) * $pitch + $clear}]
lassign [row_span aux] low high
set aux_base [expr {$y - $low}]
set y [expr {$aux_base + $high + $clear}]
set_tracks auxg $y 1
set y [expr {$y + ([track_count auxg] - 1) * $pitch + $pitch}]
set_tracks cap [expr {$y + ([track_count cap] - 1) * $pitch}] -1
set y [expr {$y + ([track_count cap] - 1) * $pitch + [i 3.0]}]
set cap_base [expr {$y - min($hy1, $my1)}]

# DEVICES
foreach p $placed {
    lassign $p row instance cell x0 mirrored nets
    set base [expr {$row eq "switch" ? $switch_base : $aux_base}]
    lassign [lindex [dict get $cell strips] 0] sx1 sy1
    set y0 [expr {$base - $sy1}]
    box 0 0 0 0
    if {$mirrored} {
        getcell [dict get $cell name] h child 0 0 parent $x0 $y0
    } else {
        getcell [dict get $cell name] child 0 0 parent $x0 $y0
    }
    identify [string map {. _} $instance]
}
foreach cap $caps {
    lassign $cap instance cell x0 mirrored
    box 0 0 0 0
    if {$mirrored} {
        getcell [dict get $cell name] h child 0 0 parent $x0 $cap_base
    } else {
        getcell [dict get $cell name] child 0 0 parent $x0 $cap_base
    }
    identify [string map {. _} $instance]
}

# TRACKS
set half_track [expr {[i $track_width] / 2}]
dict for {channel assigned} $tracks {
    dict for {net track} $assigned {
        lassign $track k x1 x2
        set ty [dict get $track_y $channel $net]
        paint_box metal2 $x1 [expr {$ty - $half_track}] $x2 [expr {$ty + $half_track}]
    }
}

# DEVICE TERMINALS
# Strips run down to their track, gate contacts rise to theirs. Where both strips of one
# device land on the same track, a bar joins the two landings.
foreach p $placed {
    lassign $p row instance cell x0 mirrored nets
    lassign $nets first second gate body
    set base [expr {$row eq "switch" ? $switch_base : $aux_base}]
    lassign [lindex [dict get $cell strips] 0] sx1 sy1
    set y0 [expr {$base - $sy1}]
    set below [expr {$row eq "switch" ? "bottom" : "sd"}]
    set above [expr {$row eq "switch" ? "gates" : "auxg"}]
    set landings {}
    foreach strip [dict get $cell strips] net [list $first $second] {
        lassign $strip a b c d
        set x [fx $x0 $mirrored [expr {($a + $c) / 2}]]
        set ty [dict get $track_y $below $net]
        paint_box metal1 [fx $x0 $mirrored $a] [expr {$y0 + $b}] [fx $x0 $mirrored $c] $ty
        via1_at $x $ty
        lappend landings [list $x $ty]
    }
    lassign $landings one two
    if {[lindex $one 1] == [lindex $two 1]} {
        paint_box metal1 [lindex $one 0] [expr {[lindex $one 1] - [i 0.16]}] \
            [lindex $two 0] [expr {[lindex $one 1] + [i 0.16]}]
    }
    if {[dict get $cell body] ne ""} {
        lassign [dict get $cell body] a b c d
        set ty [dict get $track_y $below $body]
        paint_box metal1 [fx $x0 $mirrored $a] [expr {$y0 + $b}] [fx $x0 $mirrored $c] $ty
        via1_at [fx $x0 $mirrored [expr {($a + $c) / 2}]] $ty
    }
    lassign [dict get $cell gate] a b c d
    set x [fx $x0 $mirrored [expr {($a + $c) / 2}]]
    set ty [dict get $track_y $above $gate]
    paint_box metal1 [expr {$x - [i 0.115]}] [expr {$y0 + $b}] [expr {$x + [i 0.115]}] $ty
    via1_at $x $ty
}

# SWITCH-ROW TAPS
# A substrate tap strip under and over the switch row, tied to vss at both ends.
foreach {tap channel} [list $tap_low bottom $tap_high gates] {
    set x1 [expr {-$switch_edge + [i 0.2]}]
    set x2 [expr {$switch_edge - [i 0.2]}]
    paint_box psubdiff $x1 $tap $x2 [expr {$tap + [i 0.6]}]
    paint_box psubdiffcont [expr {$x1 + [i 0.2]}] [expr {$tap + [i 0.215]}] \
        [expr {$x2 - [i 0.2]}] [expr {$tap + [i 0.385]}]
    set ty [dict get $track_y $channel vss]
    foreach x [list [expr {$x1 + [i 0.5]}] [expr {$x2 - [i 0.5]}]] {
        paint_square metal1 $x [expr {$tap + [i 0.3]}] [i 0.32]
        paint_square mcon $x [expr {$tap + [i 0.3]}] [i 0.17]
        paint_box metal1 [expr {$x - [i 0.16]}] [expr {$tap + [i 0.3]}] [expr {$x + [i 0.16]}] $ty
        via1_at $x $ty
    }
}

# CAPACITOR PLATES
foreach cap $caps {
    lassign $cap instance cell x0 mirrored top bottom
    lassign [dict get $cell plate] px1 py1 px2 py2
    lassign [dict get $cell top] tx1 ty1 tx2 ty2
    set quarter [expr {($px2 - $px1) / 4}]
    set plate_y [expr {$cap_base + $py1}]

    # bottom plate straight down on metal 3
    set x [fx $x0 $mirrored [expr {$px1 + $quarter}]]
    set ty [dict get $track_y cap $bottom]
    paint_box metal3 [expr {$x - [i 0.2]}] $ty [expr {$x + [i 0.2]}] [expr {$plate_y + [i 0.4]}]
    via2_at $x $ty

    # top plate on metal 4 past the bottom plate's edge, then metal 3
    set x [fx $x0 $mirrored [expr {$px2 - $quarter}]]
    set ty [dict get $track_y cap $top]
    # clear of the bottom plate by the MIM spacing to unrelated metal 3
    set landing [expr {$plate_y - [i 2.0]}]
    paint_box metal4 [expr {$x - [i 0.5]}] [expr {$cap_base + $ty1 + [i 0.5]}] \
        [expr {$x + [i 0.5]}] [expr {$landing - [i 0.2]}]
    via3_at $x $landing
    paint_box metal3 [expr {$x - [i 0.2]}] $ty [expr {$x + [i 0.2]}] $landing
    via2_at $x $ty
}

# CHANNEL JOINS
dict for {net column} $columns {
    lassign $column x low high
    set ys {}
    foreach channel [dict get $nets_in $net] { lappend ys [dict get $track_y $channel $net] }
    paint_box metal3 [expr {$x - [i 0.2]}] [tcl::mathfunc::min {*}$ys] [expr {$x + [i 0.2]}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via2_at $x $y }
}

# LABELS
# Ports on their tracks, P straps at their left end and N straps at their right end, and the
# boosted gates of both input switches for probing.
set labels {
    vinp bottom vinn bottom vss bottom vdd sd vcm sd vtp sd vtn sd smpt auxg smpb auxg
    xbootp.g gates xbootn.g gates
}
foreach segment $segments {
    lassign $segment index width fingers strap_p strap_n
    lappend labels bpp$index bottom bpn$index bottom
}
foreach {net channel} $labels {
    lassign [dict get $tracks $channel $net] k x1 x2
    set y [dict get $track_y $channel $net]
    set x [expr {[string match bpn* $net] ? $x2 - [i 0.3] : $x1 + [i 0.3]}]
    label_at [string map {. _} $net] metal2 $x $y
}

# OUTPUT
close_cell frontend frontend.gds
