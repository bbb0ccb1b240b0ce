# Magic extraction of the merged block GDS for LVS (devices and connectivity, hierarchical).
# Usage: magic -dnull -noconsole -rcfile sky130A.magicrc magic_extract_block.tcl GDS TOP OUTDIR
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
ext2spice lvs
ext2spice -o $top.lvs.spice
puts "YOBOOT_EXTRACT_DONE"
quit -noprompt
