snap internal ;# every coordinate below is in 5 nm units
drc off

# PAINT

source [file join [file dirname [info script]] paint.tcl]

proc mcon {x y} {
    rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}

# li to met2 at one point
proc li_to_m2 {x y} {
    mcon $x $y
    via1 $x $y
}

# substrate tap, tied up to met2 at its centre
proc tap {x y} {
    rect psubdiff [expr {$x - 34}] [expr {$y - 41}] [expr {$x + 34}] [expr {$y + 41}]
    rect psubdiffcont [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    rect locali [expr {$x - 17}] [expr {$y - 33}] [expr {$x + 17}] [expr {$y + 33}]
    li_to_m2 $x $y
}

# PAINTED MOS
# An nMOS with its gate upright on xc and its diffusion from y1 to y2. left and right give the
# span of each strip's contacts ({} for none), so that a strip can be contacted on part of its
# width only; pad puts the gate contact at the top or bottom end, neck past the diffusion.

array set mos_layers {
    lvt {nmoslvt ndiff ndiffc}
    std {nmos ndiff ndiffc}
    nvt {nnmos mvndiff mvndiffc}
}

proc paint_mos {kind xc y1 y2 l left right pad {neck 22}} {
    lassign $::mos_layers($kind) gate diff cont
    set hl [expr {$l / 2}]
    rect $diff [expr {$xc - $hl - 58}] $y1 [expr {$xc + $hl + 58}] $y2
    rect $gate [expr {$xc - $hl}] $y1 [expr {$xc + $hl}] $y2
    foreach span [list $left $right] x0 [list [expr {$xc - $hl - 46}] [expr {$xc + $hl + 12}]] {
        if {$span eq ""} { continue }
        lassign $span lo hi
        rect $cont $x0 $lo [expr {$x0 + 34}] $hi
        rect locali $x0 [expr {$lo - 16}] [expr {$x0 + 34}] [expr {$hi + 16}]
    }
    set hp [expr {max($hl, 33)}]
    foreach end {top bottom} edge [list $y2 $y1] sign {1 -1} {
        if {$pad eq $end} {
            set near [expr {$edge + $neck * $sign}]
            rect poly [expr {$xc - $hl}] $edge [expr {$xc + $hl}] $near
            rect poly [expr {$xc - $hp}] $near [expr {$xc + $hp}] [expr {$near + 66 * $sign}]
            rect polycont [expr {$xc - 17}] [expr {$near + 16 * $sign}] [expr {$xc + 17}] [expr {$near + 50 * $sign}]
            rect locali [expr {$xc - $hp}] [expr {$near + 16 * $sign}] [expr {$xc + $hp}] [expr {$near + 50 * $sign}]
        } else {
            rect poly [expr {$xc - $hl}] $edge [expr {$xc + $hl}] [expr {$edge + 26 * $sign}]
        }
    }
}

# Poly resistor 1 um long, centred on (x, y), with its contacts 127 either side of the centre.
# Each head holds one contact and is only as long as that contact needs, because the kit's
# generator draws heads that would load the bus and the gate nodes.
proc poly_res {x y width} {
    set hw [expr {$width / 2}]
    rect npolyres [expr {$x - $hw}] [expr {$y - 100}] [expr {$x + $hw}] [expr {$y + 100}]
    foreach sign {1 -1} {
        set yc [expr {$y + 127 * $sign}]
        rect poly [expr {$x - $hw}] [expr {$y + 100 * $sign}] [expr {$x + $hw}] [expr {$y + 154 * $sign}]
        rect polycont [expr {$x - 17}] [expr {$yc - 17}] [expr {$x + 17}] [expr {$yc + 17}]
        rect locali [expr {$x - 40}] [expr {$yc - 17}] [expr {$x + 40}] [expr {$yc + 17}]
        mcon $x $yc
        rect metal1 [expr {$x - 29}] [expr {$yc - 23}] [expr {$x + 29}] [expr {$yc + 23}]
    }
}

# GENERATED DEVICES
# Terminal places of a generated cell are read back from the viali of its saved .mag, which
# Magic writes at 10 nm when the cell needs no finer grid.

proc viali_of {cell} {
    set handle [open $cell.mag]
    set layer ""
    set scale 2
    set rects {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale 1 2} $line]} { set scale 1 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer eq "viali" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $rects
}

proc grow {geometry key rect} {
    if {[dict exists $geometry $key]} {
        lassign [dict get $geometry $key] a b c d
        lassign $rect x1 y1 x2 y2
        set rect [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    dict set geometry $key $rect
    return $geometry
}

proc device {cell type params} {
    cellname create $cell
    load $cell
    box 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
    save
    if {![string match *fet* $type]} { return }
    set geometry {}
    foreach rect [viali_of $cell] {
        lassign $rect x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        if {abs($xc) < 2} {
            set geometry [grow $geometry gate $rect]
        } elseif {abs($xc) < 110} {
            set geometry [grow $geometry [expr {$xc < 0 ? "left" : "right"}] $rect]
        } elseif {$xc < 0} {
            set geometry [grow $geometry ring $rect]
        }
    }
    # The bare gate pad of a short device is under the met1 minimum area.
    if {[dict exists $geometry gate]} {
        lassign [dict get $geometry gate] x1 y1 x2 y2
        if {$y1 > 0} {
            rect metal1 [expr {$x1 - 12}] $y1 [expr {$x2 + 12}] [expr {$y2 + 30}]
        } else {
            rect metal1 [expr {$x1 - 12}] [expr {$y1 - 30}] [expr {$x2 + 12}] $y2
        }
        save
    }
    set ::geometry($cell) $geometry
}

proc place {cell x y {orientation 0}} {
    box $x $y $x $y
    getcell $cell $orientation child 0 0 parent $x $y
}

device bank_decode_pfet pfet_01v8_lvt {w 0.42 l 0.5 topc 0 viagl 100}
device bank_decode_nfet nfet_01v8 {w 0.42 l 0.15 botc 0}
device bank_decode_nfet_tied nfet_01v8 {w 0.42 l 0.15 botc 0 viagl 100}

# The MIM keeps only its met3 bottom plate: the generator's met4 bottom contact would sit
# beside the RF top plate.
cellname create bank_mim
load bank_mim
box 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 15 l 15}]
box 1580 -1530 1690 1530
erase metal4
erase via3
save

# UNIT
# Heights above and below the column's axis. The p half is the mirror of the n half but for
# the axis devices and the lift device, which sits beside the n resistor. An open unit's plates
# float, so each plate is kept on li inside its column and meets the other only across the axis
# devices.
set cap_l 160                                     ;# gate capacitor length
set cap_x [expr {$cap_l / 2 + 29}]                ;# finger centres, each side of the column's middle
set strap_half [expr {$cap_x + $cap_l / 2 + 46}]  ;# plate strap, out to the outer strips
set pitch [expr {2 * ($strap_half + 12) + 60}]    ;# capacitor diffusions of neighbours 0.3 um apart
set half [expr {$pitch / 2}]

set y_ctl 355             ;# switch and start gates, met1
set y_lift_p 615          ;# clamp of plate_p, met2
set y_plate_p 695         ;# plate_p strap, li
set y_gate_p 1031         ;# gate_p strap, met1
set y_lift_n -631
set y_plate_n -719
set y_gate_n -1059
set y_lift_low -1616      ;# lift device source, met2
set y_vrail -1702         ;# lift device drain, met2
set y_off -1997           ;# lift device gate, met2
set y_bus_p 1395          ;# bus vias on the resistors' outer contacts, met3 trunk
set y_bus_n -1411

proc line {layer y} {
    set h $::half
    rect $layer -$h [expr {$y - 26}] $h [expr {$y + 26}]
}

# started: the lower half's units carry the native start device beside the switch
proc unit_cell {name started} {
    global y_ctl y_lift_p y_plate_p y_gate_p y_lift_n y_plate_n y_gate_n y_lift_low y_vrail y_off
    global y_bus_p y_bus_n cap_l cap_x strap_half
    cellname create $name
    load $name

    # Axis: the low-VT switch has plate_n on its left and plate_p on its right, the start
    # device the other way round, so plate_p lies between them and leaves upwards and plate_n
    # lies outside them and leaves downwards. Each strip is contacted on the part of its width
    # nearest its own half, so the two plates overlap across a gate for 0.6 um only.
    # The upper unit's switch is 2 um wide. Its gate is carried up to the lower unit's pad row,
    # so that one control line serves both kinds of unit and the header.
    set reach [expr {$started ? 300 : 200}]
    paint_mos lvt -146 -$reach $reach 30 [list [expr {12 - $reach}] 60] [list -60 [expr {$reach - 12}]] top \
        [expr {322 - $reach}]
    mcon -146 $y_ctl
    if {$started} {
        paint_mos nvt 112 -200 200 100 {-60 188} {-188 60} top 122
        mcon 112 $y_ctl
        rect locali 174 -370 208 -200
    }
    set bar_n [expr {-$reach - 36}]
    rect locali -119 170 [expr {$started ? 50 : -6}] [expr {$reach + 4}]             ;# plate_p between the devices
    rect locali -40 170 -6 [expr {$y_plate_p + 17}]                                  ;# up to the p strap
    rect locali -207 [expr {$bar_n - 34}] -173 [expr {-$reach - 4}]
    rect locali -207 [expr {$bar_n - 34}] [expr {$started ? 208 : -6}] $bar_n         ;# plate_n under the devices
    rect locali -40 [expr {$y_plate_n - 17}] -6 $bar_n                               ;# down to the n strap
    rect metal1 -$::half [expr {$y_ctl - 23}] $::half [expr {$y_ctl + 23}]

    # Clamps: diode from the lift node to each plate, gate contact away from the axis.
    foreach sign {1 -1} y_lift [list $y_lift_p $y_lift_n] {
        set y1 [expr {$sign > 0 ? 460 : -576}]
        set y2 [expr {$y1 + 100}]
        paint_mos lvt 62 $y1 $y2 30 [list [expr {$y1 + 12}] [expr {$y2 - 12}]] [list [expr {$y1 + 12}] [expr {$y2 - 12}]] \
            [expr {$sign > 0 ? "top" : "bottom"}]
        rect locali -40 [expr {$y1 - 4}] 35 [expr {$y2 + 4}]
        rect locali 89 [expr {$sign > 0 ? $y2 + 4 : $y1 - 72}] 123 [expr {$sign > 0 ? $y2 + 72 : $y1 - 4}]
        mcon 62 $y_lift
        rect metal1 29 [expr {$y_lift - 26}] 95 [expr {$y_lift + 26}]
        via1 62 $y_lift
        line metal2 $y_lift
    }

    # Lift device beside the n resistor: vrail on the left strip, the lift node on the right.
    set y1 [expr {$y_off + 55}]
    set y2 [expr {$y1 + 100}]
    paint_mos lvt 200 $y1 $y2 30 [list [expr {$y1 + 12}] [expr {$y2 - 12}]] [list [expr {$y1 + 12}] [expr {$y2 - 12}]] bottom
    rect locali 139 [expr {$y1 - 4}] 173 [expr {$y_vrail + 17}]
    rect locali 227 [expr {$y1 - 4}] 261 [expr {$y_lift_low + 24}]
    li_to_m2 156 $y_vrail
    li_to_m2 244 $y_lift_low
    li_to_m2 200 $y_off
    foreach y [list $y_lift_low $y_vrail $y_off] { line metal2 $y }

    # Gate capacitors: two fingers a side, 1.34 um in a lower unit and 1.3 um in an upper one,
    # gates contacted at the end towards the resistor. Their three strips meet on the plate
    # strap, which joins the units of a group, and are contacted only on the part away from the
    # gate contacts, to keep strip beside the gate off each plate.
    # A longer finger grows away from the axis on the p side, with its gate line, and towards
    # it on the n side, where the resistor leaves less room.
    set finger [expr {$started ? 268 : 260}]
    set res_width [expr {$started ? 94 : 92}]      ;# loss resistor, 0.47 or 0.46 um
    set gates [list [expr {$y_gate_p + $finger - 260}] $y_gate_n]
    set ::unit_gates($name) $gates
    foreach y1 {716 -1000} pad {top bottom} y_strap [list $y_plate_p $y_plate_n] y_gate $gates {
        set y2 [expr {$y1 + $finger}]
        set span [expr {$pad eq "top" ? [list [expr {$y1 + 12}] [expr {$y2 - 100}]] : [list [expr {$y1 + 100}] [expr {$y2 - 12}]]}]
        paint_mos nvt -$cap_x $y1 $y2 $cap_l $span $span $pad
        paint_mos nvt $cap_x $y1 $y2 $cap_l {} $span $pad
        mcon -$cap_x $y_gate
        mcon $cap_x $y_gate
        rect locali -$strap_half [expr {$y_strap - 17}] $strap_half [expr {$y_strap + 17}]
        line metal1 $y_gate
    }

    # Loss resistors: gate contact inwards, bus contact outwards
    foreach sign {1 -1} y_bus [list $y_bus_p $y_bus_n] y_gate $gates {
        poly_res 0 [expr {$y_bus - 127 * $sign}] $res_width
        rect metal1 -29 [expr {$y_gate - 23 * $sign}] 29 [expr {$y_bus - 231 * $sign}]
    }
    save
}

unit_cell bank_unit 1
unit_cell bank_unit_upper 0

# Dummy: a unit whose every net is tied to vss by a met2 spine, which crosses the met2 lines
# and takes the others through vias. The spine is carried up to the channel's vss track.
set spine_x 230
set spine_top [expr {$y_bus_p + 23}]
proc dummy_cell {name unit} {
    global spine_x y_ctl y_plate_p y_plate_n y_off strap_half
    lassign $::unit_gates($unit) y_gate_p y_gate_n
    cellname create $name
    load $name
    place $unit 0 0
    rect metal2 [expr {$spine_x - 20}] [expr {$y_off - 26}] [expr {$spine_x + 20}] $::spine_top
    foreach y [list $y_ctl $y_gate_p $y_gate_n] { via1 $spine_x $y }
    # the plates go to the gate straps on met1, clear of the lift lines
    foreach y_plate [list $y_plate_p $y_plate_n] y_gate [list $y_gate_p $y_gate_n] {
        rect locali $strap_half [expr {$y_plate - 17}] [expr {$spine_x + 17}] [expr {$y_plate + 17}]
        mcon $spine_x $y_plate
        rect metal1 [expr {$spine_x - 23}] [expr {min($y_plate, $y_gate) - 29}] [expr {$spine_x + 23}] [expr {max($y_plate, $y_gate) + 29}]
    }
    foreach y [list $::y_bus_p $::y_bus_n] {
        rect metal1 0 [expr {$y - 26}] [expr {$spine_x + 26}] [expr {$y + 26}]
        via1 $spine_x $y
    }
    save
}
dummy_cell bank_dummy bank_unit
dummy_cell bank_dummy_upper bank_unit_upper

# GROUP HEADER
# Left of each group: the two plate ties, right against the group so that the plate straps
# stay short, and substrate taps. Its drops (met2) come in at fixed places, vss and ctl from
# the control channel above, vrail and ctl_off from the off channel below; the lift join takes
# the clamps' lift lines down to the lift devices' line. A line that runs left to its drop
# must not cross another drop, which fixes their order.
set header_width 610      ;# ties 0.36 um clear of the first unit's 3.3 V diffusion
array set drop_x {vrail 94 off 174 vss 260 ctl 460 lift 540}
set first_strap [expr {$header_width + $half - $strap_half}]   ;# where the first unit's strap begins
set drop_end_ctl -813
set drop_end_vss -1582

cellname create bank_header
load bank_header
foreach sign {1 -1} y_strap [list $y_plate_p $y_plate_n] {
    # tie: vss strip on the left, plate strip on the right, gate pad away from the axis
    set y1 [expr {$sign > 0 ? 630 : -758}]
    set y2 [expr {$y1 + 84}]
    paint_mos std 460 $y1 $y2 100 [list [expr {$y1 + 12}] [expr {$y2 - 12}]] [list [expr {$y1 + 12}] [expr {$y2 - 12}]] \
        [expr {$sign > 0 ? "top" : "bottom"}]
    rect locali 522 [expr {$y_strap - 17}] $first_strap [expr {$y_strap + 17}]
    set y_pad [expr {$sign > 0 ? $y2 + 55 : $y1 - 55}]
    mcon 460 $y_pad
    via1 460 $y_pad
    set y_tap [expr {($y1 + $y2) / 2}]
    tap 260 $y_tap
    rect locali 260 [expr {$y_tap - 17}] 398 [expr {$y_tap + 17}]
    tap 260 [expr {-$drop_end_vss * $sign}]
}
rect metal1 434 [expr {$y_ctl - 23}] $header_width [expr {$y_ctl + 23}]
via1 460 $y_ctl
foreach y_line [list $y_lift_p $y_lift_n $y_lift_low] {
    rect metal2 514 [expr {$y_line - 26}] $header_width [expr {$y_line + 26}]
}
rect metal2 520 [expr {$y_lift_low - 26}] 560 [expr {$y_lift_p + 26}]
rect metal2 74 [expr {$y_vrail - 26}] $header_width [expr {$y_vrail + 26}]
rect metal2 154 [expr {$y_off - 26}] $header_width [expr {$y_off + 26}]
save

# END TAPS
# After each half's last group, before its dummy: substrate taps on a vss drop.
set end_taps_width 240
set end_taps_y {1582 700 -700 -1582}
cellname create bank_end_taps
load bank_end_taps
foreach y_tap $end_taps_y { tap 120 $y_tap }
save

# HOLD
# vref clamps each bus near vref through a diode-connected low-VT device: vref on the left
# strip and gate, the bus on the right strip.
cellname create bank_hold
load bank_hold
paint_mos lvt 0 -100 100 30 {-88 88} {-88 88} top
rect locali -61 -104 -27 160
rect locali -61 126 0 160
mcon -44 -40
via1 -44 -40
save

# TOP
# Wires of the top cell are collected and painted last, vias over finished metal, so that
# later paint never splits a contact.

cellname create tuning_bank
load tuning_bank
set via1s {}
set via2s {}
set jumpers {}

proc finish {} {
    foreach jumper $::jumpers {
        lassign $jumper x y1 y2
        rect metal3 [expr {$x - 33}] [expr {$y1 - 33}] [expr {$x + 33}] [expr {$y2 + 33}]
    }
    foreach point $::via1s { via1 {*}$point }
    foreach point $::via2s { via2 {*}$point }
    set ::via1s {}
    set ::via2s {}
    set ::jumpers {}
}

# ROW
# A dummy closes each end of each half. A header leads each group, and the end taps follow
# each half's last group. Within a group the plate straps of neighbouring units are joined on li.
# groups as {control units}: l0 to l4, then h0 to h3
set lower_groups {{lower0 1} {lower1 2} {lower2 4} {lower3 8} {upper 1}}
set upper_groups {{high0 1} {high1 2} {high2 4} {high3 8}}
set row_x 1200
set x $row_x
set units {}          ;# centre of every unit
set headers {}        ;# {x control} of every header
set vss_drops {}      ;# {x lowest} of every vss drop but the headers'

proc place_dummy {cell x} {
    place $cell [expr {$x + $::half}] 0
    lappend ::vss_drops [list [expr {$x + $::half + $::spine_x}] $::spine_top]
}

foreach groups [list $lower_groups $upper_groups] unit [list bank_unit bank_unit_upper] dummy [list bank_dummy bank_dummy_upper] {
    place_dummy $dummy $x
    incr x $pitch
    foreach group $groups {
        lassign $group control count
        place bank_header $x 0
        lappend headers [list $x $control]
        incr x $header_width
        for {set index 0} {$index < $count} {incr index} {
            set xc [expr {$x + $half}]
            place $unit $xc 0
            lappend units $xc
            if {$index > 0} {
                foreach y_strap [list $y_plate_p $y_plate_n] {
                    rect locali [expr {$xc - $pitch + $strap_half}] [expr {$y_strap - 17}] [expr {$xc - $strap_half}] [expr {$y_strap + 17}]
                }
            }
            incr x $pitch
        }
    }
    place bank_end_taps $x 0
    lappend vss_drops [list [expr {$x + 120}] [lindex $end_taps_y end]]
    incr x $end_taps_width
    place_dummy $dummy $x
    incr x $pitch
    incr x 400
}
set row_end [expr {$x - 400}]

# BUS
# A met3 trunk a side over the resistors' outer contacts, with the hold device at its left end.
set last_unit [lindex $units end]
set hold_x [expr {$row_x - 500}]
foreach yb [list $y_bus_p $y_bus_n] orientation {0 v} {
    foreach xc $units {
        lappend via1s [list $xc $yb]
        lappend via2s [list $xc $yb]
    }
    rect metal3 [expr {$hold_x - 40}] [expr {$yb - 60}] [expr {$last_unit + 200}] [expr {$yb + 60}]
    place bank_hold $hold_x $yb $orientation
    li_to_m2 [expr {$hold_x + 44}] $yb
    lappend via2s [list [expr {$hold_x + 44}] $yb]
}
set vref_x [expr {$hold_x - 44}]
rect metal2 [expr {$vref_x - 26}] [expr {$y_bus_n + 40}] [expr {$vref_x + 26}] [expr {$y_bus_p - 40}]

# CHANNELS
# met1 tracks 100 apart: the control channel above bus_p (vss and each group's control), the
# off channel below bus_n (vrail and each group's off control). Each track runs from its
# leftmost drop to its riser at the right-hand end, or on to its last drop where that lies
# beyond the riser, as the upper half's end taps and dummy do.
set controls {}
set offs {}
foreach header $headers {
    set control [lindex $header 1]
    lappend controls $control
    lappend offs ${control}_off
}
set above [concat vss $controls]
set below [concat vrail $offs]
set above_last [lindex $above end]
set below_last [lindex $below end]
set track_first_p [expr {$y_bus_p + 360}]
set track_first_n -2122
foreach nets [list $above $below] first [list $track_first_p $track_first_n] sign {1 -1} {
    set index 0
    foreach net $nets {
        set track($net) [expr {$first + 100 * $index * $sign}]
        set track_low($net) {}
        set track_high($net) {}
        incr index
    }
}

proc drop {net x y_end} {
    set y $::track($net)
    rect metal2 [expr {$x - 20}] [expr {min($y, $y_end)}] [expr {$x + 20}] [expr {max($y, $y_end)}]
    lappend ::via1s [list $x $y]
    if {$::track_low($net) eq "" || $x < $::track_low($net)} { set ::track_low($net) $x }
    if {$::track_high($net) eq "" || $x > $::track_high($net)} { set ::track_high($net) $x }
}

foreach header $headers {
    lassign $header hx control
    drop vss [expr {$hx + $drop_x(vss)}] $drop_end_vss
    drop $control [expr {$hx + $drop_x(ctl)}] $drop_end_ctl
    drop vrail [expr {$hx + $drop_x(vrail)}] $y_vrail
    drop ${control}_off [expr {$hx + $drop_x(off)}] $y_off
}
foreach point $vss_drops { drop vss {*}$point }

# RISERS
# The control channel's risers come down the right-hand end of the row from the decode, the
# off channel's beyond the row's end; met3 through the decode, met2 below it.
set riser_pitch 140
set riser_x0 [expr {$row_end + 600 - [llength $above] * $riser_pitch}]
set index 0
foreach net [concat $above $below] {
    set riser($net) [expr {$riser_x0 + $riser_pitch * $index}]
    incr index
}

# MIM STACKS
# Four MIMs a side in a row centred over the bank, their bottom plates merged into the bus and
# taken down to the trunk on met3 at unit columns, their top plates joined by short met4 bars.
set mim_pitch 3200
set mim_y_p [expr {$track($above_last) + 400 + 1540}]
set mim_y_n [expr {$track($below_last) - 400 - 1540}]
set middle [expr {($row_x + $row_end) / 2}]
set mim_x0 [expr {$middle - 3 * $mim_pitch / 2}]
foreach sign {1 -1} net {rf_p rf_n} ym [list $mim_y_p $mim_y_n] yb [list $y_bus_p $y_bus_n] {
    for {set index 0} {$index < 4} {incr index} {
        set xm [expr {$mim_x0 + $mim_pitch * $index}]
        place bank_mim $xm $ym
        if {$index < 3} {
            rect metal4 [expr {$xm + 1315}] [expr {$ym - 200}] [expr {$xm + $mim_pitch - 1607}] [expr {$ym + 200}]
        }
        # strap at the unit column nearest the MIM's centre
        set best [lindex $units 0]
        foreach xc $units { if {abs($xc - $xm) < abs($best - $xm)} { set best $xc } }
        set inner [expr {$yb + 60 * $sign}]
        set outer [expr {$ym - 1540 * $sign}]
        rect metal3 [expr {$best - 100}] [expr {min($inner, $outer)}] [expr {$best + 100}] [expr {max($inner, $outer)}]
    }
    box [expr {$mim_x0 - 20}] [expr {$ym - 20}] [expr {$mim_x0 + 20}] [expr {$ym + 20}]
    label $net c metal4
    port make [expr {$net eq "rf_p" ? 1 : 2}]
}

# DECODE
# A PMOS row over an NMOS row above the p MIM stack. Each column is one device pair whose gates
# are joined across the middle channel, and each output crosses between the outer channels on
# a met3 jumper. The channels' met2 tracks are packed: the decode is first drawn as a plan that
# only records where each net is used, then tracks are shared by nets whose spans keep clear of
# each other, and the decode is drawn for real.

set gates {{inv b4_n b4} {nand upper b4_n rst_n} {inv upper_off upper}}
for {set bit 0} {$bit < 4} {incr bit} {
    lappend gates [list nand low${bit}_n b$bit rst_n] [list inv low$bit low${bit}_n] \
        [list nand lower$bit low${bit}_n upper_off] [list inv lower${bit}_off lower$bit] \
        [list nand high${bit}_off low$bit upper] [list inv high$bit high${bit}_off]
}
set inputs {b0 b1 b2 b3 b4 rst_n}
foreach gate $gates {
    foreach net [lrange $gate 2 end] {
        if {$net ni $inputs} { lappend inputs $net }
    }
}
# risers leave the top channel for the controls and vrail, the bottom one for the rest
proc riser_channel {net} {
    expr {$net in $::controls || $net eq "vrail" ? "top" : "bottom"}
}

proc used {channel net x} {
    if {[info exists ::span($channel,$net)]} {
        lassign $::span($channel,$net) low high
        set ::span($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set ::span($channel,$net) [list $x $x]
    }
}

proc y_of {channel net} {
    if {$::planning} { return 0 }
    return $::y($channel,$net)
}

proc stub {x y0 y1 width} {
    if {$::planning} { return }
    set left [expr {$x - $width / 2}]
    rect metal1 $left $y0 [expr {$left + $width}] $y1
    lappend ::via1s [list $x $y1]
}

proc jumper {x args} {
    set ys {}
    foreach point $args {
        lassign $point channel net
        used $channel $net $x
        if {$::planning} { continue }
        lappend ys $::y($channel,$net)
        lappend ::via2s [list $x $::y($channel,$net)]
    }
    if {$::planning} { return }
    lappend ::jumpers [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

proc dplace {cell x y} {
    if {!$::planning} { place $cell $x $y }
}

# MOS cell with its strips and gate pad taken to tracks
proc mos {cell x y left right gate sd_channel gate_channel} {
    dplace $cell $x $y
    set geometry $::geometry($cell)
    foreach side {left right} net [list $left $right] {
        if {$net eq ""} { continue }
        lassign [dict get $geometry $side] x1 y1 x2 y2
        set xc [expr {$x + ($x1 + $x2) / 2}]
        set track [y_of $sd_channel $net]
        set from [expr {$sd_channel eq "bottom" ? $y + $y1 + 10 : $y + $y2 - 10}]
        stub $xc $from $track 46
        used $sd_channel $net $xc
    }
    if {$gate ne ""} {
        lassign [dict get $geometry gate] x1 y1 x2 y2
        set xc [expr {$x + ($x1 + $x2) / 2}]
        stub $xc [expr {$y + ($y1 + $y2) / 2}] [y_of $gate_channel $gate] [expr {$x2 - $x1 + 24}]
        used $gate_channel $gate $xc
    }
}

proc ring_tie {cell x y net channel} {
    lassign [dict get $::geometry($cell) ring] x1 y1 x2 y2
    set xc [expr {$x + ($x1 + $x2) / 2}]
    stub $xc [expr {$y + ($y1 + $y2) / 2}] [y_of $channel $net] 46
    used $channel $net $xc
}

proc decode_column {x input} {
    global pmos_y nmos_y
    dplace bank_decode_pfet $x $pmos_y
    lassign [dict get $::geometry(bank_decode_pfet) gate] x1 y1 x2 y2
    set top [expr {$pmos_y + ($y1 + $y2) / 2}]
    lassign [dict get $::geometry(bank_decode_nfet) gate] x1 y1 x2 y2
    set bottom [expr {$nmos_y + ($y1 + $y2) / 2}]
    if {!$::planning} {
        rect metal1 [expr {$x - 29}] $bottom [expr {$x + 29}] $top
        lappend ::via1s [list $x $::y(middle,$input)]
    }
    used middle $input $x
    ring_tie bank_decode_pfet $x $pmos_y vrail top
}

proc pmos_terminals {x left right} {
    foreach side {left right} net [list $left $right] {
        lassign [dict get $::geometry(bank_decode_pfet) $side] x1 y1 x2 y2
        set xc [expr {$x + ($x1 + $x2) / 2}]
        stub $xc [expr {$::pmos_y + $y2 - 10}] [y_of top $net] 46
        used top $net $xc
    }
}

# A jumper keeps clear of the other jumpers.
proc clear_of_jumpers {x} {
    foreach other $::jumper_x {
        if {abs($x - $other) < 140} { return 0 }
    }
    return 1
}

set decode_x0 [expr {$riser_x0 - 600}]
proc draw_decode {} {
    global gates inputs decode_x0 riser riser_x0 above below
    set ::jumper_x {}
    # the gates are laid out leftwards from the risers, so that the row ends at them
    set width 0
    foreach gate $::gates { incr width [expr {[lindex $gate 0] eq "inv" ? 480 : 960}] }
    set x [expr {$decode_x0 - $width + 240}]
    set ::decode_left [expr {$x - 400}]
    foreach gate $gates {
        lassign $gate kind out a b
        if {$kind eq "inv"} {
            decode_column $x $a
            pmos_terminals $x $out vrail
            mos bank_decode_nfet_tied $x $::nmos_y $out vss "" bottom middle
            ring_tie bank_decode_nfet_tied $x $::nmos_y vss bottom
            set candidates [list [expr {$x + 240}] [expr {$x - 240}] [expr {$x + 120}] [expr {$x - 120}]]
            set x [expr {$x + 480}]
        } else {
            set x2 [expr {$x + 480}]
            decode_column $x $a
            decode_column $x2 $b
            pmos_terminals $x $out vrail
            pmos_terminals $x2 $out vrail
            mos bank_decode_nfet $x $::nmos_y $out "" "" bottom middle
            mos bank_decode_nfet $x2 $::nmos_y "" vss "" bottom middle
            # series node under the NMOS row
            if {!$::planning} {
                set bar [expr {$::nmos_y - 247}]
                set strip_bottom [expr {$::nmos_y - 63}]
                rect metal1 [expr {$x + 21}] [expr {$bar - 23}] [expr {$x + 67}] $strip_bottom
                rect metal1 [expr {$x2 - 67}] [expr {$bar - 23}] [expr {$x2 - 21}] $strip_bottom
                rect metal1 [expr {$x + 21}] [expr {$bar - 23}] [expr {$x2 - 21}] [expr {$bar + 23}]
            }
            set candidates [list [expr {$x2 + 240}] [expr {$x + 240}] [expr {$x - 240}] [expr {$x2 + 120}]]
            set x [expr {$x2 + 480}]
        }
        for {set offset 20} {$offset <= 400} {incr offset 20} {
            lappend candidates [expr {$x - 240 + $offset}] [expr {$x - 240 - $offset}]
        }
        set chosen ""
        foreach candidate $candidates {
            if {[clear_of_jumpers $candidate]} { set chosen $candidate; break }
        }
        if {$chosen eq ""} { error "no jumper place for $out" }
        lappend ::jumper_x $chosen
        set points [list [list top $out] [list bottom $out]]
        if {$out in $inputs} { lappend points [list middle $out] }
        jumper $chosen {*}$points
    }
    # risers: met3 from the decode track to below the decode, then met2 down to the bank track
    foreach net [concat $above $below] {
        set xr $riser($net)
        set channel [riser_channel $net]
        used $channel $net $xr
        if {$::planning} { continue }
        set y_track $::y($channel,$net)
        set y_turn [expr {$::decode_bottom - 300}]
        lappend ::via2s [list $xr $y_track] [list $xr $y_turn]
        lappend ::jumpers [list $xr $y_turn $y_track]
        rect metal2 [expr {$xr - 20}] [expr {min($y_turn, $::track($net))}] [expr {$xr + 20}] [expr {max($y_turn, $::track($net))}]
        lappend ::via1s [list $xr $::track($net)]
    }
}

# Left-edge packing: a net takes the first track whose last span ends well before its own.
proc pack {channel} {
    set entries {}
    foreach key [array names ::span $channel,*] {
        set net [lindex [split $key ,] 1]
        lappend entries [list $net {*}$::span($key)]
    }
    set ends {}
    foreach entry [lsort -integer -index 1 $entries] {
        lassign $entry net low high
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 240 > $low} { incr slot }
        if {$slot == [llength $ends]} { lappend ends $high } else { lset ends $slot $high }
        set ::slot($channel,$net) $slot
    }
    return [llength $ends]
}

set planning 1
set pmos_y 0
set nmos_y 0
set decode_bottom 0
draw_decode
set count_top [pack top]
set count_middle [pack middle]
set count_bottom [pack bottom]

set decode_bottom [expr {$mim_y_p + 1540 + 800}]
set bottom_base [expr {$decode_bottom + 100 * ($count_bottom - 1)}]
set nmos_y [expr {$bottom_base + 330}]
set middle_base [expr {$nmos_y + 330}]
set pmos_y [expr {$middle_base + 100 * ($count_middle - 1) + 330}]
set top_base [expr {$pmos_y + 330}]
foreach key [array names slot] {
    lassign [split $key ,] channel net
    set index $slot($key)
    switch $channel {
        top { set y($key) [expr {$top_base + 100 * $index}] }
        middle { set y($key) [expr {$middle_base + 100 * $index}] }
        bottom { set y($key) [expr {$bottom_base - 100 * $index}] }
    }
}
array unset span
set planning 0
draw_decode
foreach key [array names span] {
    lassign $span($key) low high
    rect metal2 [expr {$low - 60}] [expr {$y($key) - 32}] [expr {$high + 60}] [expr {$y($key) + 32}]
}
foreach net [concat $above $below] {
    set y_track $track($net)
    set right [expr {max($riser($net), $track_high($net))}]
    rect metal1 [expr {$track_low($net) - 40}] [expr {$y_track - 20}] [expr {$right + 40}] [expr {$y_track + 20}]
}

# PORTS

proc port_label {name layer x y index} {
    box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $name c $layer
    port make $index
}

port_label vrail metal2 [lindex $span(top,vrail) 0] $y(top,vrail) 3
port_label vss metal2 [lindex $span(bottom,vss) 0] $y(bottom,vss) 4
port_label vref metal2 $vref_x 0 5
set index 6
foreach net {rst_n b4 b3 b2 b1 b0} {
    port_label $net metal2 [lindex $span(middle,$net) 0] $y(middle,$net) $index
    incr index
}
finish

# OUTPUT

select top cell
puts "tuning_bank [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
drc on
drc check
drc catchup
drc count total
puts [drc listall why]
writeall force
gds write tuning_bank
quit -noprompt
