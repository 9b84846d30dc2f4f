# Coordinates are Magic internal units of 5 nm (magscale 1 2).
snap internal

proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# DEVICES
# One guard ring a device, tied to its source. Rings of neighbours overlap by their width,
# so each row's ring is one piece and carries the row's supply.
set columns {-579 -193 193 579}
set nmos_y 0
set pmos_y 800

proc device_cell {name device width} {
    load $name -silent
    set p [sky130::sky130_fd_pr__${device}_defaults]
    dict set p w $width
    dict set p l 0.5
    sky130::sky130_fd_pr__${device}_draw $p
    save $name
}

device_cell rectifier_nfet nfet_01v8_lvt 0.5
device_cell rectifier_pfet pfet_01v8 2
load rectifier -silent

proc device {name x y} {
    box $x $y $x $y
    getcell $name child 0 0
}

# Each row is A B B A: A has its drain on rf_p and gate on rf_n, B the other way round.
# side is +1 where the drain is the right-hand contact.
set row {{A 1} {B 1} {B -1} {A -1}}

# half: half the channel width; bus_p above the row, bus_n below
proc wire_device {x y half type side} {
    # source to ring
    rect locali [expr {$x - $side * 176}] [expr {$y - 30}] [expr {$x - $side * 96}] [expr {$y + 30}]

    # drain via, widened outwards from the contact strip
    rect metal1 [expr {$x + $side * 56}] [expr {$y - 32}] [expr {$x + $side * 140}] [expr {$y + 32}]
    rect via1 [expr {$x + $side * 66}] [expr {$y - 26}] [expr {$x + $side * 118}] [expr {$y + 26}]
    set riser0 [expr {$x + $side * 60}]
    set riser1 [expr {$x + $side * 124}]

    # A: drain up to bus_p, gate down to bus_n; B the mirror
    if {$type eq "A"} {
        rect metal2 $riser0 [expr {$y - 32}] $riser1 [expr {$y + 300}]
        gate_via $x [expr {$y - $half - 90}] [expr {$y - $half - 38}] [expr {$y - $half - 96}] [expr {$y - $half - 32}]
        rect metal2 [expr {$x - 32}] [expr {$y - 300}] [expr {$x + 32}] [expr {$y - $half - 38}]
    } else {
        rect metal2 $riser0 [expr {$y - 300}] $riser1 [expr {$y + 32}]
        gate_via $x [expr {$y + $half + 38}] [expr {$y + $half + 90}] [expr {$y + $half + 32}] [expr {$y + $half + 96}]
        rect metal2 [expr {$x - 32}] [expr {$y + $half + 38}] [expr {$x + 32}] [expr {$y + 300}]
    }
}

# gate contact: the kit's pad made tall enough for a via1
proc gate_via {x v0 v1 m0 m1} {
    rect metal1 [expr {$x - 46}] $m0 [expr {$x + 46}] $m1
    rect via1 [expr {$x - 26}] $v0 [expr {$x + 26}] $v1
}

foreach x $columns item $row {
    device rectifier_nfet $x $nmos_y
    device rectifier_pfet $x $pmos_y
}
foreach x $columns item $row {
    lassign $item type side
    wire_device $x $nmos_y 50 $type $side
    wire_device $x $pmos_y 200 $type $side
}

# BUSES
# Each row has rf_p above it and rf_n below it. rf_p rises on the left, rf_n on the right,
# so the two nets are mirror images with the same length of wire.
foreach y [list $nmos_y $pmos_y] {
    rect metal2 -960 [expr {$y + 300}] 640 [expr {$y + 380}]
    rect metal2 -640 [expr {$y - 380}] 960 [expr {$y - 300}]
    rect via2 -948 [expr {$y + 312}] -892 [expr {$y + 368}]
    rect via2 892 [expr {$y - 368}] 948 [expr {$y - 312}]
}
rect metal3 -960 [expr {$nmos_y + 300}] -880 [expr {$pmos_y + 380}]
rect metal3 880 [expr {$nmos_y - 380}] 960 [expr {$pmos_y - 300}]

# SUPPLY STRAPS
# One mcon strap along the outer side of each row's ring. The kit's ring vias would collide
# where neighbouring rings overlap.
rect viali -700 [expr {$nmos_y - 224}] 700 [expr {$nmos_y - 190}]
rect metal1 -712 [expr {$nmos_y - 236}] 712 [expr {$nmos_y - 178}]
rect viali -700 [expr {$pmos_y + 349}] 700 [expr {$pmos_y + 383}]
rect metal1 -712 [expr {$pmos_y + 337}] 712 [expr {$pmos_y + 395}]

# PORTS
proc pin {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
pin rf_p metal3 -960 [expr {$nmos_y + 700}] -880 [expr {$nmos_y + 780}]
pin rf_n metal3 880 [expr {$nmos_y - 40}] 960 [expr {$nmos_y + 40}]
pin vrail metal1 -40 [expr {$pmos_y + 349}] 40 [expr {$pmos_y + 383}]
pin vss metal1 -40 [expr {$nmos_y - 224}] 40 [expr {$nmos_y - 190}]

# CHECK AND WRITE
select top cell
drc check
drc catchup
puts "DRC errors: [drc list count total]"
save rectifier
gds write rectifier
quit -noprompt
