# Magic extraction of one cell from its GDS: an LVS netlist and a netlist with parasitic R and C.
# Usage: magic -dnull -noconsole -rcfile sky130A.magicrc magic_extract.tcl GDS CELL OUTDIR
source [file join [file dirname [file normalize [info script]]] res_ext_caps.tcl]
source [file join [file dirname [file normalize [info script]]] ../signoff/magic_open_gds.tcl]
set cell $top
# labels on pin purposes are ports (extract.py checks them against the schematic's pins);
# labels on label purposes (A, B) only name internal nodes
# default extract options plus resistance classes; `extract no all` + `do ...` scaled the
# capacitances wrongly (inv_1 A-to-substrate 20 fF instead of 0.16 fF)
extract do resistance
extract all
# parasitic netlist first, then the LVS one (`ext2spice lvs` changes many ext2spice settings)
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
# extresist's capacitances double the couplings of every node (see res_ext_caps.tcl)
yoboot_res_ext_caps $cell
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $cell.pex.spice
# LVS netlist: devices and connectivity only
ext2spice extresist off
ext2spice lvs
ext2spice -o $cell.lvs.spice
puts "YOBOOT_EXTRACT_DONE"
quit -noprompt
