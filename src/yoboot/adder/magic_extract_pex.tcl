# Magic extraction of a merged block GDS for simulation: hierarchical, every coupling and
# substrate capacitance of the routing kept (cthresh 0); the cells become subcircuits, which
# yoboot.adder.pex swaps for each cell's own R+C extraction.
# Usage: magic -dnull -noconsole -rcfile sky130A.magicrc magic_extract_pex.tcl GDS TOP OUTDIR
set gds [lindex $argv end-2]
set top [lindex $argv end-1]
set outdir [lindex $argv end]
cd $outdir
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} {
    puts "YOBOOT_ERROR top cell $top missing after gds read"
    quit -noprompt
}
load $top
select top cell
extract all
ext2spice hierarchy on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $top.sim.spice
puts "YOBOOT_EXTRACT_DONE"
quit -noprompt
