# ota layout for Magic: magic -dnull -noconsole -rcfile <kit magicrc> layout/ota.tcl

# device sizes, as in xschem/ota.sch (w total in um, l in um, ng fingers; nets d g s)
set devices {
    M0  n 400  2   40 {TAIL VBN VSS}
    M1  n 80   0.5 8  {FP INP TAIL}
    M2  n 80   0.5 8  {FN INN TAIL}
    M3  p 220  1   22 {FP VBP VDD}
    M4  p 220  1   22 {FN VBP VDD}
    M5  p 100  0.5 10 {FP CMF VDD}
    M6  p 100  0.5 10 {FN CMF VDD}
    M7  p 100  0.5 10 {OUTP HP FP}
    M8  p 100  0.5 10 {OUTN HN FN}
    M9  n 50   0.5 5  {OUTP GP XP}
    M10 n 50   0.5 5  {OUTN GN XN}
    M11 n 200  2   20 {XP VBN VSS}
    M12 n 200  2   20 {XN VBN VSS}
    M13 p 4    0.5 1  {DP RN SP}
    M14 p 4    0.5 1  {GP XP SP}
    M15 p 20   1   2  {SP VBP VDD}
    M16 n 2    1   1  {DP DP VSS}
    M17 n 2    1   1  {GP DP VSS}
    M18 p 4    0.5 1  {DN RN SN}
    M19 p 4    0.5 1  {GN XN SN}
    M20 p 20   1   2  {SN VBP VDD}
    M21 n 2    1   1  {DN DN VSS}
    M22 n 2    1   1  {GN DN VSS}
    M23 n 2    1   1  {VDD RP RQ}
    M24 n 10   2   1  {RQ VBN VSS}
    M25 n 2    1   1  {VDD FP FQP}
    M26 n 10   2   1  {FQP VBN VSS}
    M27 n 2    1   1  {VDD FN FQN}
    M28 n 10   2   1  {FQN VBN VSS}
    M29 n 10   0.5 1  {EP RQ TP}
    M30 n 10   0.5 1  {HP FQP TP}
    M31 n 20   2   2  {TP VBN VSS}
    M32 p 4    1   1  {EP EP VDD}
    M33 p 4    1   1  {HP EP VDD}
    M34 n 10   0.5 1  {EN RQ TN}
    M35 n 10   0.5 1  {HN FQN TN}
    M36 n 20   2   2  {TN VBN VSS}
    M37 p 4    1   1  {EN EN VDD}
    M38 p 4    1   1  {HN EN VDD}
    M39 n 40   2   4  {Y0 VBN VSS}
    M40 n 5    0.5 1  {VBN VCN Y0}
    M41 n 0.5  1   1  {VDD IB VCN}
    M42 p 20   1   2  {W1 VBP VDD}
    M43 p 10   1   1  {VCN VCP W1}
    M44 n 2.5  0.5 1  {VCN VCN RN}
    M45 n 20   2   2  {Y1 VBN VSS}
    M46 n 2.5  0.5 1  {VBP VCN Y1}
    M47 p 20   1   2  {Z1 VBP VDD}
    M48 p 10   1   1  {VBP VCP Z1}
    M49 n 20   2   2  {Y2 VBN VSS}
    M50 n 2.5  0.5 1  {VCP VCN Y2}
    M51 p 10   1   1  {VCP VCP RP}
    M52 n 20   1   2  {VDD OUTP SA1}
    M53 n 20   1   2  {CMF VCM SA2}
    M54 n 20   2   2  {SA1 VBN VSS}
    M55 n 20   2   2  {SA2 VBN VSS}
    M56 n 20   1   2  {VDD OUTN SB1}
    M57 n 20   1   2  {CMF VCM SB2}
    M58 n 20   2   2  {SB1 VBN VSS}
    M59 n 20   2   2  {SB2 VBN VSS}
    M60 p 20   0.5 2  {CMF CMF VDD}
}

# rppd, w and l in um, terminals in schematic order
set resistors {
    R1 0.5 19.2 {IB VBN}
    R2 0.5 54.2 {RN VSS}
    R3 0.5 54.2 {VDD RP}
    R4 0.5 136  {SA1 SA2}
    R5 0.5 136  {SB1 SB2}
}

# rows from the bottom up; NAME/K is a unit of K fingers, X:NAME/K a shorted dummy with NAME's finger
set rows {
    n {M11/10 M0/10 M0/10 M12/10}
    n {M11/10 M0/10 M0/10 M12/10}
    n {M17 M16 M25 M26 M30 M29 M31 M9
       X:M1/1 M1/2 M2/2 M2/2 M1/2 M1/2 M2/2 M2/2 M1/2 X:M1/1
       M10 M36 M34 M35 M28 M27 M21 M22}
    n {X:M54/1 M54/1 M55/1 M55/1 M54/1 X:M54/1 X:M52/1 M52/1 M53/1 M53/1 M52/1 X:M52/1
       M45 M46 M23 M24 M39 M40 M41 M44 M50 M49
       X:M56/1 M56/1 M57/1 M57/1 M56/1 X:M56/1 X:M58/1 M58/1 M59/1 M59/1 M58/1 X:M58/1}
    p {M15 M13 M14 M32 M33 M42 M43 M60 M51 M47 M48 M38 M37 M19 M18 M20}
    p {M3 M5 M7 M8 M6 M4}
}

# resistor rows below the transistors: name and centre x; ends are kept apart for the stubs
set resistor_rows {
    {R4 -1}
    {R5 1}
    {R2 -39 R1 0 R3 39}
}

set ports {VDD VSS INP INN OUTP OUTN VCM IB}
set labels {CMF}

# input tracks go on top of their channel between VSS tracks, and their spines innermost
set inputs {INP INN}

# spines of the P half on the left, of the N half on the right, so the two halves are wired alike
set left_nets {INP FP XP GP HP OUTP DP EP SP TP FQP SA1 SA2 VDD VBP CMF VCM IB RP VCP Z1 W1}

# geometry (um)
set unit_gap 0.6
set track_pitch 0.7
set track_width 0.3
set spine_pitch 1.0
set tap_height 1.0

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# via cuts, painted once all metal is down
set cuts {}
proc cut {layer x y} {
    lappend ::cuts [list $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
}

# 0.2 um cuts with at least 0.05 um of metal around, stacked from metal FROM to metal TO
proc via_stack {x y from to} {
    set vias {via1 via2 via3 via4}
    set metals {m1 m2 m3 m4 m5}
    for {set k $from} {$k <= $to} {incr k} {
        rect [lindex $metals [expr {$k - 1}]] [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    for {set k $from} {$k < $to} {incr k} {
        cut [lindex $vias [expr {$k - 1}]] $x $y
    }
}

proc defname {kind w l nf} {
    return [string map {. p} "${kind}_w${w}_l${l}_f${nf}"]
}

proc make_def {name generator params} {
    if {[cellname list exists $name] != 0} { return }
    set params [dict merge [sg13g2::${generator}_defaults] $params]
    cellname create $name
    pushstack $name
    sg13g2::${generator}_draw $params
    property library sg13g2
    property gencell $generator
    property parameters $params
    popstack
}

proc place {def x y {orient 0}} {
    box values 0 0 0 0
    if {$orient == 0} {
        getcell $def child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $def $orient child 0 0 parent [snap $x]um [snap $y]um
    }
}

load ota -silent
units microns
box values 0 0 0 0

foreach {name type w l ng nets} $devices {
    set device($name) [list $type [expr {double($w) / $ng}] $l $ng $nets]
}

# expand the rows into units: device, kind, finger width, l, fingers, nets
proc units_of {items} {
    global device
    set units {}
    foreach item $items {
        set dummy [string match X:* $item]
        set item [string map {X: {}} $item]
        lassign [split $item /] name fingers
        lassign $device($name) type wf l ng nets
        if {$fingers eq ""} { set fingers $ng }
        if {$dummy} {
            set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
            set nets [list $rail $rail $rail]
            set name "dummy"
        } else {
            dict incr ::drawn $name $fingers
        }
        lappend units [list $name $type $wf $l $fingers $nets]
    }
    return $units
}

set drawn {}
set row_units {}
foreach {kind items} $rows {
    lappend row_units [units_of $items]
}
foreach {name type w l ng nets} $devices {
    if {![dict exists $drawn $name] || [dict get $drawn $name] != $ng} {
        error "$name: [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : 0}] fingers drawn, $ng in the table"
    }
}

# finger pitch and unit width follow the generator: strips 0.38 um apart beyond the gate
proc pitch {l} { return [expr {$l + 0.38}] }
proc unit_width {l nf} { return [expr {$nf * [pitch $l] + 0.3}] }

set row_width 0
set row_widths {}
foreach units $row_units {
    set width [expr {-$unit_gap}]
    foreach unit $units {
        lassign $unit name type wf l nf nets
        set width [expr {$width + [unit_width $l $nf] + $unit_gap}]
    }
    lappend row_widths $width
    if {$width > $row_width} { set row_width $width }
}
set resistor_half 0
foreach {name w l nets} $resistors { set resistor($name) [list $w $l $nets] }
foreach row $resistor_rows {
    foreach {name x} $row {
        set half [expr {abs($x) + [lindex $resistor($name) 1] / 2.0 + 1.0}]
        if {$half > $resistor_half} { set resistor_half $half }
    }
}
set half_width [expr {max($row_width / 2.0, $resistor_half) + 2.0}]

# every tap a net has in a channel: channel -> net -> list of x, and the stubs to draw
set taps {}
set stubs {}
proc tap {channel net x y} {
    global taps stubs
    set xs {}
    if {[dict exists $taps $channel $net]} { set xs [dict get $taps $channel $net] }
    dict set taps $channel $net [linsert $xs end $x]
    lappend stubs [list $channel $net $x $y]
}

# resistor rows, turned to run along x
set y 0.0
set channel 0
foreach row $resistor_rows {
    foreach {name x} $row {
        lassign $resistor($name) w l nets
        set def [defname rppd $w $l 1]
        make_def $def rppd [list w $w l $l bar 0 guard 0]
        place $def $x $y 90
        set head [expr {$l / 2.0 + 0.28}]
        # the 90 degree turn puts the first terminal at +x
        set ends [list [expr {$x + $head}] [expr {$x - $head}]]
        foreach net $nets end $ends {
            via_stack $end $y 2 3
            tap $channel $net $end $y
        }
    }
    set y [expr {$y + 2.5}]
}
set resistor_top [expr {$y - 2.5 + 1.0}]

# a channel is opened once the row below it has listed its nets
proc channel_nets {channel} {
    global taps inputs
    if {![dict exists $taps $channel]} { return {} }
    set nets [lsort [dict keys [dict get $taps $channel]]]
    set shielded [lmap net $inputs { expr {$net in $nets ? $net : [continue]} }]
    if {![llength $shielded]} { return $nets }
    set others [lmap net $nets { expr {$net in $shielded || $net eq "VSS" ? [continue] : $net} }]
    return [concat $others VSS $shielded SHIELD]
}

set channel_base [dict create]
proc open_channel {channel y} {
    global channel_base track_pitch
    dict set channel_base $channel [expr {$y + 0.6}]
    set n [llength [channel_nets $channel]]
    return [expr {$y + 0.6 + $n * $track_pitch + 0.6}]
}
set y [open_channel 0 $resistor_top]

set nwells {}
set row_index 0
foreach {kind items} $rows units $row_units width $row_widths {
    incr row_index
    set channel $row_index
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set generator [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]

    # substrate or well tap along the bottom
    set tap_y [expr {$y + $tap_height / 2.0}]
    set left [expr {-$width / 2.0 - 1.5}]
    set right [expr {$width / 2.0 + 1.5}]
    set diffusion [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $diffusion [expr {$left - 0.5}] $y [expr {$right + 0.5}] [expr {$y + $tap_height}]
    rect $contact [expr {$left - 0.4}] [expr {$tap_y - 0.15}] [expr {$right + 0.4}] [expr {$tap_y + 0.15}]
    rect m1 [expr {$left - 0.4}] [expr {$tap_y - 0.2}] [expr {$right + 0.4}] [expr {$tap_y + 0.2}]
    foreach x [list $left $right] {
        via_stack $x $tap_y 1 3
        tap $channel $rail $x $tap_y
    }
    set bottom [expr {$y + $tap_height + 0.6}]

    # units left to right, bottoms aligned
    set x [expr {-$width / 2.0}]
    set top $bottom
    foreach unit $units {
        lassign $unit name type wf l nf nets
        lassign $nets drain gate source
        set span [unit_width $l $nf]
        set xc [expr {$x + $span / 2.0}]
        set yc [expr {$bottom + $wf / 2.0}]
        set def [defname $kind $wf $l $nf]
        make_def $def $generator [list w $wf l $l nf $nf guard 0 conn_gates 1 botc 0 viagate 0]
        place $def $xc $yc

        set p [pitch $l]
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend strips [expr {$xc + ($i - $nf / 2.0) * $p}]
        }

        # drain on even strips, source on odd ones, each joined on metal3
        if {$nf == 1} {
            set bars [list $drain $yc 0 $source $yc 1]
        } else {
            set bars [list $drain [expr {$yc + 1.0}] 0 $source [expr {$yc - 1.0}] 1]
        }
        foreach {net yb first} $bars {
            set xs {}
            for {set i $first} {$i <= $nf} {incr i 2} {
                set xi [lindex $strips $i]
                lappend xs $xi
                if {$nf == 1} {
                    rect m2 [expr {$xi - 0.15}] [expr {$yb - 0.25}] [expr {$xi + 0.15}] [expr {$yb + 0.25}]
                }
                cut via2 $xi $yb
            }
            rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$yb - 0.25}] [expr {[lindex $xs end] + 0.15}] [expr {$yb + 0.25}]
            tap $channel $net [lindex $xs 0] $yb
        }

        # gate: metal1 riser from the generator's gate bar to a stack above the unit
        set xg [expr {[lindex $strips 0] + $p / 2.0}]
        set gate_y [expr {$yc + $wf / 2.0 + 0.65}]
        rect m1 [expr {$xg - 0.15}] [expr {$yc + $wf / 2.0 + 0.12}] [expr {$xg + 0.15}] [expr {$gate_y + 0.25}]
        via_stack $xg $gate_y 1 3
        tap $channel $gate $xg $gate_y
        set top [expr {max($top, $gate_y + 0.25)}]

        set x [expr {$x + $span + $unit_gap}]
    }

    if {$kind eq "p"} {
        lappend nwells [list [expr {$left - 1.2}] [expr {$y - 0.3}] [expr {$right + 1.2}] [expr {$top + 0.3}]]
    }
    set y [open_channel $channel $top]
}
set cell_top $y
foreach well $nwells { rect nwell {*}$well }

# tracks on metal3, one per net and channel; nets in more than one channel meet on a metal5 spine
set spine_nets {}
set net_channels [dict create]
dict for {channel nets} $taps {
    foreach net [dict keys $nets] { dict lappend net_channels $net $channel }
}
foreach net [concat $inputs [lsort [dict keys $net_channels]]] {
    if {$net in $spine_nets} { continue }
    if {[llength [dict get $net_channels $net]] > 1 || $net in $ports} { lappend spine_nets $net }
}
set spine_x0 [expr {$half_width + 1.0}]
set spines(left) 0
set spines(right) 0
foreach net $spine_nets {
    set side [expr {$net in $left_nets ? "left" : "right"}]
    set offset [expr {$spine_x0 + $spines($side) * $spine_pitch}]
    set spine_x($net) [expr {$side eq "left" ? -$offset : $offset}]
    incr spines($side)
}

proc track_y {channel net} {
    global channel_base track_pitch
    return [expr {[dict get $channel_base $channel] + 0.15 + [lsearch [channel_nets $channel] $net] * $track_pitch}]
}

foreach stub $stubs {
    lassign $stub channel net x y
    set yt [track_y $channel $net]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    cut via3 $x $y
    cut via3 $x $yt
}

dict for {channel nets} $taps {
    dict for {net xs} $nets {
        set yt [track_y $channel $net]
        set xs [lsort -real $xs]
        if {[info exists spine_x($net)]} {
            lappend xs $spine_x($net)
            set xs [lsort -real $xs]
            via_stack $spine_x($net) $yt 3 5
        }
        if {$net eq "VSS" && "SHIELD" in [channel_nets $channel]} {
            lappend xs {*}[lmap input $inputs { set spine_x($input) }]
            set xs [lsort -real $xs]
        }
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        set x2 [expr {max($x2, $x1 + 0.5)}]
        rect m3 [expr {$x1 - 0.2}] [expr {$yt - $track_width / 2.0}] [expr {$x2 + 0.2}] [expr {$yt + $track_width / 2.0}]
        lappend track_span($net) $yt
    }
}
# shield above the input tracks, as wide as the VSS track below them
dict for {channel nets} $taps {
    if {"SHIELD" ni [channel_nets $channel]} { continue }
    set yt [track_y $channel SHIELD]
    set xs [lsort -real [concat $spine_x(VSS) [lmap input $inputs { set spine_x($input) }]]]
    rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - $track_width / 2.0}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + $track_width / 2.0}]
    via_stack $spine_x(VSS) $yt 3 5
    lappend track_span(VSS) $yt
}

foreach net $spine_nets {
    set ys [lsort -real $track_span($net)]
    set xs $spine_x($net)
    rect m5 [expr {$xs - 0.15}] [expr {[lindex $ys 0] - 0.25}] [expr {$xs + 0.15}] [expr {[lindex $ys end] + 0.25}]
}

foreach c $cuts { rect {*}$c }

# ports and the CMF probe point, on the spine or the track
set index 0
foreach net [concat $ports $labels] {
    if {[info exists spine_x($net)]} {
        set xs $spine_x($net)
        set ys [lindex [lsort -real $track_span($net)] 0]
        box values [snap [expr {$xs - 0.1}]]um [snap [expr {$ys - 0.1}]]um [snap [expr {$xs + 0.1}]]um [snap [expr {$ys + 0.1}]]um
        set layer metal5
    } else {
        set channel [lindex [dict get $net_channels $net] 0]
        set yt [track_y $channel $net]
        set x1 [lindex [lsort -real [dict get $taps $channel $net]] 0]
        box values [snap $x1]um [snap [expr {$yt - 0.1}]]um [snap [expr {$x1 + 0.2}]]um [snap [expr {$yt + 0.1}]]um
        set layer metal3
    }
    label $net c $layer
    if {$net in $ports} {
        incr index
        port make $index
    }
}

select top cell
puts "ota: [format %.1f [expr {2 * $half_width + ($spines(left) + $spines(right)) * $spine_pitch}]] um wide, [format %.1f $cell_top] um high"

file mkdir build/gds
gds write build/gds/ota.gds
quit -noprompt
