snap internal ;# 5 nm units
drc off

# SIZES (circuit/tank_capacitor.spice)
set mim_side 6                 ;# xblock, w = l
set loss_w 1.29                ;# xloss
set loss_l 1
set gate_w 5.9                 ;# xgate, total width
set gate_l 0.5
set gate_nf 2
set clamp_w 1                  ;# xclamp
set clamp_l 0.15

# PAINT

source [file join [file dirname [info script]] paint.tcl]

# DEVICES

proc device_cell {name device params} {
    load $name -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
    save $name
}

# bounding box of one layer of a device cell
proc extent {name layers} {
    load $name
    select top cell
    select clear
    select area $layers
    set result [select bbox]
    select clear
    return $result
}

device_cell tank_capacitor_mim cap_mim_m3_1 [list w $mim_side l $mim_side]
# The loss resistor's heads are cut to one contact row, 0.165 um past the body, because the
# generator's 2 um heads would add plate to the gate nodes.
device_cell tank_capacitor_loss res_generic_po [list w $loss_w l $loss_l guard 0 res_to_endcont 0.165]
device_cell tank_capacitor_gate nfet_03v3_nvt [list w [expr {$gate_w / $gate_nf}] l $gate_l nf $gate_nf]
device_cell tank_capacitor_clamp nfet_01v8_lvt [list w $clamp_w l $clamp_l guard 0 topc 0]

lassign [extent tank_capacitor_mim mimcap] - - capm_right -
lassign [extent tank_capacitor_mim metal3] - - plate_right -
lassign [extent tank_capacitor_gate mvpsubdiff] - - ring_x ring_y
lassign [extent tank_capacitor_gate mvndiff] - - diff_x -
lassign [extent tank_capacitor_gate polycont] - - row_x row_y
lassign [extent tank_capacitor_loss npolyres] - - body_x body_y
lassign [extent tank_capacitor_loss polycont] - - head_x head_y
lassign [extent tank_capacitor_clamp ndiff] - clamp_bottom clamp_x -
lassign [extent tank_capacitor_clamp polycont] - clamp_pad - -
set row_y [expr {$row_y - 17}]      ;# gate contact rows, centre
set head_y [expr {$head_y - 17}]
set clamp_pad [expr {$clamp_pad + 17}]

# SIDE
# The rf_p side, with the axis of the cell on its right; the rf_n side is its mirror image. The
# gate device and the loss resistor sit under the MIM's bottom plate, so that the top node
# needs no more than a via stack.
# A poly resistor body keeps 0.48 um (96) from diffusion and from poly it doesn't touch, and
# 0.5 um from the ring, where its contact row needs 0.235 um.
set plate_via [expr {$capm_right + 50}]                  ;# via2 0.1 um clear of the MIM
set gate_x [expr {$plate_via + 26 - $head_x}]
set gate_y [expr {-($body_y + 83)}]                     ;# centres the stack under the plate
set loss_y [expr {$gate_y + $ring_y + 100 + $body_y}]
set top_y [expr {$loss_y + $head_y}]                     ;# top node, at the resistor's upper head
set clamp_xc [expr {max($gate_x + $body_x + 96 + $clamp_x, $plate_via + 121)}] ;# clear of the via pad
set vref_y [expr {$top_y + $clamp_pad}]
set axis [expr {$plate_right + 120}]

cellname create tank_capacitor_side
load tank_capacitor_side
foreach {name x y} [list tank_capacitor_mim 0 0 tank_capacitor_gate $gate_x $gate_y \
        tank_capacitor_loss $gate_x $loss_y tank_capacitor_clamp $clamp_xc $top_y] {
    box $x $y $x $y
    getcell $name child 0 0
}

# Gate: both contact rows joined by a strap on the outer side, the upper row up to the
# resistor's lower head.
set strap [expr {$gate_x - $diff_x - 86}]
foreach y [list [expr {$gate_y + $row_y}] [expr {$gate_y - $row_y}]] {
    rect metal1 $strap [expr {$y - 23}] [expr {$gate_x + $row_x + 12}] [expr {$y + 23}]
}
rect metal1 $strap [expr {$gate_y - $row_y - 23}] [expr {$strap + 46}] [expr {$gate_y + $row_y + 23}]
rect metal1 [expr {$gate_x - 46}] [expr {$gate_y + $row_y}] [expr {$gate_x + 46}] [expr {$loss_y - $head_y}]

# Channel: source and drain strips tied to the ring on li, and to vss on a met1 bar that runs
# on to the axis. The bar carries the whole tank current of the side.
rect locali [expr {$gate_x - $ring_x}] [expr {$gate_y - 17}] [expr {$gate_x + $ring_x}] [expr {$gate_y + 17}]
rect metal1 [expr {$gate_x - $diff_x}] [expr {$gate_y - 46}] $axis [expr {$gate_y + 46}]

# Top node: upper head to the MIM's bottom plate and to the clamp's source
via1 $plate_via $top_y
via2 $plate_via $top_y
rect metal1 $plate_via [expr {$top_y - 23}] [expr {$clamp_xc - 44}] [expr {$top_y + 23}]

# Clamp: drain to its gate pad, and on to the axis as vref
rect metal1 [expr {$clamp_xc + 21}] [expr {$vref_y - 23}] [expr {$clamp_xc + 67}] [expr {$top_y + $clamp_bottom + 12}]
rect metal1 [expr {$clamp_xc - 29}] [expr {$vref_y - 23}] $axis [expr {$vref_y + 23}]
save tank_capacitor_side

# TOP

cellname create tank_capacitor
load tank_capacitor
box [expr {-$axis}] 0 [expr {-$axis}] 0
getcell tank_capacitor_side child 0 0
box $axis 0 $axis 0
getcell tank_capacitor_side h child 0 0

# PORTS

proc pin {name layer x y index} {
    box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $name c $layer
    port make $index
}
set mim_x [expr {$capm_right - 100 * $mim_side}]
pin rf_p metal4 [expr {$mim_x - $axis}] 0 1
pin rf_n metal4 [expr {$axis - $mim_x}] 0 2
pin vref metal1 0 $vref_y 3
pin vss metal1 0 $gate_y 4

# The benches probe the gate nodes by their schematic names.
foreach name {top_p top_n} x [list [expr {$plate_via - $axis}] [expr {$axis - $plate_via}]] {
    box [expr {$x - 20}] [expr {$top_y - 20}] [expr {$x + 20}] [expr {$top_y + 20}]
    label $name c metal1
}

# CHECK AND WRITE

select top cell
puts "tank_capacitor [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
drc on
drc check
drc catchup
puts "DRC errors: [drc list count total]"
puts [drc listall why]
save tank_capacitor
gds write tank_capacitor
quit -noprompt
