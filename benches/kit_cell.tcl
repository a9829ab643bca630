# ----------------------------------------------------------------------------
# kit_cell.tcl   A kit standard cell, extracted from its layout
# ----------------------------------------------------------------------------
# Run: CELL=sky130_fd_sc_hd__clkbuf_4 OUT=build/pex/kit magic -dnull -noconsole -rcfile $MAGICRC benches/kit_cell.tcl
# The kit's own netlist of the cell has no junction areas; this one has them and the cell's wiring.
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load $::env(CELL)
cd $::env(OUT)
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::env(CELL).spice
quit -noprompt
