# Magic extraction of a merged block GDS for simulation: hierarchical, every coupling and
# substrate capacitance of the routing kept (cthresh 0); the cells become subcircuits, which
# yoboot.adder.pex swaps for each cell's own R+C extraction.
# Usage: magic -dnull -noconsole -rcfile sky130A.magicrc magic_extract_pex.tcl GDS TOP OUTDIR
source [file join [file dirname [file normalize [info script]]] ../signoff/magic_open_gds.tcl]
extract all
ext2spice hierarchy on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $top.sim.spice
puts "YOBOOT_EXTRACT_DONE"
quit -noprompt
