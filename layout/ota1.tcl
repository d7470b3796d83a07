# PORTS AND COLUMNS
set ota1_ports {inp inn outp outn vcm ib phi1 phi1b phi2 phi2b pd_a pdb_a vdda vss}
# Grounded lines between the input columns and next to the outputs, because a few fF
# from an output to an input is multiplied by the loop gain
set ota1_order {inp shield inn shield outp outn vcm ib phi1 phi1b phi2 phi2b pd_a pdb_a vdda vss}
set ota1_inner {foldn foldp tail sinkn sinkp cmc nb2 nb3 vbp vbpc vbnc a1p a1n b1 a2p a2n b2}
set ota1_wide {vdda 1.0 vss 1.0}
set ota1_pad_y 56.6
set ota1_top 57.1

# ROW ORIGINS
set ota1_row_x 30.2
set ota1_y_r1a 6.0
set ota1_y_r1b 12.1
set ota1_y_r2 19.0
set ota1_y_r3 25.2
set ota1_y_r4 34.8
set ota1_y_r5 41.6
set ota1_y_r6 48.7

# Strip top and pad bottom of nf=1 devices drawn with one gate contact, measured from
# the generator's origin, because the generator centres the whole cell, not the diffusion
set ota1_offsets {
    nfet_01v8_lvt,0.5,0.15 {0.405 -0.485}
    pfet_01v8_lvt,1,0.35 {0.68 -0.755}
    nfet_01v8,1,0.5 {0.655 -0.735}
    pfet_01v8,1,0.5 {0.68 -0.755}
    nfet_01v8_lvt,1,2 {0.655 -0.735}
    pfet_01v8,2,1 {1.18 -1.255}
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
    global ota1_offsets
    lassign [dict get $ota1_offsets "$generator,$w,$l"] top padlow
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
    global ota1_ports ota1_order ota1_inner ota1_wide ota1_pad_y ota1_top ota1_row_x
    global ota1_y_r1a ota1_y_r1b ota1_y_r2 ota1_y_r3 ota1_y_r4 ota1_y_r5 ota1_y_r6
    global ota1_tracks ota1_columns ota1_spans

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
    set bus_high {a1p 53.8 b1 54.26 a1n 54.72 outp 55.18 outn 55.64}

    set x0 $ota1_row_x

    # ROW 1A: TAIL SOURCE
    set y $ota1_y_r1a
    set over [dict create vss [expr {$y - 0.5}] tail [expr {$y + 0.5}]]
    set strips {}
    for {set j 0} {$j < 12} {incr j} { lappend strips vss tail }
    lappend strips vss
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 4 2 [expr {$x0 + 13.885}] $y $strips \
        [lrepeat 12 ib] [lrepeat 12 t] $over $ch_r1

    # ROW 1B: BIAS MIRRORS AND CURRENT SINKS
    set y $ota1_y_r1b
    set over [dict create]
    set i 0
    foreach net {vss ib nb2 vbpc sinkn sinkp} {
        dict set over $net [expr {$y - 1.5 + 0.5 * $i}]
        incr i
    }
    # XMB1, XMB2, XMB4
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 4 2 [expr {$x0 + 7.015}] $y \
        {vss ib vss nb2 vss vbpc vss} [lrepeat 6 ib] [lrepeat 6 t] $over $ch_r1r2
    # XM9 and XM10 side by side, XM11 and XM12 about the middle
    set gate_channel [dict merge $ch_r1 $ch_r1r2]
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 4 2 [expr {$x0 + 14.03 + 0.6 + 9.305}] $y \
        {vss sinkn vss sinkp vss sinkp vss sinkn vss} \
        {cmc ib ib cmc cmc cmc cmc cmc} {b t t b b b b b} $over $gate_channel

    # ROW 2: INPUT PAIR AND NMOS CASCODES
    set y $ota1_y_r2
    set over [dict create]
    set i 0
    foreach net {nb2 vbp sinkn outn tail foldn foldp sinkp outp vss} {
        dict set over $net [expr {$y - 2.07 + 0.46 * $i}]
        incr i
    }
    set gate_channel [dict merge $ch_r1r2 $ch_r2r3]
    set x [expr {$x0 + 1.435}]
    # XMB2C
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 5 1 $x $y {nb2 vbp nb2} {vbnc vbnc} {t t} $over $gate_channel
    set x [expr {$x + 1.435 + 0.6 + 0.79}]
    ota1_dummy $x $y
    set x [expr {$x + 0.79 + 0.6 + 5.305}]
    # XM1 (inp, foldn) and XM2 (inn, foldp) in common centroid, both gates reached from below
    ota1_mos sky130_fd_pr__nfet_01v8_lvt 5 1 $x $y \
        {tail foldn tail foldp tail foldp tail foldn tail} \
        {inp inp inn inn inn inn inp inp} [lrepeat 8 b] $over $gate_channel
    set x [expr {$x + 5.305 + 0.6 + 0.79}]
    ota1_dummy $x $y
    # XM7 (A) and XM8 (B) in ABBA units
    foreach unit {A B B A} {
        set x [expr {$x + 0.79 + 0.6 + 0.79}]
        if {$unit eq "A"} {
            set strips {sinkn outn}
        } else {
            set strips {sinkp outp}
        }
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
    ota1_single nfet_01v8_lvt 1 2 [expr {$x0 + 24.19}] $ota1_y_r3 vbnc vbnc vss up $shared $ch_r2r3
    # XMP4, XMP5, XMB5, XMB6
    ota1_single pfet_01v8 1 0.5 [expr {$x0 + 26.4}] $ota1_y_r4 vbp pdb_a vdda down $shared $ch_r4r5
    ota1_single pfet_01v8 1 0.5 [expr {$x0 + 27.9}] $ota1_y_r4 vbpc pdb_a vdda down $shared $ch_r4r5
    ota1_single pfet_01v8 2 1 [expr {$x0 + 29.6}] $ota1_y_r4 vbpc vbpc vdda down $shared $ch_r4r5
    ota1_single pfet_01v8 2 1 [expr {$x0 + 31.6}] $ota1_y_r4 vbnc vbpc vdda down $shared $ch_r4r5

    # ROW 5: PMOS CASCODES
    set y $ota1_y_r5
    set over [dict create]
    set i 0
    foreach net {foldn outn foldp outp nb3 vbp} {
        dict set over $net [expr {$y - 1.5 + 0.6 * $i}]
        incr i
    }
    set x [expr {$x0 + 0.935}]
    # XM5 (A) and XM6 (B) in ABBAABBA units
    foreach unit {A B B A A B B A} {
        if {$unit eq "A"} {
            set strips {foldn outn foldn}
        } else {
            set strips {foldp outp foldp}
        }
        ota1_mos sky130_fd_pr__pfet_01v8 6 0.5 $x $y $strips {vbpc vbpc} {b b} $over $ch_r4r5
        set x [expr {$x + 2.47}]
    }
    # XMB3C
    set x [expr {$x - 0.935 + 1.725}]
    ota1_mos sky130_fd_pr__pfet_01v8 6 0.5 $x $y {nb3 vbp nb3 vbp nb3} [lrepeat 4 vbpc] [lrepeat 4 b] \
        $over $ch_r4r5

    # ROW 6: PMOS SOURCES
    # XM3 (A) and XM4 (B) interleaved by drain strip, XMB3 (C) in the middle
    set y $ota1_y_r6
    set over [dict create vdda [expr {$y - 0.9}] foldn [expr {$y - 0.3}] foldp [expr {$y + 0.3}] \
        nb3 [expr {$y + 0.9}]]
    set strips vdda
    foreach unit {A B B A A C B B A A B} {
        lappend strips [dict get {A foldn B foldp C nb3} $unit] vdda
    }
    ota1_mos sky130_fd_pr__pfet_01v8 5 1 [expr {$x0 + 14.335}] $y $strips [lrepeat 22 vbp] \
        [lrepeat 22 b] $over $ch_r5r6

    # MIM UNITS
    set x [expr {$x0 + 36.4}]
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
    foreach {net y} {vss 0.5 vss 26.8 vdda 28.8 vdda 52.6} {
        ota1_span $net $y
        ota1_tie [dict get $ota1_columns $net] $y
    }
    ota1_draw_tracks
    ota1_draw_columns
    foreach x $shields {
        ota1_rect metal1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] 56.0
        foreach y {0.5 26.8} {
            ota1_square mcon $x $y 0.17
        }
    }

    # WELLS AND TAP RINGS
    set right [expr {$x0 + 34.0}]
    ota1_rect nwell 0.0 27.8 [expr {$right + 0.8}] 53.4
    ota1_ring psd psc 0.5 0.5 $right 26.8
    ota1_ring nsd nsc 0.5 28.8 $right 52.6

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
