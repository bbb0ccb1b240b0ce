# Magic extraction of the routed static adder with parasitics (R and C) for the energy bench.
# Flattened first: extresist on a hierarchy gave junction areas (ad/as/pd/ps) to the first instance of
# each kit cell only (780 of 852 devices at 0), a known limit (RTimothyEdwards/magic#184, #528: flatten
# before R-C extraction); the flat cell takes the top cell's name so the subcircuit keeps it.
# Usage: magic -dnull -noconsole -rcfile sky130A.magicrc static_ref_pex.tcl GDS TOP OUTDIR
source [file join [file dirname [file normalize [info script]]] ../extract/res_ext_caps.tcl]
source [file join [file dirname [file normalize [info script]]] ../signoff/magic_open_gds.tcl]
flatten ${top}_flat
load ${top}_flat
cellname delete $top
cellname rename ${top}_flat $top
select top cell
# default extract options plus resistance classes (see magic_extract.tcl: `extract no all` + `do`
# scaled capacitances wrongly)
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
# extresist's capacitances double the couplings of every node (see ../extract/res_ext_caps.tcl)
yoboot_res_ext_caps $top
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $top.pex.spice
puts "YOBOOT_EXTRACT_DONE"
quit -noprompt
