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
if {[info procs draw_ota1] eq ""} {
    if {[file exists ../../layout/ota1.tcl]} {
        source ../../layout/ota1.tcl
    } else {
        source ota1.tcl
    }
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

# Top (met5 track) and bottom (met2 track) net of each unit kind
array set top_net    {S ap s an C xp c xn F yp f yn}
array set bottom_net {S xp s xn C gp c gn F outp f outn D vss}

# Track offsets from a row's centre: met5 over the top plates, met2 under the bottom plates.
# A floating node of one side never runs beside the other side's, and each OTA input runs
# beside its own side's output and C_CDS top plate.
array set top_track    {xp -8.0 yp -4.8 ap -1.6 an 1.6 yn 4.8 xn 8.0}
array set bottom_track {xp -3.6 gp -2.4 outp -1.2 vss 0.0 outn 1.2 gn 2.4 xn 3.6}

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
