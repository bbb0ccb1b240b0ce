# The opening every Yoboot Magic extraction script shares (sourced): the last three arguments are
# GDS TOP OUTDIR; reads the GDS in OUTDIR, loads and selects TOP.  Sets gds, top and outdir.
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
