set root [pwd]
source $root/layout/geometry.tcl
source $root/layout/devices.tcl
open_cell comparator build/layout/comparator

# SIZES
set track_pitch 0.6
set track_width 0.32
set column_pitch 1.0
set channel_gap 0.6                     ;# between two channels stacked directly
set row_clear 0.6                       ;# from a row's extent to its channel
set input_offset 0.35                   ;# the input rows' shift, each the other way
set r1_segments 16
set r1_length 19.1                      ;# 16 heads of about 1 kohm: the 319 kohm of one 320 um bar

# DEVICE ROWS
# Each MOS entry: instance, type, width, length, mirrored, nets of first strip, second strip,
# gate and body. Each resistor entry: instance, r, length, the nets of each segment's
# bottom and top, mirrored. Every device is one finger in its own guard ring.

proc mos {instance type width length mirrored first second gate} {
    set body [expr {$type eq "n" ? "vss" : "vdd"}]
    return [list $instance $type $width $length $mirrored [list $first $second $gate $body]]
}

# mirror image about the row's centre: reversed, each device flipped
proc mirrored {entries} {
    set result {}
    foreach entry [lreverse $entries] {
        lset entry 4 [expr {![lindex $entry 4]}]
        lappend result $entry
    }
    return $result
}

# the mirror image of a row's left half, each instance named with a trailing m
proc image {left} {
    set right {}
    foreach entry [mirrored $left] {
        lset entry 0 [lindex $entry 0]m
        lappend right $entry
    }
    return $right
}

# Tail: two identical rows of seven fingers between dummies, their gates in one channel
proc tail_row {half} {
    set left [list [mos dummy_tail.$half n 2 1 1 vss vss vss]]
    for {set k 0} {$k < 3} {incr k} {
        lappend left [mos xpreamp.M3.$half$k n 2 1 1 tail vss vbn]
    }
    return [concat $left [list [mos xpreamp.M3.${half}c n 2 1 0 tail vss vbn]] [image $left]]
}

# Input pair: A is M1 (gate inp), B is M2 (gate inn). The lower row is B A A B, the upper
# A B B A, each between dummies: the upper row is the lower one turned by 180 degrees with A
# and B exchanged, so every wire of inp has its image on inn.
set finger {n 13 0.3}
proc input_row {order} {
    global finger
    lassign $finger type width length
    set nets [dict create A {outn tail inp} B {outp tail inn} D {vss vss vss}]
    set left {}
    set k 0
    foreach item [split $order ""] {
        lassign [dict get $nets $item] drain source gate
        set name [dict get {A xpreamp.M1 B xpreamp.M2 D dummy_in} $item]
        lappend left [mos $name.[incr k] $type $width $length 1 $drain $source $gate]
    }
    return [concat $left [image $left]]
}

# Loads and bias resistor: the two loads side by side between dummies, with the segments of
# the bias resistor as their neighbours, half on each side. The bias segments join in series
# at alternate ends, from rtop at the far left to vbn at the far right.
set chain {}
for {set k 0} {$k < $r1_segments} {incr k} {
    if {$k % 2} {
        set low [expr {$k == $r1_segments - 1 ? "vbn" : "xbias.r$k"}]
        set high xbias.r[expr {$k - 1}]
    } else {
        set low [expr {$k == 0 ? "rtop" : "xbias.r[expr {$k - 1}]"}]
        set high xbias.r$k
    }
    lappend chain [list $low $high]
}
set half [expr {$r1_segments / 2}]
set resistor_row [list \
    [list xbias.R1a r $r1_length [lrange $chain 0 [expr {$half - 1}]] 0] \
    [list xpreamp.R r 20 {{vss vss} {outp vdd} {outn vdd} {vss vss}} 0] \
    [list xbias.R1b r $r1_length [lrange $chain $half end] 0]]

# StrongARM: input pair, cross-coupled pairs and reset devices mirrored about the centre;
# the tail in two halves of 1 um on the centre line.
set latch_n [list \
    [mos xlatch.M3 n 2 0.15 1 outl dl outr] \
    [mos xlatch.M1 n 4 0.15 1 dl ltail outp] \
    [mos xlatch.M0a n 1 0.15 1 ltail vss clki] \
    [mos xlatch.M0b n 1 0.15 0 ltail vss clki] \
    [mos xlatch.M2 n 4 0.15 0 dr ltail outn] \
    [mos xlatch.M4 n 2 0.15 0 outr dr outl]]

set latch_p [list \
    [mos xlatch.M9 p 1 0.15 1 dl vdd clki] \
    [mos xlatch.M7 p 1 0.15 1 outl vdd clki] \
    [mos xlatch.M5 p 2 0.15 1 outl vdd outr] \
    [mos xlatch.M6 p 2 0.15 0 outr vdd outl] \
    [mos xlatch.M8 p 1 0.15 0 outr vdd clki] \
    [mos xlatch.M10 p 1 0.15 0 dr vdd clki]]

# Output stages, beyond the StrongARM: inverters on outl and outr, then the SR latch and the
# output buffers, each side the image of the other.
set logic_inverters [list \
    [mos xlatch.M52 p 2 0.15 1 setn vdd setmid] \
    [mos xlatch.M50 p 1 0.15 1 setmid vdd outl] \
    [mos xlatch.M51 n 0.5 0.15 1 setmid vss outl] \
    [mos xlatch.M53 n 1 0.15 1 setn vss setmid] \
    [mos xlatch.M57 n 1 0.15 0 resetn vss resetmid] \
    [mos xlatch.M55 n 0.5 0.15 0 resetmid vss outr] \
    [mos xlatch.M54 p 1 0.15 0 resetmid vdd outr] \
    [mos xlatch.M56 p 2 0.15 0 resetn vdd resetmid]]

set logic_latch [list \
    [mos xlatch.M42 p 2 0.15 1 qb vdd qi] \
    [mos xlatch.M43 n 1 0.15 1 qb vss qi] \
    [mos xlatch.M30 p 1 0.15 1 qi vdd setn] \
    [mos xlatch.M31 p 1 0.15 1 qi vdd qbi] \
    [mos xlatch.M32 n 1 0.15 1 qi nqi setn] \
    [mos xlatch.M33 n 1 0.15 1 nqi vss qbi] \
    [mos xlatch.M37 n 1 0.15 0 nqbi vss qi] \
    [mos xlatch.M36 n 1 0.15 0 qbi nqbi resetn] \
    [mos xlatch.M35 p 1 0.15 0 qbi vdd qi] \
    [mos xlatch.M34 p 1 0.15 0 qbi vdd resetn] \
    [mos xlatch.M41 n 1 0.15 0 q vss qbi] \
    [mos xlatch.M40 p 2 0.15 0 q vdd qbi]]

# Clock buffer and the bias devices, next to the top edge where clk and aen enter
set logic_clock [list \
    [mos xbias.M1 n 2 1 1 vbn vss vbn] \
    [mos xbias.M5 n 0.5 0.5 1 vbn vss aenb] \
    [mos xbias.M3 n 0.5 0.15 1 aenb vss aen] \
    [mos xbias.M2 p 1 0.15 1 aenb vdd aen] \
    [mos xbias.M4 p 2 0.15 1 rtop vdd aenb] \
    [mos xlatch.M24 p 2 0.15 0 clkn vdd aen] \
    [mos xlatch.M20 p 2 0.15 0 clkn vdd clk] \
    [mos xlatch.M22 p 4 0.15 0 clki vdd clkn] \
    [mos xlatch.M23 n 2 0.15 0 clki vss clkn] \
    [mos xlatch.M21 n 2 0.15 0 clkn clkstack clk] \
    [mos xlatch.M25 n 2 0.15 0 clkstack vss aen]]

# row name, flipped (gates down), gap in um, shift in um, entries
set rows [dict create \
    tail_low    [list 0 0.6 0 [tail_row a]] \
    tail_high   [list 1 0.6 0 [tail_row b]] \
    input_low   [list 0 0.6 -$input_offset [input_row DBA]] \
    input_high  [list 1 0.6 $input_offset [input_row DAB]] \
    resistors   [list 0 2.0 0 $resistor_row] \
    latch_n     [list 1 1.5 0 $latch_n] \
    latch_p     [list 0 1.5 0 $latch_p] \
    inverters   [list 1 1.5 0 $logic_inverters] \
    sr          [list 0 1.5 0 $logic_latch] \
    clock       [list 1 1.5 0 $logic_clock]]

# VERTICAL ORDER
# From the bottom. A channel between two rows takes both rows' wires only where the two
# rows' stubs cannot meet: the tail rows are identical, and the input rows are shifted apart.
set stack {
    channel tail_sd_low
    row tail_low
    channel tail_gates
    row tail_high
    channel tail_sd_high
    channel input_sd_low
    row input_low
    channel inputs
    row input_high
    channel input_sd_high
    channel resistor_low
    row resistors
    channel resistor_high
    channel latch_gates_n
    row latch_n
    channel latch_sd_n
    channel latch_sd_p
    row latch_p
    channel latch_gates_p
    channel inverter_gates
    row inverters
    channel inverter_sd
    channel sr_sd
    row sr
    channel sr_gates
    channel clock_gates
    row clock
    channel clock_sd
    channel ports
}

# RESISTOR CELLS
proc resistor {length segments} {
    global device_cells
    set key res/$length/$segments
    if {[dict exists $device_cells $key]} { return [dict get $device_cells $key] }
    lassign [generate sky130_fd_pr__res_high_po_0p35 l $length nx $segments] name layers
    set all {}
    dict for {layer rects} $layers { set all [concat $all $rects] }
    set bottoms {}
    set tops {}
    foreach s [shapes [dict get $layers metal1]] {
        if {[lindex $s 1] < 0} { lappend bottoms $s } else { lappend tops $s }
    }
    if {[llength $bottoms] != $segments || [llength $tops] != $segments} {
        error "unexpected contacts in $name"
    }
    set cell [dict create name $name extent [bounds $all] bottoms $bottoms tops $tops]
    dict set device_cells $key $cell
    return $cell
}

# PLACEMENT
# Each placed item: row, instance, kind, cell, x of the origin, mirrored, nets
set placed {}
set row_extent [dict create]            ;# row -> {x1 x2 low high} about its strip line

proc place_row {row} {
    global rows placed row_extent
    lassign [dict get $rows $row] flipped gap shift entries
    set gap [i $gap]
    set items {}
    set x 0
    set low 1e9
    set high -1e9
    foreach entry $entries {
        if {[lindex $entry 1] eq "r"} {
            lassign $entry instance kind length nets mirrored
            set cell [resistor $length [llength $nets]]
            lassign [lindex [dict get $cell bottoms] 0] px1 py1
            set line $py1
        } else {
            lassign $entry instance kind width length mirrored nets
            set cell [transistor $kind $width 1 $length]
            lassign [lindex [dict get $cell strips] 0] sx1 sy1
            set line $sy1
        }
        lassign [dict get $cell extent] ex1 ey1 ex2 ey2
        set x0 [expr {$mirrored ? $x + $ex2 : $x - $ex1}]
        lappend items [list $row $instance $kind $cell $x0 $mirrored $nets $line]
        if {$flipped} {
            set low [expr {min($low, $line - $ey2)}]
            set high [expr {max($high, $line - $ey1)}]
        } else {
            set low [expr {min($low, $ey1 - $line)}]
            set high [expr {max($high, $ey2 - $line)}]
        }
        set x [expr {$x + $ex2 - $ex1 + $gap}]
    }
    set width [expr {$x - $gap}]
    set offset [expr {-$width / 2 + [i $shift]}]
    foreach item $items {
        lset item 4 [expr {[lindex $item 4] + $offset}]
        lappend placed $item
    }
    dict set row_extent $row [list $offset [expr {$offset + $width}] $low $high]
}
dict for {row definition} $rows { place_row $row }

# Channels on either side of each row
set row_channels [dict create]
set items $stack
for {set k 0} {$k < [llength $items]} {incr k 2} {
    if {[lindex $items $k] ne "row"} continue
    set row [lindex $items [expr {$k + 1}]]
    dict set row_channels $row [list [lindex $items [expr {$k - 1}]] [lindex $items [expr {$k + 3}]]]
}

# PINS
# Every terminal becomes a pin in a channel: strips and body on the strip side, the gate on
# the other, resistor ends below and above.
set pins [dict create]                  ;# channel -> list of {net x}

foreach item $placed {
    lassign $item row instance kind cell x0 mirrored nets
    lassign [dict get $row_channels $row] below above
    set flipped [lindex [dict get $rows $row] 0]
    if {$kind eq "r"} {
        foreach bottom [dict get $cell bottoms] top [dict get $cell tops] segment $nets {
            lassign $segment low high
            add_pin $below $low [fx $x0 $mirrored [expr {([lindex $bottom 0] + [lindex $bottom 2]) / 2}]]
            add_pin $above $high [fx $x0 $mirrored [expr {([lindex $top 0] + [lindex $top 2]) / 2}]]
        }
        continue
    }
    set sd [expr {$flipped ? $above : $below}]
    set gates [expr {$flipped ? $below : $above}]
    lassign $nets first second gate body
    foreach strip [dict get $cell strips] net [list $first $second] {
        add_pin $sd $net [fx $x0 $mirrored [expr {([lindex $strip 0] + [lindex $strip 2]) / 2}]]
    }
    set b [dict get $cell body]
    add_pin $sd $body [fx $x0 $mirrored [expr {([lindex $b 0] + [lindex $b 2]) / 2}]]
    set g [dict get $cell gate]
    add_pin $gates $gate [fx $x0 $mirrored [expr {([lindex $g 0] + [lindex $g 2]) / 2}]]
}

# The ports that leave at the top get a track there.
set top_ports {clk aen q qb}
set channels {}
foreach {kind name} $stack {
    if {$kind eq "channel"} { lappend channels $name }
    if {![dict exists $pins $name]} { dict set pins $name {} }
}

# COLUMNS
# Metal 3 columns join a net's tracks in different channels. Up to the SR latch the cell is
# drawn as mirror images about x = 0: each net of a differential pair takes the mirror image of
# its partner's columns and tracks, and every other net there is drawn symmetric, its columns
# in pairs. Columns of the remaining nets stay outside the symmetric rows that they cross.
set partner [dict create]
foreach {a b} {outp outn outl outr dl dr setmid resetmid setn resetn qi qbi nqi nqbi q qb} {
    dict set partner $a $b
    dict set partner $b $a
}
set symmetric_nets {vss vdd tail ltail clki vbn}
set symmetric_rows {tail_low tail_high input_low input_high resistors latch_n latch_p inverters sr}
set symmetric_channels {}
set inside 0
foreach {kind name} $stack {
    if {$name eq "tail_sd_low"} { set inside 1 }
    if {$kind eq "channel" && $inside} { lappend symmetric_channels $name }
    if {$name eq "sr_gates"} { set inside 0 }
}

set nets_in [channels_of_nets $channels]
foreach net $top_ports { dict lappend nets_in $net ports }
dict for {a b} $partner {
    foreach channel [dict get $nets_in $b] {
        if {$channel ni [dict get $nets_in $a]} { dict lappend nets_in $a $channel }
    }
}

# half width of the rows between two channels, and whether any of them is symmetric
proc rows_between {low high} {
    global stack channels row_extent symmetric_rows
    set half 0
    set symmetric 0
    set index -1
    foreach {kind name} $stack {
        if {$kind eq "channel"} { set index [lsearch $channels $name]; continue }
        if {$index < $low || $index >= $high} continue
        lassign [dict get $row_extent $name] x1 x2
        set half [expr {max($half, -$x1, $x2)}]
        if {$name in $symmetric_rows} { set symmetric 1 }
    }
    return [list $half $symmetric]
}

proc pin_xs {net} {
    global nets_in pins
    set xs {}
    foreach channel [dict get $nets_in $net] {
        foreach pin [dict get $pins $channel] {
            if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] }
        }
    }
    return [lsort -integer $xs]
}

set column_uses {}
set columns [dict create]               ;# net -> list of {x low high}
proc column_free {x low high} {
    global column_uses column_pitch
    foreach use $column_uses {
        lassign $use ux ulow uhigh
        if {abs($ux - $x) < [i $column_pitch] && $ulow <= $high && $low <= $uhigh} { return 0 }
    }
    return 1
}

proc take_column {net x low high} {
    global column_uses columns
    lappend column_uses [list $x $low $high]
    dict lappend columns $net [list $x $low $high]
}

lassign [dict get $row_extent input_low] lx1 lx2
lassign [dict get $row_extent input_high] hx1 hx2
set input_clear [expr {max(-$lx1, $lx2, -$hx1, $hx2) + [i 1.0]}]
set inputs_index [lsearch $channels inputs]

proc add_column {net} {
    global nets_in channels partner symmetric_nets input_clear inputs_index column_pitch
    set indices {}
    foreach channel [dict get $nets_in $net] { lappend indices [lsearch $channels $channel] }
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]
    set step [i $column_pitch]
    set xs [pin_xs $net]
    set middle [expr {[llength $xs] ? [lindex $xs [expr {[llength $xs] / 2}]] : 0}]
    lassign [rows_between $low $high] half symmetric
    set paired [expr {[dict exists $partner $net] || $net in $symmetric_nets}]
    set clear 0
    if {$low < $inputs_index && $inputs_index < $high} { set clear [expr {$input_clear + $step}] }
    if {$symmetric && !$paired} { set clear [expr {max($clear, $half + $step)}] }
    if {$paired} { set middle [expr {-abs($middle)}] }
    set start [expr {$step * round(double($middle) / $step) + ($paired ? -$step / 2 : 0)}]
    for {set n 0} {$n < 400} {incr n} {
        set x [expr {$start + ($n + 1) / 2 * $step * ($n % 2 ? 1 : -1)}]
        if {abs($x) < $clear || ($paired && $x > -[i 1.5])} continue
        if {![column_free $x $low $high]} continue
        if {$paired && ![column_free [expr {-$x}] $low $high]} continue
        break
    }
    if {$n == 400} { error "no column for $net" }
    if {[dict exists $partner $net]} {
        # the net whose pins lie more to the left takes the left column
        set sum 0
        foreach x1 $xs { set sum [expr {$sum + $x1}] }
        foreach x1 [pin_xs [dict get $partner $net]] { set sum [expr {$sum - $x1}] }
        set left [expr {$sum <= 0 ? $net : [dict get $partner $net]}]
        set right [dict get $partner $left]
        take_column $left $x $low $high
        take_column $right [expr {-$x}] $low $high
    } elseif {$paired} {
        take_column $net $x $low $high
        take_column $net [expr {-$x}] $low $high
    } else {
        take_column $net $x $low $high
    }
}

# outp and outn first, beside the input pair, then the longest
set order {}
dict for {net used} $nets_in {
    if {[llength $used] < 2} continue
    set indices {}
    foreach channel $used { lappend indices [lsearch $channels $channel] }
    set length [expr {[tcl::mathfunc::max {*}$indices] - [tcl::mathfunc::min {*}$indices]}]
    if {$net in {outp outn}} { set length 1000 }
    lappend order [list $net $length]
}
foreach entry [lsort -integer -decreasing -index 1 $order] {
    set net [lindex $entry 0]
    if {![dict exists $columns $net]} { add_column $net }
}

# TRACKS
# Spans from pins and columns, packed from the left, each symmetric item as a whole. Both nets
# of a pair share a track where they do not cross the centre, and take two neighbouring
# tracks where they do. inp and inn run the full width, so that every column that crosses one
# crosses the other alike, with vss between them.
set edge 0
dict for {row extent} $row_extent {
    set edge [expr {max($edge, -[lindex $extent 0], [lindex $extent 1])}]
}
dict for {net list} $columns {
    foreach column $list { set edge [expr {max($edge, abs([lindex $column 0]) + [i 1])}] }
}
set edge [expr {$edge + [i 1.0]}]

# The input rows' channels are each other's image turned by 180 degrees, nets exchanged.
set fixed_tracks [dict create inputs {inn vss inp} \
    input_sd_low {tail vss outp outn} input_sd_high {outp outn vss tail}]
set twists {}                           ;# channel, net on the lower track at the left, other, track
set tracks [dict create]                ;# channel -> dict net -> {track x1 x2}
set margin [i 0.2]
set twist_half [i 0.5]                 ;# half width of a crossover at the centre

# pieces on each track as {x1 x2}; an item fits where no piece comes within the margin
proc fits {used k pieces} {
    global margin
    if {$k >= [llength $used]} { return 1 }
    foreach piece $pieces {
        lassign $piece x1 x2
        foreach other [lindex $used $k] {
            lassign $other o1 o2
            if {$x1 < $o2 + $margin && $o1 < $x2 + $margin} { return 0 }
        }
    }
    return 1
}

foreach channel $channels {
    set symmetric [expr {$channel in $symmetric_channels}]
    set spans [dict create]
    foreach pin [dict get $pins $channel] {
        lassign $pin net x
        dict lappend spans $net $x
    }
    dict for {net list} $columns {
        if {$channel ni [dict get $nets_in $net]} continue
        foreach column $list { dict lappend spans $net [lindex $column 0] }
    }
    set extent [dict create]
    dict for {net xs} $spans {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $margin}]
        if {$net in {inp inn}} { set x1 [expr {-$edge}]; set x2 $edge }
        dict set extent $net [list $x1 $x2]
    }
    # items: {nets pieces-per-track}
    set items {}
    set done {}
    dict for {net span} $extent {
        if {$net in $done} continue
        lassign $span x1 x2
        if {$symmetric && [dict exists $partner $net]} {
            set other [dict get $partner $net]
            if {[dict exists $extent $other]} {
                lassign [dict get $extent $other] o1 o2
                set x1 [expr {min($x1, -$o2)}]
                set x2 [expr {max($x2, -$o1)}]
            }
            if {$x1 + $x2 > 0} { lassign [list $other [expr {-$x2}] [expr {-$x1}]] net x1 x2 }
            set other [dict get $partner $net]
            lappend done $net $other
            if {$x2 < -$margin / 2} {
                lappend items [list [list $net $other] [list [list [list $x1 $x2] [list [expr {-$x2}] [expr {-$x1}]]]]]
            } else {
                # crossing nets exchange tracks at the centre, so each has both neighbours
                set x2 [expr {max(-$x1, $x2)}]
                set x1 [expr {-$x2}]
                set left [list $x1 [expr {-$twist_half}]]
                set right [list $twist_half $x2]
                lappend items [list [list $net $other] [list [list $left $right] [list $left $right]]]
            }
            continue
        }
        if {$symmetric && $net in $symmetric_nets} {
            set x2 [expr {max(-$x1, $x2)}]
            set x1 [expr {-$x2}]
        }
        lappend done $net
        lappend items [list [list $net] [list [list [list $x1 $x2]]]]
    }

    set used {}
    set assigned [dict create]
    set fixed {}
    if {[dict exists $fixed_tracks $channel]} { set fixed [dict get $fixed_tracks $channel] }
    foreach net $fixed { lappend used {} }
    set sorted {}
    foreach item $items {
        set first [lindex $item 1 0 0 0]
        lappend sorted [list $first $item]
    }
    foreach entry [lsort -integer -index 0 $sorted] {
        lassign [lindex $entry 1] nets per_track
        set k [lsearch $fixed [lindex $nets 0]]
        if {$k >= 0} {
            foreach net $nets {
                set x [lsearch $fixed $net]
                dict set assigned $net [list [list $x {*}[dict get $extent $net]]]
            }
            continue
        }
        if {$k < 0} {
            set k [llength $fixed]
            while {1} {
                set ok 1
                for {set t 0} {$t < [llength $per_track]} {incr t} {
                    if {![fits $used [expr {$k + $t}] [lindex $per_track $t]]} { set ok 0; break }
                }
                if {$ok} break
                incr k
            }
        }
        for {set t 0} {$t < [llength $per_track]} {incr t} {
            while {[llength $used] <= $k + $t} { lappend used {} }
            set pieces [lindex $per_track $t]
            lset used [expr {$k + $t}] [concat [lindex $used [expr {$k + $t}]] $pieces]
        }
        if {[llength $nets] == 2 && [llength $per_track] == 1} {
            lassign $nets a b
            dict set assigned $a [list [list $k {*}[lindex $per_track 0 0]]]
            dict set assigned $b [list [list $k {*}[lindex $per_track 0 1]]]
        } elseif {[llength $nets] == 2} {
            lassign $nets a b
            set up [expr {$k + 1}]
            dict set assigned $a [list [list $k {*}[lindex $per_track 0 0]] [list $up {*}[lindex $per_track 0 1]]]
            dict set assigned $b [list [list $up {*}[lindex $per_track 0 0]] [list $k {*}[lindex $per_track 0 1]]]
            lappend twists [list $channel $a $b $k]
        } else {
            dict set assigned [lindex $nets 0] [list [list $k {*}[lindex $per_track 0 0]]]
        }
    }
    dict for {net span} $extent {
        if {![dict exists $assigned $net]} { error "no track for $net in $channel" }
    }
    dict set tracks $channel $assigned
}

proc track_count {channel} {
    set n 0
    dict for {net pieces} [dict get $::tracks $channel] {
        foreach piece $pieces { set n [expr {max($n, [lindex $piece 0] + 1)}] }
    }
    return $n
}

# y of the net's track under x, in one channel
proc landing {channel net x} {
    global tracks track_base pitch
    set best ""
    foreach piece [dict get $tracks $channel $net] {
        lassign $piece k x1 x2
        set distance [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
        if {$best eq "" || $distance < [lindex $best 0]} { set best [list $distance $k] }
    }
    return [expr {[dict get $track_base $channel] + [lindex $best 1] * $pitch + $pitch / 2}]
}

# VERTICAL STACK
set pitch [i $track_pitch]
set track_base [dict create]            ;# channel -> y of its lowest track's lower edge
set row_line [dict create]              ;# row -> y of its strip line
set y 0
set previous ""
foreach {kind name} $stack {
    if {$kind eq "channel"} {
        if {$previous eq "channel"} { set y [expr {$y + [i $channel_gap]}] }
        dict set track_base $name $y
        set y [expr {$y + [track_count $name] * $pitch}]
    } else {
        lassign [dict get $row_extent $name] x1 x2 low high
        set y [expr {$y + [i $row_clear]}]
        dict set row_line $name [expr {$y - $low}]
        set y [expr {$y + $high - $low + [i $row_clear]}]
    }
    set previous $kind
}

# DEVICES AND THEIR STUBS
# Every terminal runs on metal 1 from its contact to its track. Where both strips of one
# device land on one track, a bar joins the landings.
proc stub {x1 x2 from to} {
    paint_box metal1 $x1 $from $x2 $to
    via1_at [expr {($x1 + $x2) / 2}] $to
}

foreach item $placed {
    lassign $item row instance kind cell x0 mirrored nets line
    lassign [dict get $row_channels $row] below above
    set flipped [lindex [dict get $rows $row] 0]
    set base [dict get $row_line $row]
    set y0 [expr {$flipped ? $base + $line : $base - $line}]
    set orientation [expr {$flipped ? ($mirrored ? "180" : "v") : ($mirrored ? "h" : "")}]
    box 0 0 0 0
    if {$orientation eq ""} {
        getcell [dict get $cell name] child 0 0 parent $x0 $y0
    } else {
        getcell [dict get $cell name] $orientation child 0 0 parent $x0 $y0
    }
    identify [string map {. _} $instance]
    set sign [expr {$flipped ? -1 : 1}]

    if {$kind eq "r"} {
        foreach bottom [dict get $cell bottoms] top [dict get $cell tops] segment $nets {
            lassign $segment low high
            lassign $bottom a b c d
            set x [fx $x0 $mirrored $a]
            stub $x [fx $x0 $mirrored $c] [expr {$y0 + $d}] [landing $below $low $x]
            lassign $top a b c d
            set x [fx $x0 $mirrored $a]
            stub $x [fx $x0 $mirrored $c] [expr {$y0 + $b}] [landing $above $high $x]
        }
        continue
    }

    set sd [expr {$flipped ? $above : $below}]
    set gates [expr {$flipped ? $below : $above}]
    lassign $nets first second gate body
    set landings {}
    foreach strip [dict get $cell strips] net [list $first $second] {
        lassign $strip a b c d
        set x1 [fx $x0 $mirrored $a]
        set ty [landing $sd $net $x1]
        set x2 [fx $x0 $mirrored $c]
        stub [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $base $ty
        lappend landings [list [expr {($x1 + $x2) / 2}] $ty]
    }
    lassign $landings one two
    if {[lindex $one 1] == [lindex $two 1]} {
        paint_box metal1 [lindex $one 0] [expr {[lindex $one 1] - [i 0.16]}] \
            [lindex $two 0] [expr {[lindex $one 1] + [i 0.16]}]
    }
    lassign [dict get $cell body] a b c d
    set x [fx $x0 $mirrored $a]
    stub $x [fx $x0 $mirrored $c] [expr {$y0 + $sign * $b}] [landing $sd $body $x]
    lassign [dict get $cell gate] a b c d
    set x [fx $x0 $mirrored [expr {($a + $c) / 2}]]
    stub [expr {$x - [i 0.115]}] [expr {$x + [i 0.115]}] [expr {$y0 + $sign * $b}] \
        [landing $gates $gate $x]
}

# TRACKS
set half_track [expr {[i $track_width] / 2}]
dict for {channel assigned} $tracks {
    dict for {net pieces} $assigned {
        foreach piece $pieces {
            lassign $piece k x1 x2
            set ty [landing $channel $net $x1]
            paint_box metal2 $x1 [expr {$ty - $half_track}] $x2 [expr {$ty + $half_track}]
        }
    }
}

# CROSSOVERS
# The net that leaves the lower track rises on metal 3, the other falls on metal 1.
foreach twist $twists {
    lassign $twist channel low high k
    set y1 [landing $channel $low [expr {-$twist_half}]]
    set y2 [expr {$y1 + $pitch}]
    set x1 [expr {-$twist_half}]
    set x2 $twist_half
    via2_at $x1 $y1
    paint_box metal3 [expr {$x1 - [i 0.2]}] [expr {$y1 - [i 0.2]}] [expr {$x2 + [i 0.2]}] [expr {$y1 + [i 0.2]}]
    paint_box metal3 [expr {$x2 - [i 0.2]}] $y1 [expr {$x2 + [i 0.2]}] $y2
    via2_at $x2 $y2
    via1_at $x1 $y2
    paint_box metal1 [expr {$x1 - [i 0.16]}] [expr {$y2 - [i 0.16]}] [expr {$x2 + [i 0.16]}] [expr {$y2 + [i 0.16]}]
    paint_box metal1 [expr {$x2 - [i 0.16]}] $y1 [expr {$x2 + [i 0.16]}] $y2
    via1_at $x2 $y1
}

# CHANNEL JOINS
dict for {net list} $columns {
    foreach column $list {
        set x [lindex $column 0]
        set ys {}
        foreach channel [dict get $nets_in $net] { lappend ys [landing $channel $net $x] }
        paint_box metal3 [expr {$x - [i 0.2]}] [tcl::mathfunc::min {*}$ys] [expr {$x + [i 0.2]}] \
            [tcl::mathfunc::max {*}$ys]
        foreach y $ys { via2_at $x $y }
    }
}

# LABELS
# inp and inn at the left and right edges, the top ports on their tracks at the top edge
foreach {net channel side} {inp inputs left inn inputs right vdd clock_sd left vss clock_sd right
        clk ports left aen ports left q ports left qb ports left} {
    set pieces [lsort -integer -index 1 [dict get $tracks $channel $net]]
    set x [expr {$side eq "left" ? [lindex $pieces 0 1] + [i 0.3] : [lindex $pieces end 2] - [i 0.3]}]
    label_at $net metal2 $x [landing $channel $net $x]
}

# OUTPUT
close_cell comparator ../comparator.gds
