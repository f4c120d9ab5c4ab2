# ota layout for Magic: magic -dnull -noconsole -rcfile <kit magicrc> layout/ota.tcl

# device sizes, as in xschem/ota.sch (w total in um, l in um, ng fingers; nets d g s)
set devices {
    M0  n 400  2   40 {TAIL VBN VSS}
    M1  n 80   0.5 8  {FP INP TAIL}
    M2  n 80   0.5 8  {FN INN TAIL}
    M3  p 222  1   22 {FP VBP VDD}
    M4  p 222  1   22 {FN VBP VDD}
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
    M52 n 30   1.5 2  {CMD SGP SA1}
    M53 n 30   1.5 2  {CMF VSB SA2}
    M54 n 20   2   2  {SA1 VBN VSS}
    M55 n 20   2   2  {SA2 VBN VSS}
    M56 n 30   1.5 2  {CMD SGN SB1}
    M57 n 30   1.5 2  {CMF VSB SB2}
    M58 n 20   2   2  {SB1 VBN VSS}
    M59 n 20   2   2  {SB2 VBN VSS}
    M60 p 20   0.5 2  {CMF CMF VDD}
    M61 p 20   1   2  {VSB VBP VDD}
    M62 n 30   1.5 2  {VR VR VSS}
    M63 n 1    0.13 1 {R1OP OUTREF VCM}
    M64 p 1    0.13 1 {R1OP OUTREFB VCM}
    M65 n 1    0.13 1 {R1OP OUTJOIN OUTP}
    M66 p 1    0.13 1 {R1OP OUTJOINB OUTP}
    M67 n 1    0.13 1 {R1GP GATEREF VSB}
    M68 p 1    0.13 1 {R1GP GATEREFB VSB}
    M69 n 1    0.13 1 {R1GP GATEJOIN SGP}
    M70 p 1    0.13 1 {R1GP GATEJOINB SGP}
    M71 n 1    0.13 1 {R2GP GATEREF VSB}
    M72 p 1    0.13 1 {R2GP GATEREFB VSB}
    M73 n 1    0.13 1 {R2GP GATEJOIN SGP}
    M74 p 1    0.13 1 {R2GP GATEJOINB SGP}
    M75 n 1    0.13 1 {R1ON OUTREF VCM}
    M76 p 1    0.13 1 {R1ON OUTREFB VCM}
    M77 n 1    0.13 1 {R1ON OUTJOIN OUTN}
    M78 p 1    0.13 1 {R1ON OUTJOINB OUTN}
    M79 n 1    0.13 1 {R1GN GATEREF VSB}
    M80 p 1    0.13 1 {R1GN GATEREFB VSB}
    M81 n 1    0.13 1 {R1GN GATEJOIN SGN}
    M82 p 1    0.13 1 {R1GN GATEJOINB SGN}
    M83 n 1    0.13 1 {R2GN GATEREF VSB}
    M84 p 1    0.13 1 {R2GN GATEREFB VSB}
    M85 n 1    0.13 1 {R2GN GATEJOIN SGN}
    M86 p 1    0.13 1 {R2GN GATEJOINB SGN}
    M87 p 20   0.5 2  {CMD CMD VDD}
}

# rppd, w and l in um, terminals in schematic order
set resistors {
    R1 0.5 19.2 {IB VBN}
    R2 0.5 54.2 {RN VSS}
    R3 0.5 54.2 {VDD RP}
    R4 0.5 29.2 {SA1 SA2}
    R5 0.5 29.2 {SB1 SB2}
    R6 0.5 117  {VSB VR}
}

# cap_cmim, w and l in um, top plate first
set capacitors {
    C1 10   10   {SGP OUTP}
    C2 8.1  8.1  {SGP VSS}
    C3 9.1  9.1  {R1GP R1OP}
    C4 9.1  9.1  {R2GP VSS}
    C5 10   10   {SGN OUTN}
    C6 8.1  8.1  {SGN VSS}
    C7 9.1  9.1  {R1GN R1ON}
    C8 9.1  9.1  {R2GN VSS}
    C9 18.2 18.2 {VSB VSS}
}

# rows from the bottom up; NAME/K is a unit of K fingers, X:NAME/K a shorted dummy with NAME's finger, _W a space,
# c rows hold capacitors left to right and r rows resistors by centre x and turn
set rows {
    n {M11/10 M0/10 M0/10 M12/10}
    n {M11/10 M0/10 M0/10 M12/10}
    n {M17 M16 M25 M26 M30 M29 M31 M9
       X:M1/1 M1/2 M2/2 M2/2 M1/2 M1/2 M2/2 M2/2 M1/2 X:M1/1
       M10 M36 M34 M35 M28 M27 M21 M22}
    n {X:M54/1 M54/1 M55/1 M55/1 M54/1 X:M54/1
       M45 M46 M23 M24 M39 M40 M41 M44 M50 M49
       X:M58/1 M58/1 M59/1 M59/1 M58/1 X:M58/1}
    p {M15 M13 M14 M32 M33 M42 M43 M60 M87 M51 M47 M48 M38 M37 M19 M18 M20}
    p {M3 M5 M7 M8 M6 M4}
    p {_32.76 M66 M64 _1.5 M68 M70 M72 M74 M61 M86 M84 M82 M80 _1.5 M76 M78 _32.76}
    n {X:M52/1 M52/1 M53/1 M53/1 M52/1 X:M52/1 M65 M63 _1.5 M67 M69 M71 M73
       M62 M85 M83 M81 M79 _1.5 M75 M77 X:M56/1 M56/1 M57/1 M57/1 M56/1 X:M56/1}
    c {C1 C2 C3 C4 C9 C8 C7 C6 C5}
    r {R6 0 270}
}

# resistor rows below the transistors: name, centre x and turn; ends are kept apart for the stubs
set resistor_rows {
    {R4 -27 90 R5 27 270}
    {R2 -39 90 R1 0 90 R3 39 90}
}

set ports {VDD VSS INP INN OUTP OUTN VCM IB GATEREF GATEREFB GATEJOIN GATEJOINB OUTREF OUTREFB OUTJOIN OUTJOINB}
set labels {CMF CMD SGP SGN VSB SA1 SA2 SB1 SB2 VBN}

# Inputs, sense gates and the plates that join them go on top of their channel between
# VSS tracks, and their spines are the innermost, so no output or switching line runs beside them.
# The track order is symmetric, so that each side sees the same neighbours.
set quiet {INP INN SGP R1GP R2GP R2GN R1GN SGN VSB}
set quiet_spines {INP INN SGP SGN R1GP R1GN R2GP R2GN VSB}

set local_nets {SGP SGN R1GP R1GN R2GP R2GN VSB}

# VSB serves both halves, so it gets a spine on each side, and its track lies between VSS
# tracks below the others, because beside a plate that joins a sense gate it would act as CR2
set centre_nets {VSB}

# switching lines take the bottom tracks, so the gate stubs of the switches stay short
set switching {GATEREF GATEREFB GATEJOIN GATEJOINB OUTREF OUTREFB OUTJOIN OUTJOINB}

# spines of the P half on the left, of the N half on the right, so the two halves are wired alike
set left_nets {INP FP XP GP HP OUTP DP EP SP TP FQP SA1 SA2 VDD VBP CMF CMD VCM IB RP VCP Z1 W1
    SGP R1GP R2GP R1OP VSB GATEREF GATEREFB OUTREF OUTREFB}

# geometry (um)
set unit_gap 0.6
set cap_gap 2.0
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
        if {[string match _* $item]} {
            lappend units [list space - 0 [string range $item 1 end] 0 {}]
            continue
        }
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

foreach {name w l nets} $resistors { set resistor($name) [list $w $l $nets] }
foreach {name w l nets} $capacitors { set capacitor($name) [list $w $l $nets] }

set drawn {}
set row_units {}
foreach {kind items} $rows {
    switch $kind {
        c { foreach name $items { dict incr drawn $name } }
        r { foreach {name x turn} $items { dict incr drawn $name } }
        default { lappend row_units [units_of $items] ; continue }
    }
    lappend row_units $items
}
foreach row $resistor_rows {
    foreach {name x turn} $row { dict incr drawn $name }
}
foreach {name type w l ng nets} $devices {
    if {![dict exists $drawn $name] || [dict get $drawn $name] != $ng} {
        error "$name: [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : 0}] fingers drawn, $ng in the table"
    }
}
foreach name [concat [array names resistor] [array names capacitor]] {
    if {![dict exists $drawn $name] || [dict get $drawn $name] != 1} { error "$name: not drawn once" }
}

# finger pitch and unit width follow the generator: strips 0.38 um apart beyond the gate
proc pitch {l} { return [expr {$l + 0.38}] }

# Single short fingers have their drain and source stubs moved out by a jog, because at
# 0.51 um pitch the stubs would touch the gate stack between them.
proc jog {l nf} { return [expr {$nf == 1 && $l < 0.5 ? 0.6 : 0.0}] }
proc unit_width {l nf} {
    if {$nf == 0} { return $l }
    return [expr {$nf * [pitch $l] + 0.3 + 2 * [jog $l $nf]}]
}

# cap_cmim: Metal5 bottom plate 0.6 um beyond the MIM, TopMetal1 0.2 um inside it
proc plate_half {name} { return [expr {[lindex $::capacitor($name) 0] / 2.0 + 0.6}] }

set row_width 0
set row_widths {}
foreach {kind items} $rows units $row_units {
    switch $kind {
        c {
            set width [expr {-$cap_gap}]
            foreach name $units { set width [expr {$width + 2 * [plate_half $name] + $cap_gap}] }
        }
        r {
            set width 0
            foreach {name x turn} $units {
                set width [expr {max($width, 2 * (abs($x) + [lindex $resistor($name) 1] / 2.0 + 1.0))}]
            }
        }
        default {
            set width [expr {-$unit_gap}]
            foreach unit $units {
                lassign $unit name type wf l nf nets
                set width [expr {$width + [unit_width $l $nf] + $unit_gap}]
            }
        }
    }
    lappend row_widths $width
    if {$width > $row_width} { set row_width $width }
}
set resistor_half 0
foreach row $resistor_rows {
    foreach {name x turn} $row {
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

# rppd turned to run along x; the 90 degree turn puts the first terminal at +x, 270 at -x
proc place_resistor {name x turn y channel} {
    lassign $::resistor($name) w l nets
    set def [defname rppd $w $l 1]
    make_def $def rppd [list w $w l $l bar 0 guard 0]
    place $def $x $y $turn
    set head [expr {$l / 2.0 + 0.28}]
    set ends [list [expr {$x + $head}] [expr {$x - $head}]]
    if {$turn == 270} { set ends [lreverse $ends] }
    foreach net $nets end $ends {
        via_stack $end $y 2 3
        tap $channel $net $end $y
    }
}

set y 0.0
foreach row $resistor_rows {
    foreach {name x turn} $row { place_resistor $name $x $turn $y 0 }
    set y [expr {$y + 2.5}]
}
set resistor_top [expr {$y - 2.5 + 1.0}]

# a channel is opened once the row below it has listed its nets
proc channel_nets {channel} {
    global taps quiet switching
    if {![dict exists $taps $channel]} { return {} }
    set nets [lsort [dict keys [dict get $taps $channel]]]
    set lines [lmap net $nets { expr {$net in $switching ? $net : [continue]} }]
    set quiet_here [lmap net $quiet { expr {$net in $nets ? $net : [continue]} }]
    if {![llength $quiet_here]} { return [concat $lines [lmap net $nets { expr {$net in $lines ? [continue] : $net} }]] }

    set centre [lmap net $quiet_here { expr {$net in $::centre_nets ? $net : [continue]} }]
    set shielded [lmap net $quiet_here { expr {$net in $centre ? [continue] : $net} }]
    set tracks [concat $lines [lmap net $nets { expr {$net in $lines || $net in $quiet_here || $net eq "VSS" ? [continue] : $net} }]]
    if {[llength $centre]} { lappend tracks FLOOR {*}$centre }
    lappend tracks VSS
    if {[llength $shielded]} { lappend tracks {*}$shielded SHIELD }
    return $tracks
}

set channel_base [dict create]
proc open_channel {channel y} {
    global channel_base track_pitch
    dict set channel_base $channel [expr {$y + 0.6}]
    set n [llength [channel_nets $channel]]
    return [expr {$y + 0.6 + $n * $track_pitch + 0.6}]
}
set y [open_channel 0 $resistor_top]

# capacitors in a row, bottoms aligned, each plate tapped on its top edge: the top plate
# through a TopMetal1 tab and a TopVia1 on a Metal5 island, the bottom plate through a Metal5 tab
proc place_capacitors {names y channel width} {
    global cap_gap
    set x [expr {-$width / 2.0}]
    set top $y
    foreach name $names {
        lassign $::capacitor($name) w l nets
        lassign $nets top_net bottom_net
        set half [plate_half $name]
        set xc [expr {$x + $half}]
        set yc [expr {$y + $half}]
        set def [defname cap $w $l 1]
        make_def $def cap_cmim [list w $w l $l doports 0]
        place $def $xc $yc

        # top plate tab toward the cell's axis, away from the output tracks
        set side [expr {$xc < 0 ? -1 : 1}]
        set xt [expr {$xc - $side * $w / 4.0}]
        set xb [expr {$xc + $side * $w / 4.0}]
        set edge [expr {$yc + $half}]
        rect m6 [expr {$xt - 0.85}] [expr {$edge - 1.6}] [expr {$xt + 0.85}] [expr {$edge + 3.8}]
        rect m5 [expr {$xt - 0.85}] [expr {$edge + 0.8}] [expr {$xt + 0.85}] [expr {$edge + 3.8}]
        rect via5 [expr {$xt - 0.5}] [expr {$edge + 1.3}] [expr {$xt + 0.5}] [expr {$edge + 2.3}]
        via_stack $xt [expr {$edge + 3.3}] 3 5
        tap $channel $top_net $xt [expr {$edge + 3.3}]
        rect m5 [expr {$xb - 0.5}] [expr {$edge - 0.5}] [expr {$xb + 0.5}] [expr {$edge + 1.5}]
        via_stack $xb [expr {$edge + 1.2}] 3 5
        tap $channel $bottom_net $xb [expr {$edge + 1.2}]

        set top [expr {max($top, $edge + 3.8)}]
        set x [expr {$x + 2 * $half + $cap_gap}]
    }
    return $top
}

set nwells {}
set row_index 0
foreach {kind items} $rows units $row_units width $row_widths {
    incr row_index
    set channel $row_index

    if {$kind eq "c"} {
        set y [open_channel $channel [place_capacitors $units [expr {$y + 1.0}] $channel $width]]
        continue
    }
    if {$kind eq "r"} {
        set y [expr {$y + 1.0}]
        foreach {name x turn} $units { place_resistor $name $x $turn $y $channel }
        set y [open_channel $channel [expr {$y + 1.0}]]
        continue
    }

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

    # Units left to right with their tops aligned, so that short devices beside tall
    # ones keep their stubs short (a switch gate beside its source stub is injection).
    set finger_top $bottom
    foreach unit $units {
        lassign $unit name type wf
        set finger_top [expr {max($finger_top, $bottom + $wf)}]
    }
    set x [expr {-$width / 2.0}]
    set top $bottom
    foreach unit $units {
        lassign $unit name type wf l nf nets
        lassign $nets drain gate source
        set span [unit_width $l $nf]
        if {$name eq "space"} {
            set x [expr {$x + $span + $unit_gap}]
            continue
        }
        set xc [expr {$x + $span / 2.0}]
        set yc [expr {$finger_top - $wf / 2.0}]
        set def [defname $kind $wf $l $nf]
        make_def $def $generator [list w $wf l $l nf $nf guard 0 conn_gates 1 botc 0 viagate 0]
        place $def $xc $yc

        set p [pitch $l]
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend strips [expr {$xc + ($i - $nf / 2.0) * $p}]
        }

        # drain on even strips, source on odd ones (mirrored right of the axis), each joined on metal3
        set odd [expr {$xc > 0 && $nf % 2}]
        if {$nf == 1} {
            set bars [list $drain $yc $odd $source $yc [expr {1 - $odd}]]
        } else {
            set bars [list $drain [expr {$yc + 1.0}] $odd $source [expr {$yc - 1.0}] [expr {1 - $odd}]]
        }
        set jog [jog $l $nf]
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
            set x1 [expr {[lindex $xs 0] - ($first == 0 ? $jog : 0)}]
            set x2 [expr {[lindex $xs end] + ($first == 1 ? $jog : 0)}]
            rect m3 [expr {$x1 - 0.15}] [expr {$yb - 0.25}] [expr {$x2 + 0.15}] [expr {$yb + 0.25}]
            set tap_x [expr {$jog == 0 ? [lindex $xs 0] : ($first == 0 ? $x1 : $x2)}]
            tap $channel $net $tap_x $yb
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
foreach net [concat $quiet_spines [lsort [dict keys $net_channels]]] {
    if {$net in $spine_nets} { continue }
    if {[llength [dict get $net_channels $net]] > 1 || $net in $ports} { lappend spine_nets $net }
}
# Divider nets have their spines just beside the rows they join, inside the others, which
# keeps the sense-gate wiring short. Those rows are narrower than the cell. A spine may
# pass over a resistor row, which has metal only at its ends.
set local_x0 0
foreach net $local_nets {
    set channels [lsort -integer [dict get $net_channels $net]]
    set first [expr {[lindex $channels 0] - 1}]
    set last [expr {[lindex $channels end] - 1}]
    foreach {kind items} [lrange $rows [expr {2 * $first}] [expr {2 * $last + 1}]] width [lrange $row_widths $first $last] {
        if {$kind ne "r"} { set local_x0 [expr {max($local_x0, $width / 2.0 + 3.0)}] }
    }
}
if {$local_x0 + [llength $local_nets] * $spine_pitch > $half_width} {
    error "divider spines reach the spines at the cell's edge"
}

set spine_x0 [expr {$half_width + 1.0}]
foreach kind {local edge} {
    set spines(left) 0
    set spines(right) 0
    foreach net $spine_nets {
        if {($net in $local_nets) != ($kind eq "local")} { continue }
        set side [expr {$net in $left_nets ? "left" : "right"}]
        set offset [expr {($kind eq "local" ? $local_x0 : $spine_x0) + $spines($side) * $spine_pitch}]
        set spine_x($net) [expr {$side eq "left" ? -$offset : $offset}]
        incr spines($side)
        if {$net in $centre_nets} { incr spines([expr {$side eq "left" ? "right" : "left"}]) }
    }
}

# a net of both halves has a spine on each side
proc spine_xs {net} {
    set x $::spine_x($net)
    return [expr {$net in $::centre_nets ? [list $x [expr {-$x}]] : [list $x]}]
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
            foreach x [spine_xs $net] {
                lappend xs $x
                via_stack $x $yt 3 5
            }
            set xs [lsort -real $xs]
        }

        # a switching line serves both halves and crosses the stubs of both alike
        if {$net in $switching} {
            set reach [expr {max(-[lindex $xs 0], [lindex $xs end])}]
            set xs [list -$reach $reach]
        }

        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        set x2 [expr {max($x2, $x1 + 0.5)}]
        rect m3 [expr {$x1 - 0.2}] [expr {$yt - $track_width / 2.0}] [expr {$x2 + 0.2}] [expr {$yt + $track_width / 2.0}]
        lappend track_span($net) $yt
    }
}
# VSS tracks around the quiet tracks, from the outermost quiet spine to the VSS spine
dict for {channel nets} $taps {
    if {"SHIELD" ni [channel_nets $channel] && "FLOOR" ni [channel_nets $channel]} { continue }
    set xs [list $spine_x(VSS)]
    foreach net $quiet {
        if {![dict exists $nets $net]} { continue }
        lappend xs {*}[dict get $nets $net] $spine_x($net)
    }
    set xs [lsort -real $xs]
    foreach net {FLOOR VSS SHIELD} {
        if {$net ni [channel_nets $channel]} { continue }
        set yt [track_y $channel $net]
        rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - $track_width / 2.0}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + $track_width / 2.0}]
        via_stack $spine_x(VSS) $yt 3 5
        lappend track_span(VSS) $yt
    }
}

foreach net $spine_nets {
    set ys [lsort -real $track_span($net)]
    foreach xs [spine_xs $net] {
        rect m5 [expr {$xs - 0.15}] [expr {[lindex $ys 0] - 0.25}] [expr {$xs + 0.15}] [expr {[lindex $ys end] + 0.25}]
    }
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
