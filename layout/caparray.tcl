# caparray: C1 to C5 of both sides, common centroid in a ring of dummies

set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build gds caparray.gds]
file mkdir [file dirname $gds]

# Fixed seed, so the generated unit cell keeps its name from run to run
random seed 1
drc off
load caparray
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit w 18.2 l 18.2 doports 0
set unit [lindex [cellname list children caparray] 0]
select cell unit
delete

# Unit geometry (um): Metal5 bottom plate and TopMetal1 top plate half sizes
set plate 9.7
set top 8.9
set pitch_x 69.4
set pitch_y 23.4

# Bottom buses keep 8 um from the plates, and top buses 8.5 um from the plates and from
# the bottom buses in the same channel. Magic's fringe extraction reaches 8 um, so no
# bus adds capacitance across the plates of its own capacitor. The widest top group, five
# tracks over 18 um, sets the column pitch.
set margin 8.0
set clearance 8.5

# Buses: TopMetal2 for top plates at 4 um pitch, Metal4 for bottom plates at 2 um
set top_pitch 4.0
set top_width 2.0
set bottom_pitch 2.0
set bottom_width 1.0
set group_bottom 7.0

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc center {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc cx {column} { return [expr {$column * $::pitch_x}] }
proc cy {row} { return [expr {$row * $::pitch_y}] }

# One quadrant of the 6 x 6 core, bottom row first; the other three are its mirror
# images, so every capacitor has its centroid in the middle of the array.
set quadrant {
    {C3N C4N C2N}
    {C4P C1N C2P}
    {C3P C1P C5}
}
proc capacitor {qx qy} {
    set fx [expr {min($qx, 5 - $qx)}]
    set fy [expr {min($qy, 5 - $qy)}]
    set name [lindex $::quadrant $fy $fx]
    if {$name eq "C5"} {
        set name [expr {($qx <= 2) == ($qy <= 2) ? "C5P" : "C5N"}]
    }
    return $name
}
proc top_net {cap} { return "[string range $cap 0 1]T_[string index $cap 2]" }
proc bottom_net {cap} { return "[string range $cap 0 1]B_[string index $cap 2]" }

# Via points of one net grouped by bus column: x -> list of y
proc columns {points} {
    set tracks [dict create]
    foreach point $points {
        lassign $point x y
        dict lappend tracks $x $y
    }
    return $tracks
}

# Track order in each column's groups, counted from the unit outward. In the top groups a
# VSS track parts the switched top plates (C1, C3, C5) from the summing nodes (C2, C4 tops).
# A switched capacitor floats with both plates open between its phases, and its bottom plate
# couples to the OTA outputs; any coupling of its top plate to a summing node then closes a
# path from an output to a summing node that the refresh does not cancel.
set column_nets {
    {C3P C3N VSS C4P}
    {C1P C1N VSS C4N}
    {C5P C5N VSS C2P C2N}
}
proc bottom_nets {fx} { return [lsearch -all -inline -not [lindex $::column_nets $fx] VSS] }

# x of a net's track in the top group of column qx, which lies on the column's outer side
proc top_track {qx net} {
    set outward [expr {$qx <= 2 ? -1 : 1}]
    set k [lsearch [lindex $::column_nets [expr {min($qx, 5 - $qx)}]] $net]
    return [expr {[cx [expr {$qx + 1}]] + $outward * ($::plate + $::clearance + $::top_width / 2.0 + $k * $::top_pitch)}]
}

# Units
for {set column 0} {$column < 8} {incr column} {
    for {set row 0} {$row < 8} {incr row} {
        getcell $unit child 0 0 parent [cx $column]um [cy $row]um
        identify unit_${column}_$row
    }
}

# Active units: top plates to the TopMetal2 group on the outer side of their column,
# bottom plates to the Metal4 group on the inner side
set top_buses [dict create]
set bottom_buses [dict create]
for {set qx 0} {$qx < 6} {incr qx} {
    set x [cx [expr {$qx + 1}]]
    set outward [expr {$qx <= 2 ? -1 : 1}]
    set fx [expr {min($qx, 5 - $qx)}]
    for {set qy 0} {$qy < 6} {incr qy} {
        set y [cy [expr {$qy + 1}]]
        set cap [capacitor $qx $qy]

        # top stub ends at its own track, so it passes under as few other tracks as possible
        set track [top_track $qx $cap]
        set start [expr {$x + $outward * $top}]
        set end [expr {$track + $outward * $top_width / 2.0}]
        rect m6 [expr {min($start, $end)}] [expr {$y - 1.0}] [expr {max($start, $end)}] [expr {$y + 1.0}]
        dict lappend top_buses [top_net $cap] [list $track $y]
        set k [lsearch [bottom_nets $fx] $cap]

        # Bottom stubs sit 3 um above the unit centre in the west half and 3 um below it
        # in the east half, so the two middle columns pass each other in the shared
        # centre channel.
        set inward [expr {-$outward}]
        set y_stub [expr {$y + 3.0 * $inward}]
        set start [expr {$x + $inward * $plate}]
        if {$fx == 2} {
            set middle [expr {($x + [cx [expr {6 - $qx}]]) / 2.0}]
            set end [expr {$middle + $inward * $group_bottom / 2.0}]
            set track [expr {$middle - $group_bottom / 2.0 + $bottom_width / 2.0 + $k * $bottom_pitch}]
        } else {
            set end [expr {$x + $inward * ($plate + $margin + $group_bottom)}]
            set track [expr {$x + $inward * ($plate + $margin + $bottom_width / 2.0 + $k * $bottom_pitch)}]
        }
        rect m5 [expr {min($start, $end)}] [expr {$y_stub - 1.0}] [expr {max($start, $end)}] [expr {$y_stub + 1.0}]
        dict lappend bottom_buses [bottom_net $cap] [list $track $y_stub]
    }
}

# Top straps on TopMetal1 north of the array, where the summing-node switches sit; a VSS
# strap runs between the pairs of different capacitors
set north [expr {[cy 7] + $plate + 4.0}]
set strap_order {C5P C5N C2P C2N C1P C1N C3P C3N C4P C4N}
set top_order {C5P C5N VSS C2P C2N VSS C1P C1N VSS C3P C3N VSS C4P C4N}
set labels [dict create]
set shield_ys {}
set west {}
set east {}
set t 0
foreach cap $top_order {
    set y_strap [expr {$north + $top_width / 2.0 + $t * $top_pitch}]
    incr t
    if {$cap eq "VSS"} {
        lappend shield_ys $y_strap
        continue
    }
    set net [top_net $cap]
    set tracks [columns [dict get $top_buses $net]]
    set xs [lsort -real [dict keys $tracks]]
    foreach x $xs {
        set low [tcl::mathfunc::min {*}[dict get $tracks $x]]
        rect m7 [expr {$x - $top_width / 2.0}] [expr {$low - 1.0}] [expr {$x + $top_width / 2.0}] [expr {$y_strap + 1.0}]
        foreach y [dict get $tracks $x] {
            center via6 $x $y 2.0 2.0
        }
        center via6 $x $y_strap 2.0 2.0
    }
    set x0 [expr {[lindex $xs 0] - 4.0}]
    set x1 [expr {[lindex $xs end] + 1.0}]
    rect m6 $x0 [expr {$y_strap - 1.0}] $x1 [expr {$y_strap + 1.0}]
    dict set labels $net [list m6 $x0 [expr {$y_strap - 1.0}] [expr {$x0 + 2.0}] [expr {$y_strap + 1.0}]]
    lappend west $x0
    lappend east $x1
}
set stack_top [expr {$north + $t * $top_pitch}]

# VSS straps over the width of the stack
set x0 [tcl::mathfunc::min {*}$west]
set x1 [tcl::mathfunc::max {*}$east]
foreach y $shield_ys {
    rect m6 $x0 [expr {$y - 1.0}] $x1 [expr {$y + 1.0}]
}

# VSS track of each top group, from the ring's south row to the top of the stack. It is tied
# to the ring links of rows 0 and 7 and to every VSS strap.
for {set qx 0} {$qx < 6} {incr qx} {
    set track [top_track $qx VSS]
    rect m7 [expr {$track - $top_width / 2.0}] [expr {[cy 0] - 1.0}] [expr {$track + $top_width / 2.0}] $stack_top
    foreach y [concat [list [cy 0] [cy 7]] $shield_ys] {
        center via6 $track $y 2.0 2.0
    }
}

# Bottom straps on Metal5 south of the array
set south [expr {[cy 0] - $plate - 4.0}]
set t 0
foreach cap $strap_order {
    set net [bottom_net $cap]
    set y_strap [expr {$south - 0.75 - $t * 3.0}]
    set tracks [columns [dict get $bottom_buses $net]]
    set xs [lsort -real [dict keys $tracks]]
    foreach x $xs {
        set high [tcl::mathfunc::max {*}[dict get $tracks $x]]
        rect m4 [expr {$x - $bottom_width / 2.0}] [expr {$y_strap - 0.5}] [expr {$x + $bottom_width / 2.0}] [expr {$high + 0.5}]
        foreach y [dict get $tracks $x] {
            center via4 $x $y 1.0 1.0
        }
        center via4 $x $y_strap 1.0 1.0
    }
    set x0 [expr {[lindex $xs 0] - 3.0}]
    set x1 [expr {[lindex $xs end] + 1.0}]
    rect m5 $x0 [expr {$y_strap - 0.75}] $x1 [expr {$y_strap + 0.75}]
    dict set labels $net [list m5 $x0 [expr {$y_strap - 0.75}] [expr {$x0 + 1.5}] [expr {$y_strap + 0.75}]]
    incr t
}

# Dummy ring: plates joined around the ring on both layers, tied to VSS at the south-west corner
set ring {}
for {set i 0} {$i < 7} {incr i} {
    lappend ring [list $i 0 [expr {$i + 1}] 0] [list $i 7 [expr {$i + 1}] 7]
    lappend ring [list 0 $i 0 [expr {$i + 1}]] [list 7 $i 7 [expr {$i + 1}]]
}
foreach link $ring {
    lassign $link c0 r0 c1 r1
    if {$r0 == $r1} {
        set y [cy $r0]
        rect m5 [expr {[cx $c0] + $plate}] [expr {$y - 1.0}] [expr {[cx $c1] - $plate}] [expr {$y + 1.0}]
        rect m6 [expr {[cx $c0] + $top}] [expr {$y - 1.0}] [expr {[cx $c1] - $top}] [expr {$y + 1.0}]
    } else {
        set x [cx $c0]
        rect m5 [expr {$x - 1.0}] [expr {[cy $r0] + $plate}] [expr {$x + 1.0}] [expr {[cy $r1] - $plate}]
        rect m6 [expr {$x - 1.0}] [expr {[cy $r0] + $top}] [expr {$x + 1.0}] [expr {[cy $r1] - $top}]
    }
}

# Metal5 shields on VSS between the rows, so a top plate does not reach
# the bottom plate of the unit above or below
for {set row 0} {$row < 7} {incr row} {
    set y [expr {([cy $row] + [cy [expr {$row + 1}]]) / 2.0}]
    rect m5 [cx 0] [expr {$y - 1.4}] [cx 7] [expr {$y + 1.4}]
}

rect m5 -14.5 -1.5 [expr {-$plate}] 1.5
rect m6 -14.5 -1.5 [expr {-$top}] 1.5
center via5 -12.7 0 1.0 1.0
dict set labels VSS [list m5 -14.5 -1.5 -13.5 1.5]

# Substrate tap on VSS, so the wiring's capacitance to substrate lands on VSS
# rather than on a floating substrate node in the extracted netlist
rect psc -14.0 -7.0 -13.0 -6.0
rect psd -14.07 -7.07 -12.93 -5.93
rect m1 -14.2 -7.2 -10.8 -5.8
foreach via {v1 v2 v3 v4} {
    rect $via -12.0 -7.0 -11.0 -6.0
}
rect m5 -14.5 -7.5 -10.5 1.5

# Ports, in the schematic's order
set port_order {C1T_P C1B_P C2T_P C2B_P C3T_P C3B_P C4T_P C4B_P C5T_P C5B_P
    C1T_N C1B_N C2T_N C2B_N C3T_N C3B_N C4T_N C4B_N C5T_N C5B_N VSS}
set index 1
foreach net $port_order {
    lassign [dict get $labels $net] layer x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    select area label
    port make $index
    select clear
    incr index
}

select top cell
gds write $gds
quit -noprompt
