# Magic extraction of the merged block GDS for LVS (devices and connectivity, hierarchical).
# Usage: magic -dnull -noconsole -rcfile sky130A.magicrc magic_extract_block.tcl GDS TOP OUTDIR
source [file join [file dirname [file normalize [info script]]] ../signoff/magic_open_gds.tcl]
extract all
ext2spice lvs
ext2spice -o $top.lvs.spice
puts "YOBOOT_EXTRACT_DONE"
quit -noprompt
