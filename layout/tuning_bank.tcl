snap internal ;# every coordinate below is in 5 nm units
drc off

# PAINT

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc start_cell {name} {
    cellname create $name
    load $name
    set ::via1s {}
    set ::via2s {}
    set ::jumpers {}
    array unset ::span
}

# Vias go in last, over finished metal, so that later paint never splits a contact.
proc finish_cell {} {
    foreach jumper $::jumpers {
        lassign $jumper x y1 y2
        rect metal3 [expr {$x - 33}] [expr {$y1 - 33}] [expr {$x + 33}] [expr {$y2 + 33}]
    }
    foreach point $::via1s { via1 {*}$point }
    foreach point $::via2s { via2 {*}$point }
}

# CHANNELS
# A channel is a stack of met2 tracks, 100 apart, one net a track.

proc channel {name base step nets} {
    set index 0
    foreach net $nets {
        set ::y($name,$net) [expr {$base + $step * $index}]
        incr index
    }
    set ::nets($name) $nets
}

proc used {channel net x} {
    if {[info exists ::span($channel,$net)]} {
        lassign $::span($channel,$net) low high
        set ::span($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set ::span($channel,$net) [list $x $x]
    }
}

proc tracks_spanned {} {
    foreach key [array names ::span] {
        lassign $::span($key) low high
        set y $::y($key)
        rect metal2 [expr {$low - 60}] [expr {$y - 32}] [expr {$high + 60}] [expr {$y + 32}]
    }
}

proc tracks_full {channel nets width} {
    foreach net $nets {
        set y $::y($channel,$net)
        rect metal2 0 [expr {$y - 32}] $width [expr {$y + 32}]
    }
}

# met1 stub from a terminal to its track, with the via1 at the track
proc stub {x y0 y1 width} {
    set left [expr {$x - $width / 2}]
    rect metal1 $left $y0 [expr {$left + $width}] $y1
    lappend ::via1s [list $x $y1]
}

# met3 jumper joining tracks of one net at x
proc jumper {x args} {
    set ys {}
    foreach point $args {
        lassign $point channel net
        set y $::y($channel,$net)
        lappend ys $y
        lappend ::via2s [list $x $y]
        used $channel $net $x
    }
    lappend ::jumpers [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# DEVICES
# The generator centres a device on the origin but shifts it when one gate contact is left
# off, so terminal places are read back from the viali of the saved cell.

proc viali_of {cell} {
    set handle [open $cell.mag]
    set layer ""
    set rects {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer eq "viali" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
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
    if {[dict exists $params nf]} { return }
    set geometry {}
    foreach rect [viali_of $cell] {
        lassign $rect x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        if {[string match res_* $type]} {
            set geometry [grow $geometry [expr {$yc > 0 ? "top" : "bottom"}] $rect]
        } elseif {abs($xc) < 2} {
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
    }
    set ::geometry($cell) $geometry
}

proc place {cell x y {orientation 0}} {
    box $x $y $x $y
    getcell $cell $orientation child 0 0 parent $x $y
}

# MOS with its strips and gate pad taken to tracks
proc mos {cell x y left right gate sd_channel gate_channel} {
    place $cell $x $y
    set geometry $::geometry($cell)
    foreach side {left right} net [list $left $right] {
        if {$net eq ""} { continue }
        lassign [dict get $geometry $side] x1 y1 x2 y2
        set xc [expr {$x + ($x1 + $x2) / 2}]
        set track $::y($sd_channel,$net)
        set from [expr {$track < $y ? $y + $y1 + 10 : $y + $y2 - 10}]
        stub $xc $from $track 46
        used $sd_channel $net $xc
    }
    if {$gate ne ""} {
        lassign [dict get $geometry gate] x1 y1 x2 y2
        set xc [expr {$x + ($x1 + $x2) / 2}]
        stub $xc [expr {$y + ($y1 + $y2) / 2}] $::y($gate_channel,$gate) [expr {$x2 - $x1 + 24}]
        used $gate_channel $gate $xc
    }
}

proc ring_tie {cell x y net channel} {
    lassign [dict get $::geometry($cell) ring] x1 y1 x2 y2
    set xc [expr {$x + ($x1 + $x2) / 2}]
    stub $xc [expr {$y + ($y1 + $y2) / 2}] $::y($channel,$net) 46
    used $channel $net $xc
}

proc resistor {cell x y top bottom top_channel bottom_channel} {
    place $cell $x $y
    lassign [dict get $::geometry($cell) top] x1 y1 x2 y2
    stub $x [expr {$y + $y2 - 10}] $::y($top_channel,$top) 92
    lassign [dict get $::geometry($cell) bottom] x1 y1 x2 y2
    stub $x [expr {$y + $y1 + 10}] $::y($bottom_channel,$bottom) 92
}

proc gate_capacitor {x y gate plate gate_channel plate_channel} {
    place bank_cap $x $y
    set track $::y($gate_channel,$gate)
    stub $x [expr {$track > $y ? $y + 255 : $y - 255}] $track 92
    used $gate_channel $gate $x
    set jumper_at [expr {$x + 79}]
    set track $::y($plate_channel,$plate)
    lappend ::via2s [list $jumper_at $y] [list $jumper_at $track]
    lappend ::jumpers [list $jumper_at [expr {min($y, $track)}] [expr {max($y, $track)}]]
}

# DEVICE CELLS

device bank_res res_generic_po {w 1.07 l 1}

# The native gate capacitor is two 2 um fingers with the gate strapped at both ends, the
# form that the schematic's loss resistor was worked out for. Its strips are joined on met2.
device bank_cap nfet_03v3_nvt {w 2 l 0.5 nf 2}
foreach sign {1 -1} {
    rect metal1 -125 [expr {232 * $sign}] 261 [expr {278 * $sign}]
}
rect metal1 215 -278 261 278
rect metal2 -190 -32 190 32
foreach strip {-158 0 158} {
    rect metal1 [expr {$strip - 26}] -32 [expr {$strip + 26}] 32
    rect via1 [expr {$strip - 26}] -26 [expr {$strip + 26}] 26
}

device bank_start nfet_03v3_nvt {w 3 l 0.5 botc 0}
device bank_switch nfet_01v8_lvt {w 3 l 0.15 botc 0}
device bank_small_up nfet_01v8_lvt {w 0.5 l 0.15 botc 0}
device bank_small_down nfet_01v8_lvt {w 0.5 l 0.15 topc 0}
device bank_hold_up nfet_01v8_lvt {w 0.42 l 0.15 botc 0}
device bank_hold_down nfet_01v8_lvt {w 0.42 l 0.15 topc 0}
device bank_tie nfet_01v8 {w 0.42 l 0.5 botc 0}
# The bottom plates are held to the minimum enclosure of capm. The 5.5 um MIM loses its own
# bottom contact, which would block the RF strip, and is fed on met3 from below instead.
device bank_mim_gate cap_mim_m3_1 {w 5.5 l 5.5 bot_surround 0.14}
box 432 -578 724 578
erase metal3
erase via3
erase metal4
save
device bank_mim_pair cap_mim_m3_1 {w 2.1 l 2.1 bot_surround 0.14}
device bank_decode_pfet pfet_01v8_lvt {w 0.42 l 0.5 topc 0 viagl 100}
device bank_decode_nfet nfet_01v8 {w 0.42 l 0.15 botc 0}
device bank_decode_nfet_tied nfet_01v8 {w 0.42 l 0.15 botc 0 viagl 100}

# BANK CHANNELS
# The n-side devices sit below channel B and the p side above channel D, with the MIM rows
# outside them. Between B and D are the lift and clamp row, channel C and the switch row.
# The pair units carry their control on channel P. The group controls come in from the left
# end on channel F, below A, so that they never cross an RF strip.

channel A -3160 100 {top_n vref plate_n}
channel B -1260 100 {gate_n vref lift plate_p plate_n vrail vss}
channel C 0 100 {ctl_off lift plate_p plate_n}
channel D 1620 100 {ctl vref gate_p}
channel E 3620 100 {plate_p vref top_p}
channel P 660 100 {ctl}
channel F -4760 100 {gate0 gate0_off gate1 gate1_off gate2 gate2_off gate3 gate3_off upper upper_n pair0 pair1 pair2 pair3}

set gate_width 1400
set pair_width 760
set header_width 1200
set mim_x 850
set mim_p 4660
set mim_n -6060

# RF strips, 0.5 um of met4 through the tops of the outer MIMs, mirrored about the bank's axis
set axis [expr {($mim_p + $mim_n) / 2}]
set strip_p [list [expr {$mim_p + 410}] [expr {$mim_p + 510}]]
set strip_n [list [expr {2 * $axis - $mim_p - 510}] [expr {2 * $axis - $mim_p - 410}]]

# GATE UNIT
# One 5.5 um MIM, poly resistor and native gate capacitor a side, with the unit's share of
# the start switch, low-VT switch, lift and clamps.

start_cell bank_gate_unit
place bank_mim_gate $mim_x $mim_p
place bank_mim_gate $mim_x $mim_n
resistor bank_res 300 -2060 gate_n top_n B A
gate_capacitor 1000 -2060 gate_n plate_n B A
mos bank_small_up 233 -330 vrail lift ctl_off B C
mos bank_small_up 700 -330 lift plate_n lift B C
mos bank_small_up 1167 -330 lift plate_p lift B C
mos bank_switch 300 960 plate_p plate_n ctl C D
mos bank_start 1000 960 plate_p plate_n ctl C D
resistor bank_res 300 2820 top_p gate_p E D
gate_capacitor 1000 2820 gate_p plate_p D E
jumper 900 {B lift} {C lift}
jumper 600 {A plate_n} {B plate_n} {C plate_n}
jumper 460 {B plate_p} {C plate_p} {E plate_p}
lappend via2s [list $mim_x $y(A,top_n)] [list $mim_x $y(E,top_p)]
lappend jumpers [list $mim_x [expr {$mim_n + 500}] $y(A,top_n)] [list $mim_x $y(E,top_p) [expr {$mim_p - 480}]]
foreach channel {A B C D E} { tracks_full $channel $nets($channel) $gate_width }
finish_cell

# GATE GROUP HEADER
# The group's plate ties and the hold devices that clamp each gate node near vref.

start_cell bank_gate_header
mos bank_tie 300 -330 plate_p vss ctl B D
mos bank_tie 850 -330 plate_n vss ctl B D
mos bank_hold_up 300 -2060 vref top_n vref A B
mos bank_hold_down 300 2820 vref top_p vref E D
jumper 700 {A vref} {B vref} {D vref} {E vref}
foreach channel {A B C D E} { tracks_full $channel $nets($channel) $header_width }
finish_cell

# MIM UNIT
# Two 2.1 um MIMs in series a side, stacked and turned so that the outer one's bottom contact
# faces the inner one's top plate.

start_cell bank_pair_unit
set column 380
set pair_outer [list [expr {$mim_p + 194}] [expr {$mim_n - 194}]]
set pair_inner [list [expr {$mim_p - 814}] [expr {$mim_n + 814}]]
foreach side {1 -1} orientation {90 270} outer $pair_outer inner $pair_inner {
    place bank_mim_pair $column $outer $orientation
    place bank_mim_pair $column $inner $orientation
    rect metal4 [expr {$column - 48}] [expr {$inner + 316 * $side}] [expr {$column + 48}] [expr {$outer - 364 * $side}]
}
mos bank_switch $column 0 plate_p plate_n ctl B P
set plate_p_at [expr {$column - 180}]
set plate_n_at [expr {$column + 180}]
lappend via2s [list $plate_p_at $y(B,plate_p)] [list $plate_n_at $y(B,plate_n)]
lappend jumpers [list $plate_p_at $y(B,plate_p) [expr {[lindex $pair_inner 0] - 286}]] \
    [list $plate_n_at [expr {[lindex $pair_inner 1] + 286}] $y(B,plate_n)]
tracks_full B {plate_p plate_n vss} $pair_width
tracks_full P {ctl} $pair_width
finish_cell

start_cell bank_pair_header
mos bank_tie 300 0 plate_p vss ctl B P
mos bank_tie 850 0 plate_n vss ctl B P
tracks_full B {plate_p plate_n vss} $header_width
tracks_full P {ctl} $header_width
finish_cell

# TOP
# Dummy units close both ends of each half. A dummy's tracks are strapped together and its
# MIM plates joined, and only its vss track is carried on, so every dummy device is shorted.

start_cell tuning_bank
set gap 700
set gate_groups {{gate0 gate0_off 1} {gate1 gate1_off 2} {gate2 gate2_off 4} {gate3 gate3_off 8} {upper upper_n 1}}
set pair_groups {{pair0 1} {pair1 2} {pair2 4} {pair3 8}}
set risers {}
set x 0

proc dummy {cell x width strap_low strap_high} {
    place $cell $x 0
    rect metal2 [expr {$x + $width - 100}] $strap_low [expr {$x + $width - 36}] $strap_high
}

# A dummy 5.5 um MIM has no bottom contact of its own, so one is added beside it.
proc gate_dummy {x} {
    dummy bank_gate_unit $x $::gate_width [expr {$::y(A,top_n) - 32}] [expr {$::y(E,top_p) + 32}]
    foreach centre [list $::mim_p $::mim_n] {
        set bottom [expr {$centre - 100}]
        set top [expr {$centre + 100}]
        rect metal3 [expr {$x + $::mim_x + 400}] $bottom [expr {$x + $::mim_x + 640}] $top
        rect metal4 [expr {$x + $::mim_x + 364}] [expr {$centre - 60}] [expr {$x + $::mim_x + 620}] [expr {$centre + 60}]
        rect via3 [expr {$x + $::mim_x + 540}] [expr {$centre - 32}] [expr {$x + $::mim_x + 604}] [expr {$centre + 32}]
    }
}

# Each dummy MIM's top plate is strapped to its own bottom contact.
proc pair_dummy {x} {
    dummy bank_pair_unit $x $::pair_width [expr {$::y(B,plate_p) - 32}] [expr {$::y(P,ctl) + 32}]
    set left [expr {$x + $::column - 48}]
    set right [expr {$x + $::column + 48}]
    lassign $::pair_outer outer_p outer_n
    lassign $::pair_inner inner_p inner_n
    rect metal4 $left [expr {$inner_p - 380}] $right [expr {$inner_p - 24}]
    rect metal4 $left [expr {$outer_p - 300}] $right [expr {$outer_p - 24}]
    rect metal4 $left [expr {$inner_n + 24}] $right [expr {$inner_n + 380}]
    rect metal4 $left [expr {$outer_n + 24}] $right [expr {$outer_n + 300}]
}

# one group: its header, then its units; returns the x after the gap
proc place_group {header unit width units x} {
    place $header $x 0
    incr x $::header_width
    for {set index 0} {$index < $units} {incr index} {
        place $unit $x 0
        incr x $width
    }
    return [expr {$x + $::gap}]
}

# gate half
gate_dummy $x
incr x $gate_width
set first_gap $x
incr x [expr {$gap + 2200}]
lappend risers [list vss [expr {$first_gap + 230}] B vss]
lappend risers [list vrail [expr {$first_gap + 370}] B vrail]
set riser_at [expr {$first_gap + 510}]
foreach net $nets(F) {
    lappend risers [list $net $riser_at F $net]
    incr riser_at 140
}
set drops {}
set group_starts {}
foreach group $gate_groups {
    lassign $group control control_off units
    lappend drops [list $control [expr {$x - 430}] D ctl] [list $control_off [expr {$x - 290}] C ctl_off]
    lappend group_starts $x
    set x [place_group bank_gate_header bank_gate_unit $gate_width $units $x]
}
set gate_end [expr {$x - $gap}]
gate_dummy $x
incr x $gate_width
incr x $gap

# MIM half
pair_dummy $x
incr x $pair_width
incr x $gap
foreach group $pair_groups {
    lassign $group control units
    lappend drops [list $control [expr {$x - 430}] P ctl]
    lappend group_starts $x
    set x [place_group bank_pair_header bank_pair_unit $pair_width $units $x]
}
set pair_end [expr {$x - $gap}]
pair_dummy $x
incr x $pair_width
set bank_width $x

# shared tracks across the gaps
foreach net {vref vrail} {
    set track $y(B,$net)
    rect metal2 [expr {$first_gap + 200}] [expr {$track - 32}] $gate_end [expr {$track + 32}]
}
set track $y(B,vss)
rect metal2 0 [expr {$track - 32}] $bank_width [expr {$track + 32}]

# RF strips
# Each strip runs through the outer MIMs of both halves and steps outward over the dummies
# between the halves, so that it never lies over a dummy plate.
set gate_start [lindex $group_starts 0]
set pair_start [lindex $group_starts 5]
set rf_first [expr {$gate_start + $header_width + $mim_x - 656}]
set rf_last [expr {$pair_end - $pair_width + $column + 170}]
set step_left [expr {$gate_end + $gap / 2}]
set step_right [expr {$pair_start - $gap / 2}]
foreach strip [list $strip_p $strip_n] sign {1 -1} {
    lassign $strip low high
    set outer_low [expr {$sign > 0 ? $mim_p + 680 : 2 * $axis - $mim_p - 780}]
    set outer_high [expr {$outer_low + 100}]
    rect metal4 $rf_first $low [expr {$step_left + 50}] $high
    rect metal4 [expr {$step_right - 50}] $low $rf_last $high
    rect metal4 [expr {$step_left - 50}] $outer_low [expr {$step_right + 50}] $outer_high
    foreach step_x [list $step_left $step_right] {
        rect metal4 [expr {$step_x - 50}] [expr {min($low, $outer_low)}] [expr {$step_x + 50}] [expr {max($high, $outer_high)}]
    }
}

# DECODE
# The decode sits under the bank as a PMOS row over an NMOS row. Each column is one device
# pair whose gates are joined across the middle channel, and each output crosses between the
# outer channels on a met3 jumper.

set gates {{inv b4_n b4} {nand upper b4_n rst_n} {inv upper_n upper}}
for {set bit 0} {$bit < 4} {incr bit} {
    lappend gates [list nand low${bit}_n b$bit rst_n] [list inv low$bit low${bit}_n] \
        [list nand gate$bit low${bit}_n upper_n] [list inv gate${bit}_off gate$bit] \
        [list nand pair${bit}_n low$bit upper] [list inv pair$bit pair${bit}_n]
}
set inputs {b0 b1 b2 b3 b4 rst_n}
set outputs {}
foreach gate $gates {
    lappend outputs [lindex $gate 1]
    foreach net [lrange $gate 2 end] {
        if {$net ni $inputs} { lappend inputs $net }
    }
}
set bank_nets {}
foreach riser $risers { lappend bank_nets [lindex $riser 0] }
set top_nets {vrail}
foreach net $outputs { if {$net ni $bank_nets} { lappend top_nets $net } }
foreach net $outputs { if {$net in $bank_nets} { lappend top_nets $net } }

set decode_top [expr {2 * $axis - $mim_p - 1400}]
set top_base [expr {$decode_top - 100 - 100 * ([llength $top_nets] - 1)}]
set pmos_y [expr {$top_base - 100 - 230}]
set middle_top [expr {$pmos_y - 230 - 100}]
set middle_base [expr {$middle_top - 100 * ([llength $inputs] - 1)}]
set nmos_y [expr {$middle_base - 100 - 230}]
set bottom_base [expr {$nmos_y - 230 - 100}]
channel top $top_base 100 $top_nets
channel middle $middle_base 100 $inputs
channel bottom $bottom_base -100 [concat vss $outputs]

set riser_x {}
foreach riser $risers { lappend riser_x [lindex $riser 1] }
set jumper_x {}

# A jumper keeps clear of the risers to the bank and of the other jumpers.
proc clear_of_risers {x} {
    foreach other [concat $::riser_x $::jumper_x] {
        if {abs($x - $other) < 140} { return 0 }
    }
    return 1
}

proc decode_column {x input} {
    global pmos_y nmos_y
    place bank_decode_pfet $x $pmos_y
    lassign [dict get $::geometry(bank_decode_pfet) gate] x1 y1 x2 y2
    set top [expr {$pmos_y + ($y1 + $y2) / 2}]
    lassign [dict get $::geometry(bank_decode_nfet) gate] x1 y1 x2 y2
    set bottom [expr {$nmos_y + ($y1 + $y2) / 2}]
    rect metal1 [expr {$x - 29}] $bottom [expr {$x + 29}] $top
    lappend ::via1s [list $x $::y(middle,$input)]
    used middle $input $x
    ring_tie bank_decode_pfet $x $pmos_y vrail top
}

proc pmos_terminals {x left right} {
    foreach side {left right} net [list $left $right] {
        lassign [dict get $::geometry(bank_decode_pfet) $side] x1 y1 x2 y2
        set xc [expr {$x + ($x1 + $x2) / 2}]
        stub $xc [expr {$::pmos_y + $y2 - 10}] $::y(top,$net) 46
        used top $net $xc
    }
}

set x [expr {$riser_at + 600}]
foreach gate $gates {
    lassign $gate kind out a b
    if {$kind eq "inv"} {
        decode_column $x $a
        pmos_terminals $x $out vrail
        mos bank_decode_nfet_tied $x $nmos_y $out vss "" bottom middle
        ring_tie bank_decode_nfet_tied $x $nmos_y vss bottom
        set candidates [list [expr {$x + 240}] [expr {$x - 240}] [expr {$x + 120}] [expr {$x - 120}]]
        set x [expr {$x + 480}]
    } else {
        set x2 [expr {$x + 480}]
        decode_column $x $a
        decode_column $x2 $b
        pmos_terminals $x $out vrail
        pmos_terminals $x2 $out vrail
        mos bank_decode_nfet $x $nmos_y $out "" "" bottom middle
        mos bank_decode_nfet $x2 $nmos_y "" vss "" bottom middle
        # series node under the NMOS row
        set bar [expr {$nmos_y - 247}]
        set strip_bottom [expr {$nmos_y - 63}]
        rect metal1 [expr {$x + 21}] [expr {$bar - 23}] [expr {$x + 67}] $strip_bottom
        rect metal1 [expr {$x2 - 67}] [expr {$bar - 23}] [expr {$x2 - 21}] $strip_bottom
        rect metal1 [expr {$x + 21}] [expr {$bar - 23}] [expr {$x2 - 21}] [expr {$bar + 23}]
        set candidates [list [expr {$x2 + 240}] [expr {$x + 240}] [expr {$x - 240}] [expr {$x2 + 120}]]
        set x [expr {$x2 + 480}]
    }
    for {set offset 20} {$offset <= 400} {incr offset 20} {
        lappend candidates [expr {$x - 240 + $offset}] [expr {$x - 240 - $offset}]
    }
    set chosen ""
    foreach candidate $candidates {
        if {[clear_of_risers $candidate]} { set chosen $candidate; break }
    }
    if {$chosen eq ""} { error "no jumper place for $out" }
    lappend jumper_x $chosen
    set points [list [list top $out] [list bottom $out]]
    if {$out in $inputs} { lappend points [list middle $out] }
    jumper $chosen {*}$points
}

# risers from the decode to the bank tracks
foreach riser $risers {
    lassign $riser net riser_at channel slot
    set bank_y $y($channel,$slot)
    if {$channel eq "F"} { used F $net $riser_at }
    set decode_channel [expr {$net eq "vss" ? "bottom" : "top"}]
    set decode_y $y($decode_channel,$net)
    used $decode_channel $net $riser_at
    lappend via2s [list $riser_at $decode_y] [list $riser_at $bank_y]
    lappend jumpers [list $riser_at $decode_y $bank_y]
}
# drops from channel F to each header's control tracks
foreach drop $drops {
    lassign $drop net drop_at channel slot
    set track $y($channel,$slot)
    used F $net $drop_at
    lappend via2s [list $drop_at $y(F,$net)] [list $drop_at $track]
    lappend jumpers [list $drop_at $y(F,$net) $track]
    set edge [expr {$drop_at + ($slot eq "ctl" ? 430 : 290)}]
    rect metal2 [expr {$drop_at - 60}] [expr {$track - 32}] $edge [expr {$track + 32}]
}
tracks_spanned

# PORTS

proc port_label {name layer x y index} {
    box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $name c $layer
    port make $index
}

port_label rf_p metal4 [expr {$rf_first + 100}] [expr {[lindex $strip_p 0] + 50}] 1
port_label rf_n metal4 [expr {$rf_first + 100}] [expr {[lindex $strip_n 0] + 50}] 2
port_label vrail metal2 [lindex $span(top,vrail) 1] $y(top,vrail) 3
port_label vss metal2 [lindex $span(bottom,vss) 1] $y(bottom,vss) 4
port_label vref metal2 [expr {$first_gap + 300}] $y(B,vref) 5
set index 6
foreach net {rst_n b4 b3 b2 b1 b0} {
    port_label $net metal2 [lindex $span(middle,$net) 0] $y(middle,$net) $index
    incr index
}
finish_cell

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
