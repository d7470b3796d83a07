# Magic reads and writes cells in its working folder, so work in build/layout
file mkdir build/layout
cd build/layout

# DRAWING HELPERS
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Cut type, lower and upper metal, smallest contact, metal grown round it
array set via_rule {
    via1 {m1 m2 0.26 0.03 0.03}
    via2 {m2 m3 0.28 0.05 0.05}
    via3 {m3 m4 0.32 0.05 0.05}
    via4 {m4 m5 1.18 0.05 0.13}
}

proc via {type x y} {
    lassign $::via_rule($type) lower upper size grow_lower grow_upper
    set h [expr {$size / 2.0}]
    foreach {metal grow} [list $lower $grow_lower $upper $grow_upper] {
        set g [expr {$h + $grow}]
        rect $metal [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    }
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x0 x1 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc place {cell x y {orientation ""}} {
    box 0um 0um 0um 0um
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
}

# A cell left there by an earlier run is emptied first
proc fresh {cell} {
    load $cell -silent
    box -1000um -1000um 1000um 1000um
    select area
    delete
}

# The kit's generators draw at the origin of the cell being edited
proc device {cell kind parameters} {
    fresh $cell
    box 0um 0um 0um 0um
    set all [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
    sky130::sky130_fd_pr__${kind}_draw [sky130::sky130_fd_pr__${kind}_check $all]
}

# Box of the edit cell, or of the last label found, in microns
proc box_um {} {
    units microns
    set values [box values]
    units default
    return $values
}

# TRANSMISSION GATE
# NMOS at x = 0 and PMOS at x = 3, each in its own guard ring. The six terminals leave
# on met2 at the right edge (x = 4.6), at these heights.
array set tg_terminal {a 1.0 b -1.0 en 3.45 enb 5.6 vdd -4.83 vss -2.785}

proc draw_tg {} {
    device tg_nmos nfet_01v8_lvt {w 4 l 0.15 nf 1 guard 1 viagb 100}
    device tg_pmos pfet_01v8_lvt {w 8 l 0.35 nf 1 guard 1 viagb 100}
    fresh tg
    place tg_nmos 0 0
    place tg_pmos 3 0

    # gates, out over the top of each ring; the unused lower gate pads grown to the minimum area
    rect m1 -0.2 -2.39 0.2 -2.16
    rect m1 2.8 -4.435 3.2 -4.205
    vwire m1 0 2.3 3.45 0.29
    via via1 0 3.45
    hwire m2 0 4.6 3.45 0.4
    vwire m1 3 4.36 5.6 0.31
    via via1 3 5.6
    hwire m2 3 4.6 5.6 0.4

    # a on the left diffusions, b on the right
    via via1 -0.22 1.0
    via via1 2.68 1.0
    hwire m2 -0.22 4.6 1.0 0.4
    via via1 0.22 -1.0
    via via1 3.32 -1.0
    hwire m2 0.22 4.6 -1.0 0.4

    # bodies from the bottom side of each ring
    via via1 0.4 -2.785
    hwire m2 0.4 4.6 -2.785 0.4
    via via1 3.4 -4.83
    hwire m2 3.4 4.6 -4.83 0.4

    foreach name {a b en enb vdd vss} {
        pin $name m2 4.5 $::tg_terminal($name)
    }
}

# CAPACITOR UNIT
# The kit's 15.6 x 15.6 um MIM unit: met3 bottom plate +-8.73 x +-8.0, met4 top plate
# from x = -8.335 to 6.875, bottom plate brought up to a met4 strip at x = 8.23 to 8.71.
proc draw_unit {} {
    device cap_unit cap_mim_m3_1 {w 15.6 l 15.6}
}

draw_tg
draw_unit

# OTA1
# PORTS AND COLUMNS
set ota1_ports {inp inn outp outn vcm ib phi1 phi1b phi2 phi2b pd_a pdb_a vdda vss}
# Grounded lines between the input columns and next to the outputs, because a few fF
# from an output to an input is multiplied by the loop gain
set ota1_order {inp shield inn shield outp outn vcm ib phi1 phi1b phi2 phi2b pd_a pdb_a vdda vss}
set ota1_inner {foldn foldp tail sinkn sinkp cmc nb2 nb3 vbp vbpc vbnc a1p a1n b1 a2p a2n b2}
set ota1_wide {vdda 1.0 vss 1.0}
# Row 6 and everything above it (n-well edge, vdda ring, upper bus, pads) stand this much
# higher than when the source fingers were W = 5, to make room for fingers of W = 10
set ota1_rise 5.0
set ota1_pad_y [expr {56.6 + $ota1_rise}]
set ota1_top [expr {57.1 + $ota1_rise}]

# ROW ORIGINS
set ota1_row_x 30.2
set ota1_y_r1a 6.0
set ota1_y_r1b 12.1
set ota1_y_r2 19.0
set ota1_y_r3 25.2
set ota1_y_r4 34.8
set ota1_y_r5 41.6
set ota1_y_r6 [expr {48.7 + $ota1_rise / 2.0}]

# MATCHED ORDERS
# One letter a unit, left to right at one pitch in its row: A is the first device of the
# pair, B the second, C the bias device that shares the row. tests/test_layout.py reads
# these lists and checks every centroid, so keep each on one line.
#   input    XM1, XM2: two fingers about a shared drain
#   source   XM3, XM4, XMB3: two fingers about a shared drain
#   cascode  XM5, XM6: a two-finger device about its own drain
#   sinkcas  XM7, XM8: a one-finger device, every one facing the same way
#   mirror   XM9, XM10: one finger; the strips alternate drain and source from a drain at the
#            left, so even and odd places face opposite ways
#   cmfb     XM11, XM12: two fingers about a shared drain
set ota1_orders {
    input    {A B B A}
    source   {A B B A B C A A B A B}
    cascode  {A B B A A B B A}
    sinkcas  {A B B A}
    mirror   {A B B A}
    cmfb     {A B B A}
}

# Strips of a row from its order: the drain of each letter's device, with the source between
proc ota1_strips {order source drains} {
    set strips $source
    foreach unit [dict get $::ota1_orders $order] {
        lappend strips [dict get $drains $unit] $source
    }
    return $strips
}

# Strips of a row of single fingers, drain and source in turn from a drain at the left. Two
# fingers about a drain strip must be of one device.
proc ota1_alternate {order source drains} {
    set units [dict get $::ota1_orders $order]
    set strips [list [dict get $drains [lindex $units 0]]]
    for {set k 1} {$k <= [llength $units]} {incr k} {
        if {$k % 2} {
            lappend strips $source
        } elseif {$k == [llength $units]} {
            lappend strips [dict get $drains [lindex $units end]]
        } else {
            set left [lindex $units [expr {$k - 1}]]
            if {$left ne [lindex $units $k]} {
                error "order $order puts two devices about one drain at finger $k"
            }
            lappend strips [dict get $drains $left]
        }
    }
    return $strips
}

# GEOMETRY HELPERS
proc ota1_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ota1_rect {layer x0 y0 x1 y1} {
    set left [ota1_snap [expr {min($x0, $x1)}]]
    set right [ota1_snap [expr {max($x0, $x1)}]]
    set bottom [ota1_snap [expr {min($y0, $y1)}]]
    set top [ota1_snap [expr {max($y0, $y1)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc ota1_square {layer x y size} {
    set half [expr {$size / 2.0}]
    ota1_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 runs on past a via1 vertically, metal2 horizontally
proc ota1_via1 {x y} {
    ota1_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    ota1_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    ota1_square via1 $x $y 0.26
}

# metal4 spine down to a metal2 track
proc ota1_via_stack {x y} {
    ota1_square via3 $x $y 0.32
    ota1_square metal3 $x $y 0.6
    ota1_rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    ota1_square via2 $x $y 0.28
}

proc ota1_place {generator x y args} {
    box 0 0 0 0
    magic::gencell sky130::$generator ota1_new {*}$args
    set def [instance list celldef ota1_new]
    select cell ota1_new
    delete
    box [ota1_snap $x]um [ota1_snap $y]um [ota1_snap $x]um [ota1_snap $y]um
    getcell $def child 0 0 parent [ota1_snap $x]um [ota1_snap $y]um
}

# TRACKS
# Every net has a metal1 column at the left of the rows. A metal2 track belongs to one
# net, is keyed by its height and runs from the column to the rightmost point that needs it.
proc ota1_track {net y x {via 1}} {
    global ota1_tracks
    set key [ota1_snap $y]
    set far $x
    if {[dict exists $ota1_tracks $key]} {
        lassign [dict get $ota1_tracks $key] owner reach
        if {$owner ne $net} {
            error "track at $key is $owner, not $net"
        }
        set far [expr {max($x, $reach)}]
    }
    dict set ota1_tracks $key [list $net $far]
    if {$via} {
        ota1_via1 $x $y
    }
}

# Heights of the tracks that a row's strips reach, one net a track from below the row
proc ota1_over {y below pitch nets} {
    set over [dict create]
    set i 0
    foreach net $nets {
        dict set over $net [expr {$y - $below + $pitch * $i}]
        incr i
    }
    return $over
}

proc ota1_draw_tracks {} {
    global ota1_tracks ota1_columns ota1_spans
    dict for {y entry} $ota1_tracks {
        lassign $entry net reach
        set column [dict get $ota1_columns $net]
        ota1_rect metal2 [expr {min($column, $reach) - 0.13}] [expr {$y - 0.13}] \
            [expr {max($column, $reach) + 0.13}] [expr {$y + 0.13}]
        ota1_via1 $column $y
        ota1_span $net $y
    }
}

proc ota1_span {net y} {
    global ota1_spans
    if {[dict exists $ota1_spans $net]} {
        lassign [dict get $ota1_spans $net] low high
        dict set ota1_spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set ota1_spans $net [list $y $y]
    }
}

proc ota1_draw_columns {} {
    global ota1_columns ota1_spans ota1_wide
    dict for {net x} $ota1_columns {
        if {![dict exists $ota1_spans $net]} {
            error "net $net has no connection"
        }
        lassign [dict get $ota1_spans $net] low high
        set half 0.13
        if {[dict exists $ota1_wide $net]} {
            set half [expr {[dict get $ota1_wide $net] / 2.0}]
        }
        ota1_rect metal1 [expr {$x - $half}] [expr {$low - 0.16}] [expr {$x + $half}] [expr {$high + 0.16}]
    }
}

# MULTI-FINGER DEVICES
# Both gate contacts are drawn. Sources and drains reach tracks over the diffusion;
# gates join in bars of like fingers on the side named in sides (t or b) and reach a
# channel track through one stub per bar.
proc ota1_mos {generator w l x y strips gates sides over channel} {
    set nf [llength $gates]
    ota1_place $generator $x $y w $w l $l nf $nf guard 0 topc 1 botc 1
    set pitch [expr {$l + 0.29}]

    # sources and drains
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $strips $j]
        set sx [expr {$x + ($j - $nf / 2.0) * $pitch}]
        ota1_track $net [dict get $over $net] $sx
    }

    # gate bars and stubs; the PMOS contacts sit further from the diffusion
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set reach [expr {[string match *pfet* $generator] ? 0.32 : 0.275}]
    set k 0
    while {$k < $nf} {
        set net [lindex $gates $k]
        set side [lindex $sides $k]
        set last $k
        while {$last + 1 < $nf && [lindex $gates [expr {$last + 1}]] eq $net
               && [lindex $sides [expr {$last + 1}]] eq $side} {
            incr last
        }
        if {$net eq "-"} {
            incr k
            continue
        }
        set x0 [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch - $half}]
        set x1 [expr {$x + ($last - ($nf - 1) / 2.0) * $pitch + $half}]
        set sign [expr {$side eq "t" ? 1 : -1}]
        set pad [expr {$y + $sign * ($w / 2.0 + $reach)}]
        ota1_rect metal1 $x0 [expr {$pad - 0.115}] $x1 [expr {$pad + 0.115}]
        set track [dict get $channel $net]
        set stub [expr {$x + (($k + $last) / 2.0 - ($nf - 1) / 2.0) * $pitch}]
        ota1_rect metal1 [expr {$stub - 0.13}] $pad [expr {$stub + 0.13}] $track
        ota1_track $net $track $stub
        set k [expr {$last + 1}]
    }
}

# dummy gate tied to its left strip at the top contact
proc ota1_dummy {x y} {
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 5 1 $x $y {vss vss} {-} {t} [list vss [expr {$y + 2.07}]] {}
    ota1_rect metal1 [expr {$x - 0.76}] [expr {$y + 2.2}] $x [expr {$y + 2.89}]
}

# SINGLE-FINGER DEVICES
# The gate contact is drawn on the side away from the shared channel, so the strips can
# run straight into it. An up device has its strips rising and its gate stub falling.
proc ota1_single {generator w l x y left gate right dir strip_channel gate_channel} {
    # The generator centres the whole cell, not the diffusion, so the strip top and the pad
    # bottom sit off the origin by the one gate contact's half height.
    set pmos [string match pfet* $generator]
    set top [expr {$w / 2.0 + ($pmos ? 0.18 : 0.155)}]
    set padlow [expr {-($w / 2.0 + ($pmos ? 0.255 : 0.235))}]
    set sx [expr {$l / 2.0 + 0.145}]
    if {$dir eq "up"} {
        ota1_place sky130_fd_pr__$generator $x $y w $w l $l nf 1 guard 0 topc 0 botc 1
        set middle [expr {$y + $top - $w / 2.0}]
        set pad [expr {$y + $padlow + 0.115}]
    } else {
        ota1_place sky130_fd_pr__$generator $x $y w $w l $l nf 1 guard 0 topc 1 botc 0
        set middle [expr {$y - $top + $w / 2.0}]
        set pad [expr {$y - $padlow - 0.115}]
    }
    foreach net [list $left $right] side {-1 1} {
        set track [dict get $strip_channel $net]
        set px [expr {$x + $side * $sx}]
        ota1_rect metal1 [expr {$px - 0.115}] $middle [expr {$px + 0.115}] $track
        ota1_track $net $track $px
    }
    set track [dict get $gate_channel $gate]
    ota1_rect metal1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] $track
    ota1_track $gate $track $x
}

# TAP RINGS
proc ota1_ring {diff contact x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        ota1_rect $diff [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
        ota1_rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
    }
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        ota1_rect $contact [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        ota1_rect $contact [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
}

# ring edge to a rail column
proc ota1_tie {x y} {
    ota1_rect mcon [expr {$x - 0.3}] [expr {$y - 0.085}] [expr {$x + 0.3}] [expr {$y + 0.085}]
}

# MIM UNITS
# The top plate is reached on the metal4 over the capacitor and the bottom plate on the
# metal4 strip at the right. Both spines run to the bus on the far side from the other row.
proc ota1_mim {w x y top bottom bus} {
    ota1_place sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $w
    set spine [expr {$x - 0.73}]
    set strip [expr {$x + $w / 2.0 + 0.67}]
    set ytop [dict get $bus $top]
    set ybottom [dict get $bus $bottom]
    set end [expr {$ytop > $y ? 0.35 : -0.35}]
    ota1_rect metal4 [expr {$spine - 0.5}] $y [expr {$spine + 0.5}] [expr {$ytop + $end}]
    ota1_rect metal4 [expr {$strip - 0.24}] $y [expr {$strip + 0.24}] [expr {$ybottom + $end}]
    ota1_via_stack $spine $ytop
    ota1_via_stack $strip $ybottom
    ota1_track $top $ytop $spine 0
    ota1_track $bottom $ybottom $strip 0
}

# The CMFB units sit between the two rows of load units and reach the buses on metal2,
# which is free under the capacitors. The top plate leaves on metal4 to a metal3 island
# at the left, clear of every capacitor by the capm to metal3 spacing.
proc ota1_mim_middle {x y} {
    ota1_place sky130_fd_pr__cap_mim_m3_1 $x $y w 10 l 10
    set island [expr {$x - 7.45}]
    ota1_rect metal4 [expr {$island - 0.3}] [expr {$y - 0.3}] [expr {$x - 5.2}] [expr {$y + 0.3}]
    ota1_via_stack $island $y
    set bottom [expr {$x + 4.89}]
    ota1_rect metal2 [expr {$bottom - 0.19}] [expr {$y - 0.14}] [expr {$bottom + 0.19}] [expr {$y + 0.14}]
    ota1_square via2 $bottom $y 0.28
    return [list $island $bottom]
}

proc ota1_riser {net x y bus} {
    set track [dict get $bus $net]
    ota1_rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track
    ota1_track $net $track $x 0
}

# CELL
proc draw_ota1 {} {
    global ota1_ports ota1_order ota1_inner ota1_wide ota1_pad_y ota1_top ota1_row_x ota1_rise
    global ota1_y_r1a ota1_y_r1b ota1_y_r2 ota1_y_r3 ota1_y_r4 ota1_y_r5 ota1_y_r6
    global ota1_tracks ota1_columns ota1_spans ota1_orders

    load ota1
    box -1000um -1000um 1000um 1000um
    select area
    delete
    set ota1_tracks [dict create]
    set ota1_columns [dict create]
    set ota1_spans [dict create]

    # columns in port order
    set x 1.6
    set shields {}
    foreach net $ota1_order {
        if {$net eq "shield"} {
            lappend shields $x
            set x [expr {$x + 0.8}]
        } elseif {[dict exists $ota1_wide $net]} {
            set x [expr {$x + 0.4}]
            dict set ota1_columns $net $x
            set x [expr {$x + 1.0}]
        } else {
            dict set ota1_columns $net $x
            set x [expr {$x + 0.8}]
        }
    }
    foreach net $ota1_inner {
        dict set ota1_columns $net $x
        set x [expr {$x + 0.8}]
    }

    # CHANNEL TRACKS
    set bus_low {outp 1.2 outn 1.66 a2n 2.12 b2 2.58 a2p 3.04}
    set ch_r1 {ib 8.9 cmc 9.36}
    set ch_r1r2 {ib 14.9 inp 15.36 inn 15.82}
    set ch_r2r3 {vbnc 22.3 pd_a 22.76 phi2 23.22 phi1 23.68}
    set shared [dict create]
    set i 0
    foreach net {outp outn a1p a1n b1 cmc vcm ib a2p a2n b2 vss vbnc vdda vbp vbpc} {
        dict set shared $net [expr {26.3 + 0.46 * $i}]
        incr i
    }
    set ch_r4r5 {phi1b 36.5 phi2b 36.96 pdb_a 37.42 vbpc 37.88}
    set ch_r5r6 {vbp 45.5}
    set bus_high [dict create]
    set i 0
    foreach net {a1p b1 a1n outp outn} {
        dict set bus_high $net [expr {53.8 + $ota1_rise + 0.46 * $i}]
        incr i
    }

    set x0 $ota1_row_x

    # ROW 1A: TAIL SOURCE AND SINK MIRRORS
    set y $ota1_y_r1a
    set over [ota1_over $y 0.5 0.5 {sinkn vss sinkp tail}]
    set strips {}
    for {set j 0} {$j < 12} {incr j} { lappend strips vss tail }
    lappend strips vss
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 4 2 [expr {$x0 + 13.885}] $y $strips \
        [lrepeat 12 ib] [lrepeat 12 t] $over $ch_r1
    # XM9 (A) and XM10 (B), W = 4 each as two fingers of 2, so the pair can share a centroid
    set strips [ota1_alternate mirror vss {A sinkn B sinkp}]
    set fingers [expr {[llength $strips] - 1}]
    set half [expr {$fingers * 1.145 + 0.145}]
    set x [expr {$x0 + 27.77 + 0.6 + $half}]
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 2 2 $x $y $strips [lrepeat $fingers ib] [lrepeat $fingers t] \
        $over $ch_r1
    # the tap ring and the load capacitors follow the widest row
    set ring_x [expr {$x + $half + 0.76}]

    # ROW 1B: BIAS MIRRORS AND CMFB SINKS
    set y $ota1_y_r1b
    set over [ota1_over $y 1.5 0.5 {ib nb2 vbpc vss sinkn sinkp}]
    # XMB1, XMB2 (two fingers each) and XMB4 (one, for half the current)
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 4 2 [expr {$x0 + 7.015}] $y \
        {vss ib vss nb2 vss vbpc} [lrepeat 5 ib] [lrepeat 5 t] $over $ch_r1r2
    # XM11 (A) and XM12 (B), W = 12 each as four fingers of 3, so both split their fingers
    # two each way
    set strips [ota1_strips cmfb vss {A sinkn B sinkp}]
    set fingers [expr {[llength $strips] - 1}]
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 3 2 [expr {$x0 + 14.03 + 0.6 + $fingers * 1.145 + 0.145}] $y \
        $strips [lrepeat $fingers cmc] [lrepeat $fingers b] $over $ch_r1

    # ROW 2: INPUT PAIR AND NMOS CASCODES
    set y $ota1_y_r2
    set over [ota1_over $y 2.07 0.46 {nb2 vbp sinkn outn tail foldn foldp sinkp outp vss}]
    set gate_channel [dict merge $ch_r1r2 $ch_r2r3]
    set x [expr {$x0 + 1.435}]
    # XMB2C
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 5 1 $x $y {nb2 vbp nb2} {vbnc vbnc} {t t} $over $gate_channel
    set x [expr {$x + 1.435 + 0.6 + 0.79}]
    ota1_dummy $x $y
    set x [expr {$x + 0.79 + 0.6 + 5.305}]
    # XM1 (A: inp, foldn) and XM2 (B: inn, foldp), both gates reached from below
    set gates {}
    foreach unit [dict get $ota1_orders input] {
        lappend gates {*}[lrepeat 2 [dict get {A inp B inn} $unit]]
    }
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 5 1 $x $y [ota1_strips input tail {A foldn B foldp}] \
        $gates [lrepeat 8 b] $over $gate_channel
    set x [expr {$x + 5.305 + 0.6 + 0.79}]
    ota1_dummy $x $y
    # XM7 (A) and XM8 (B)
    foreach unit [dict get $ota1_orders sinkcas] {
        set x [expr {$x + 0.79 + 0.6 + 0.79}]
        set strips [dict get {A {sinkn outn} B {sinkp outp}} $unit]
        ota1_mos sky130_fd_pr__nfet_01v8_lvt 5 1 $x $y $strips {vbnc} {t} $over $gate_channel
    }

    # ROW 3: NMOS SWITCHES, POWER-DOWN, CASCODE BIAS DIODE
    # ROW 4: PMOS SWITCHES, POWER-DOWN, CASCODE BIAS
    # Each PMOS switch sits over its NMOS partner, so both reach the same tracks.
    set switches {
        outp a1p phi1   outn a1n phi1   cmc b1 phi1
        a1p vcm phi2    a1n vcm phi2    b1 ib phi2
        outp a2p phi2   outn a2n phi2   cmc b2 phi2
        a2p vcm phi1    a2n vcm phi1    b2 ib phi1
    }
    set x [expr {$x0 + 0.5}]
    foreach {left right phase} $switches {
        ota1_single nfet_01v8_lvt 0.5 0.15 $x $ota1_y_r3 $left $phase $right up $shared $ch_r2r3
        ota1_single pfet_01v8_lvt 1 0.35 $x $ota1_y_r4 $left ${phase}b $right down $shared $ch_r4r5
        set x [expr {$x + 1.5}]
    }
    # XMP1, XMP2, XMP3, XMB7 (its gate stub shares the via of the XM7/XM8 unit above)
    set x [expr {$x0 + 18.8}]
    foreach net {ib vbnc cmc} {
        ota1_single nfet_01v8 1 0.5 $x $ota1_y_r3 $net pd_a vss up $shared $ch_r2r3
        set x [expr {$x + 1.5}]
    }
    ota1_single nfet_01v8_lvt 0.5 2 [expr {$x0 + 24.19}] $ota1_y_r3 vbnc vbnc vss up $shared $ch_r2r3
    # XMP4, XMP5, XMB5, XMB6
    ota1_single pfet_01v8 1 0.5 [expr {$x0 + 26.4}] $ota1_y_r4 vbp pdb_a vdda down $shared $ch_r4r5
    ota1_single pfet_01v8 1 0.5 [expr {$x0 + 27.9}] $ota1_y_r4 vbpc pdb_a vdda down $shared $ch_r4r5
    ota1_single pfet_01v8 1.6 1 [expr {$x0 + 29.6}] $ota1_y_r4 vbpc vbpc vdda down $shared $ch_r4r5
    ota1_single pfet_01v8 1.6 1 [expr {$x0 + 31.6}] $ota1_y_r4 vbnc vbpc vdda down $shared $ch_r4r5

    # ROW 5: PMOS CASCODES
    set y $ota1_y_r5
    set over [ota1_over $y 1.5 0.6 {foldn outn foldp outp nb3 vbp}]
    set x [expr {$x0 + 0.935}]
    # XM5 (A) and XM6 (B)
    foreach unit [dict get $ota1_orders cascode] {
        set strips [dict get {A {foldn outn foldn} B {foldp outp foldp}} $unit]
        ota1_mos sky130_fd_pr__pfet_01v8 6 0.5 $x $y $strips {vbpc vbpc} {b b} $over $ch_r4r5
        set x [expr {$x + 2.47}]
    }
    # XMB3C
    set x [expr {$x - 0.935 + 1.725}]
    ota1_mos sky130_fd_pr__pfet_01v8 6 0.5 $x $y {nb3 vbp nb3 vbp nb3} [lrepeat 4 vbpc] [lrepeat 4 b] \
        $over $ch_r4r5

    # ROW 6: PMOS SOURCES
    # XM3 (A), XM4 (B) and XMB3 (C)
    set y $ota1_y_r6
    set over [dict create vdda [expr {$y - 0.9}] foldn [expr {$y - 0.3}] foldp [expr {$y + 0.3}] \
        nb3 [expr {$y + 0.9}]]
    set strips [ota1_strips source vdda {A foldn B foldp C nb3}]
    set fingers [expr {[llength $strips] - 1}]
    ota1_mos sky130_fd_pr__pfet_01v8 10 1 [expr {$x0 + 14.335}] $y $strips [lrepeat $fingers vbp] \
        [lrepeat $fingers b] $over $ch_r5r6

    # MIM UNITS
    set x [expr {$ring_x + 2.4}]
    set top_row {outp outn outp}
    set bottom_row {outn outp outn}
    for {set c 0} {$c < 3} {incr c} {
        set ux [expr {$x + 8.73 + $c * 18.96}]
        set a [lindex $top_row $c]
        set b [expr {$a eq "outp" ? "outn" : "outp"}]
        ota1_mim 15.6 $ux 44.2 $a $b $bus_high
        set a [lindex $bottom_row $c]
        set b [expr {$a eq "outp" ? "outn" : "outp"}]
        ota1_mim 15.6 $ux 12.8 $a $b $bus_low
    }
    # XC1 and XC2 rise to the upper bus, XC3 and XC4 fall to the lower one. The bus
    # tracks step so that no riser crosses a track of another net.
    set y 28.5
    lassign [ota1_mim_middle [expr {$x + 8.0}] $y] island bottom
    ota1_riser a1p $island $y $bus_high
    ota1_riser b1 $bottom $y $bus_high
    set join $bottom
    lassign [ota1_mim_middle [expr {$x + 22.2}] $y] island bottom
    ota1_riser a1n $island $y $bus_high
    ota1_rect metal2 [expr {$join - 0.15}] [expr {$y - 2.15}] [expr {$bottom + 0.15}] [expr {$y - 1.85}]
    ota1_rect metal2 [expr {$join - 0.15}] [expr {$y - 2.0}] [expr {$join + 0.15}] $y
    ota1_rect metal2 [expr {$bottom - 0.15}] [expr {$y - 2.0}] [expr {$bottom + 0.15}] $y
    lassign [ota1_mim_middle [expr {$x + 36.4}] $y] island bottom
    ota1_riser a2p $island $y $bus_low
    ota1_riser b2 $bottom $y $bus_low
    set join $bottom
    lassign [ota1_mim_middle [expr {$x + 50.6}] $y] island bottom
    ota1_riser a2n $island $y $bus_low
    ota1_rect metal2 [expr {$join - 0.15}] [expr {$y + 1.85}] [expr {$bottom + 0.15}] [expr {$y + 2.15}]
    ota1_rect metal2 [expr {$join - 0.15}] $y [expr {$join + 0.15}] [expr {$y + 2.0}]
    ota1_rect metal2 [expr {$bottom - 0.15}] $y [expr {$bottom + 0.15}] [expr {$y + 2.0}]

    # WIRES
    foreach net $ota1_ports {
        ota1_span $net $ota1_pad_y
    }
    set ring_top [expr {52.6 + $ota1_rise}]
    foreach {net y} [list vss 0.5 vss 26.8 vdda 28.8 vdda $ring_top] {
        ota1_span $net $y
        ota1_tie [dict get $ota1_columns $net] $y
    }
    ota1_draw_tracks
    ota1_draw_columns
    foreach x $shields {
        ota1_rect metal1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] [expr {56.0 + $ota1_rise}]
        foreach y {0.5 26.8} {
            ota1_square mcon $x $y 0.17
        }
    }

    # WELLS AND TAP RINGS
    ota1_rect nwell 0.0 27.8 [expr {$ring_x + 0.8}] [expr {$ring_top + 0.8}]
    ota1_ring psd psc 0.5 0.5 $ring_x 26.8
    ota1_ring nsd nsc 0.5 28.8 $ring_x $ring_top

    # PINS
    set index 1
    foreach net $ota1_ports {
        set x [dict get $ota1_columns $net]
        set half 0.3
        if {[dict exists $ota1_wide $net]} {
            set half [expr {[dict get $ota1_wide $net] / 2.0}]
            ota1_rect via1 [expr {$x - $half}] [expr {$ota1_pad_y - 0.13}] \
                [expr {$x + $half}] [expr {$ota1_pad_y + 0.13}]
        } else {
            ota1_via1 $x $ota1_pad_y
        }
        ota1_rect metal2 [expr {$x - $half}] [expr {$ota1_pad_y - $half}] [expr {$x + $half}] $ota1_top
        label $net center metal2
        port make $index
        incr index
    }

    select top cell
    writeall force
}

draw_ota1

load ota1
select top cell
lassign [box_um] ota_x0 ota_y0 ota_x1 ota_y1
foreach name {inp inn outp outn vcm ib phi1 phi1b phi2 phi2b pd_a pdb_a vdda vss} {
    findlabel $name
    lassign [box_um] x0 y0 x1 y1
    set ota_pin($name) [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

fresh integrator1

# ARRAY
# Core of 9 x 5 units in a ring of dummies. The negative side's units are the positive side's
# turned by 180 degrees about the centre unit, and every capacitor has its centroid on that unit.
# Top row first.
#   S, s: Cs of the positive and negative side; C, c: C_CDS; F, f: Cf; D: dummy
set pattern {
    DFsfDSFfD
    fFfCDcFfF
    FScfDFCsf
    fFfCDcFfF
    DFfsDFSfD
}
set pitch_x 18.6
set pitch_y 19.6

# Top (met5 track) and bottom (met2 track) net of each unit kind. Cs and Cf have their bottom
# plates, with the plate's parasitic to the substrate, on driven nodes (ap, an and the outputs).
array set top_net    {S xp s xn C xp c xn F yp f yn}
array set bottom_net {S ap s an C gp c gn F outp f outn D vss}

# Track offsets from a row's centre: met5 over the top plates, met2 under the bottom plates.
# A floating node of one side never runs beside the other side's. Each OTA input runs at the
# outer edge beside its own side's output, away from the switched input nodes.
array set top_track    {xp -8.0 yp -4.8 yn 4.8 xn 8.0}
array set bottom_track {gp -3.6 outp -2.4 ap -1.2 vss 0.0 an 1.2 outn 2.4 gn 3.6}

# Positive-side nets leave the array on the left, negative-side nets on the right
proc side {net} {
    if {$net in {ap xp yp gp outp}} { return -1 }
    if {$net eq "vss"} { return -1 }
    return 1
}

proc unit_x {column} { expr {($column - 4) * $::pitch_x} }
proc unit_y {row} { expr {($row - 2) * $::pitch_y} }

set rows [lreverse $pattern]
for {set row -1} {$row <= 5} {incr row} {
    for {set column -1} {$column <= 9} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        place cap_unit $x $y
        if {$row < 0 || $row > 4 || $column < 0 || $column > 8} {
            set kind R
        } else {
            set kind [string index [lindex $rows $row] $column]
        }
        set unit_kind($column,$row) $kind

        # dummies: top plate shorted to the bottom plate's strip
        if {$kind in {D R}} {
            rect m4 [expr {$x + 6.8}] [expr {$y - 7.5}] [expr {$x + 8.3}] [expr {$y + 7.5}]
            continue
        }

        # top plate grown to reach every met5 track of its row
        rect m4 [expr {$x - 8.335}] [expr {$y - 8.6}] [expr {$x + 6.875}] [expr {$y + 8.6}]
        via via4 [expr {$x - 0.73}] [expr {$y + $top_track($top_net($kind))}]
        via via2 [expr {$x + 7.55}] [expr {$y + $bottom_track($bottom_net($kind))}]
    }
}

# Dummy ring: met3 bridges between neighbours, and a via down to each core row's vss track
for {set row -1} {$row <= 5} {incr row} {
    for {set column -1} {$column <= 9} {incr column} {
        if {$unit_kind($column,$row) ne "R"} { continue }
        set x [unit_x $column]
        set y [unit_y $row]
        if {$column < 9 && $unit_kind([expr {$column + 1}],$row) eq "R"} {
            rect m3 [expr {$x + 8.5}] [expr {$y - 3}] [expr {$x + $pitch_x - 8.5}] [expr {$y + 3}]
        }
        if {$row < 5 && $unit_kind($column,[expr {$row + 1}]) eq "R"} {
            rect m3 [expr {$x - 3}] [expr {$y + 7.9}] [expr {$x + 3}] [expr {$y + $pitch_y - 7.9}]
        }
        if {$row >= 0 && $row <= 4} {
            via via2 [expr {$x + 7.55}] $y
        }
    }
}
foreach row {0 1 2 3 4} {
    foreach column {0 1 2 3 4 5 6 7 8} {
        if {$unit_kind($column,$row) eq "D"} {
            via via2 [expr {[unit_x $column] + 7.55}] [unit_y $row]
        }
    }
}

# FLOOR PLAN
# A bank of seven switches on each side of the array, each bank with a bus of met3 lines.
# Below the array runs a channel of met2 lines, and OTA1 sits under it.
set channel {gp outp vss outn gn vdda vcm refp refn phi1 phi1b phi1e phi1eb phi2 phi2b dp dpb dn dnb rst rstb ib pd_a pdb_a}
set channel_top -69.0
set channel_pitch 1.0
set index 0
foreach net $channel {
    set channel_y($net) [expr {$channel_top - $index * $channel_pitch}]
    incr index
}
set channel_bottom [expr {$channel_top - ($index - 1) * $channel_pitch}]

# OTA inputs centred under the array, so gp and gn run the same length
set ota_dx [expr {-([lindex $ota_pin(inp) 0] + [lindex $ota_pin(inn) 0]) / 2.0}]
set ota_dy [expr {$channel_bottom - 3.0 - $ota_y1}]
place ota1 $ota_dx $ota_dy

# Bus lines from the array side outwards, the first 2 um clear of the ring's bottom plates
set bus {out g y x a rstb rst phi2b phi2 phi1eb phi1e dnb dn dpb dp phi1b phi1 vcm refn refp vin vss vdda}
set bus_edge [expr {-5 * $pitch_x - 10.73}]
proc line_x {net} {
    lassign [split $net :] side name
    set index [lsearch -exact $::bus $name]
    expr {-$side * ($::bus_edge - $index * 1.0)}
}

# Join a point to its bus line
proc to_line {side net layer x y} {
    set lx [line_x $side:$net]
    hwire $layer $x $lx $y 0.4
    via via2 $lx $y
    lappend ::line_points($side:$net) $y
}

# SWITCH BANKS
# a, b, en, enb of each switch, top down; the negative bank is the mirror image with the
# DAC references exchanged. A switch's met2 stubs fill the height between two rows' met2
# tracks (row centre + 4.0 to + 15.6), so the switches sit at these heights.
set switch_y {60.63 48.63 29.015 9.415 -10.185 -29.785 -49.4}
set bank_x [expr {$bus_edge - ([llength $bus] - 1) * 1.0 - 1.0 - 4.6}]
set switches {
    {vin a phi1 phi1b}
    {a refp dp dpb}
    {a refn dn dnb}
    {x vcm phi1e phi1eb}
    {y x phi2 phi2b}
    {y g phi1e phi1eb}
    {out y rst rstb}
}
foreach side {-1 1} {
    set origin_x [expr {-$side * $bank_x}]
    set index 0
    foreach switch $switches {
        set origin_y [lindex $switch_y $index]
        if {$side < 0} {
            place tg $origin_x $origin_y
        } else {
            place tg $origin_x $origin_y h
            set switch [string map {refp refn refn refp} $switch]
        }
        foreach terminal {a b en enb vdd vss} net [concat $switch vdda vss] {
            to_line $side $net m2 [expr {$origin_x - $side * 4.6}] [expr {$origin_y + $tg_terminal($terminal)}]
        }
        incr index
    }
}

# ARRAY TRACKS
foreach row {0 1 2 3 4} {
    set y [unit_y $row]
    foreach net [array names top_track] {
        set xs {}
        foreach column {0 1 2 3 4 5 6 7 8} {
            set kind $unit_kind($column,$row)
            if {[info exists top_net($kind)] && $top_net($kind) eq $net} {
                lappend xs [expr {[unit_x $column] - 0.73}]
            }
        }
        if {$xs eq ""} { continue }
        set side [side $net]
        set name [string range $net 0 end-1]
        set ty [expr {$y + $top_track($net)}]
        set lx [line_x $side:$name]
        set far [expr {$side < 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
        hwire m5 $lx $far $ty 1.6
        via via4 $lx $ty
        via via3 $lx $ty
        lappend line_points($side:$name) $ty
    }
    foreach net [array names bottom_track] {
        set xs {}
        for {set column -1} {$column <= 9} {incr column} {
            set kind $unit_kind($column,$row)
            if {$kind eq "R"} { set kind D }
            if {$bottom_net($kind) eq $net} {
                lappend xs [expr {[unit_x $column] + 7.55}]
            }
        }
        if {$xs eq ""} { continue }
        set side [side $net]
        set name [expr {$net eq "vss" ? "vss" : [string range $net 0 end-1]}]
        set ty [expr {$y + $bottom_track($net)}]
        set far [expr {$side < 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
        to_line $side $name m2 $far $ty
    }
}

# CHANNEL
# Nets of both banks cross the whole channel. The OTA's own nets start at the left edge,
# and its inputs and outputs join only their own side's bank, each input beside its output.
set left_edge [expr {[line_x -1:vdda] - 1.5}]
set right_edge [expr {-$left_edge}]
foreach net $channel {
    set y $channel_y($net)
    switch -- $net {
        gp - outp { set from [line_x -1:[string range $net 0 end-1]] }
        gn - outn { set from [line_x 1:[string range $net 0 end-1]] }
        default   { set from $left_edge }
    }
    set to $from
    if {$net in $bus} {
        foreach side {-1 1} {
            via via2 [line_x $side:$net] $y
            lappend line_points($side:$net) $y
        }
        set to $right_edge
    }
    foreach {ota_name ota_net} {inp gn inn gp outp outp outn outn vcm vcm ib ib phi1 phi1 phi1b phi1b
                                 phi2 phi2 phi2b phi2b pd_a pd_a pdb_a pdb_a vdda vdda vss vss} {
        if {$ota_net ne $net} { continue }
        lassign $ota_pin($ota_name) px py
        set px [expr {$px + $ota_dx}]
        set py [expr {$py + $ota_dy}]
        via via2 $px $py
        vwire m3 $px $py $y 0.4
        via via2 $px $y
        if {abs($px - $from) > abs($to - $from)} { set to $px }
    }
    if {$net in {gp outp gn outn}} {
        set side [side $net]
        via via2 $from $y
        lappend line_points($side:[string range $net 0 end-1]) $y
    }
    hwire m2 $from $to $y [expr {$net in {vdda vss} ? 0.8 : 0.4}]
}

# Bus lines, each from its lowest to its highest tap
foreach key [array names line_points] {
    set ys $line_points($key)
    vwire m3 [line_x $key] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.5
}

# INNER NET NAMES
foreach side {-1 1} {
    foreach name {a x y g} {
        set net [expr {$side < 0 ? "${name}p" : "${name}n"}]
        set y [tcl::mathfunc::max {*}$line_points($side:$name)]
        box [line_x $side:$name]um ${y}um [line_x $side:$name]um ${y}um
        label $net FreeSans 0.3um 0 0 0 c m3
    }
}

# PORTS
foreach net {vinp vinn outp outn vcm refp refn ib phi1 phi1b phi1e phi1eb phi2 phi2b
             dp dpb dn dnb rst rstb pd_a pdb_a vdda vss} {
    switch -- $net {
        vinp { pin $net m3 [line_x -1:vin] [lindex $line_points(-1:vin) 0] }
        vinn { pin $net m3 [line_x 1:vin] [lindex $line_points(1:vin) 0] }
        outp { pin $net m2 [line_x -1:out] $channel_y($net) }
        outn { pin $net m2 [line_x 1:out] $channel_y($net) }
        default { pin $net m2 $left_edge $channel_y($net) }
    }
}

# OUTPUT
select top cell
puts "integrator1: [box_um] um"
gds write integrator1.gds
foreach cell {tg ota1} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
