# $CELL names the cell, read from ../CELL.gds. A failure writes no netlist.
crashbackups stop
set cell $env(CELL)
if {[catch {
    drc off
    gds read ../$cell.gds
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in ../$cell.gds" }
    load $cell
    select top cell
    expand
    # one flat cell with only the top's labels, as signoff flattens the GDS before extracting
    flatten -dotoplabels flat_$cell
    load flat_$cell
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $cell.spice
} problem]} {
    puts "Error: $problem"
}
quit -noprompt
