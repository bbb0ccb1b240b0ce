# Magic full DRC of one top cell from a GDS. Usage (batch):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl GDS TOP REPORT
set gds [lindex $argv end-2]
set top [lindex $argv end-1]
set report [lindex $argv end]
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} {
    puts "YOBOOT_ERROR top cell $top missing after gds read"
    quit -noprompt
}
load $top
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
# every error box, in microns (drc listall gives internal units)
set scale [expr {[cif scale out] * 1.0}]
set fh [open $report w]
set total 0
# drc listall re-derives each error's reason over the whole hierarchy (half a minute on the abutment
# array); the stored error tiles, which count every cell's, say at once whether there is any
set listed [expr {[drc list count total] > 0 ? [drc listall why] : {}}]
foreach {why boxes} $listed {
    set n [llength $boxes]
    incr total $n
    set um {}
    foreach b $boxes { lappend um [lmap v $b {expr {$v * $scale}}] }
    puts $fh "$n\t$why\t$um"
}
close $fh
puts "YOBOOT_DRC_COUNT $total"
quit -noprompt
