snap internal ;# 5 nm units
drc off
set cell mim_$env(W)x$env(L)
cellname create $cell
load $cell

# DEVICE
box 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $env(W) l $env(L)]]

# PORTS
# The labels sit on the origin, which is inside the top plate's contact. The substrate has no
# tap, so it is named by a label on pwell.
proc port_label {name layer index} {
    box -20 -20 20 20
    label $name c $layer
    port make $index
}
port_label top metal4 1
port_label bottom metal3 2
port_label vss pwell 3

# OUTPUT
select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc list count total]"
save $cell
gds write $cell
quit -noprompt
