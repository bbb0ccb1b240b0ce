# Place and route the Yoboot block with OpenROAD on the sky130hd platform files.
#   openroad -exit -no_init pnr.tcl      (driven by yoboot.block.pnr, which sets the YB_* variables)
#
# Floorplan: rows of unithd sites; left of the rows a margin holding the four power-clock stripes
# PHI0..PHI3 on met2 (bottom to top of the die), so no cell sits under a stripe.  VPWR/VGND: met1
# followpins and met2 straps (pdngen); the phase nets never join that grid.
# Routing the phases: GRT/DRT skip nets that own special wiring, so each stripe is first the single
# BPin of its PHIk port (the router lands every phi pin's wire on it), and is turned into special
# wiring of PHIk after detailed routing (the port keeps a small pin at the bottom end for its label).
source $env(YB_TEMPLATE_TCL)
set_thread_count $env(YB_THREADS)
set platform $env(YB_PLATFORM)
set out $env(YB_OUT)
set block $env(YB_BLOCK)
# YB_PHASE_STRIPES 0: a design without PHI0..PHI3 ports (the static reference adder): no stripes,
# no stripe margin (default 1: the BNCRL block as before)
set phase_stripes [expr {[info exists env(YB_PHASE_STRIPES)] ? $env(YB_PHASE_STRIPES) : 1}]

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef $env(YB_LEF)
read_verilog $env(YB_VERILOG)
link_design $block

# --- floorplan ---------------------------------------------------------------------------
set db_block [ord::get_db_block]
set dbu [$db_block getDefUnits]
set cell_width 0.0
foreach inst [$db_block getInsts] {
    set master [[$inst getMaster] getName]
    set cell_width [expr {$cell_width + [[$inst getMaster] getWidth] / double($dbu)}]
}
set rows $env(YB_ROWS)
if {$rows == 0} {
    # about four times as wide as tall
    set rows [expr {max(2, int(sqrt($cell_width / $env(YB_UTILISATION) / (4 * $yb_row_height))))}]
}
set site_count [expr {int(ceil($cell_width / $env(YB_UTILISATION) / $rows / $yb_site_width))}]
set core_w [expr {$site_count * $yb_site_width}]
set core_h [expr {$rows * $yb_row_height}]
# phase stripes: centres on met2 tracks (x = 0.23 + 0.46 n), 3 tracks apart, in the left margin
set stripe_w $env(YB_STRIPE_WIDTH)
set stripe_pitch 1.38
set stripe_x0 1.15
set margin_left [expr {$stripe_x0 + 3 * $stripe_pitch + $stripe_w / 2 + 1.38 + 1.38}]
set margin [expr {2 * $yb_row_height}]
if {!$phase_stripes} { set margin_left $margin }
set margin_left [expr {ceil($margin_left / $yb_site_width) * $yb_site_width}]
set die_w [expr {$margin_left + $core_w + $margin}]
set die_h [expr {$core_h + 2 * $margin}]
initialize_floorplan -site $yb_site \
    -die_area [list 0 0 $die_w $die_h] \
    -core_area [list $margin_left $margin [expr {$margin_left + $core_w}] [expr {$margin + $core_h}]]
source $platform/make_tracks.tcl
puts "YB_FLOORPLAN rows $rows core ${core_w}x${core_h} die ${die_w}x${die_h} cells ${cell_width} um"

# kit taps at a fixed pitch in every row, from the row's first site to its last: a BN cell fits
# between two taps, and every device stays within the 15 um latch-up reach (LU.2/LU.3).
# (tapcell starts its rows one pitch in, which leaves the row start out of reach at this pitch.)
set tap_master [[ord::get_db] findMaster sky130_fd_sc_hd__tapvpwrvgnd_1]
set tap_w [$tap_master getWidth]
set site_dbu [expr {round($yb_site_width * $dbu)}]
set tap_pitch [expr {int($env(YB_TAP_PITCH) / $yb_site_width) * $site_dbu}]
set r 0
foreach row [$db_block getRows] {
    set box [$row getBBox]
    set x0 [$box xMin]
    set x1 [expr {[$box xMax] - $tap_w}]
    set xs {}
    for {set x $x0} {$x <= $x1 - $tap_w} {incr x $tap_pitch} { lappend xs $x }
    lappend xs $x1
    set i 0
    foreach x $xs {
        set inst [odb::dbInst_create $db_block $tap_master TAP_${r}_$i]
        $inst setOrient [$row getOrient]
        $inst setLocation $x [$box yMin]
        $inst setPlacementStatus FIRM
        incr i
    }
    incr r
}

# --- VPWR/VGND grid (phases stay out of it) ----------------------------------------------
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name rails -pins {met2}
add_pdn_stripe -grid rails -layer met1 -width $yb_rail_width -followpins
add_pdn_stripe -grid rails -layer met2 -width 0.48 -spacing 0.48 \
    -pitch [expr {$core_w - 2.0}] -offset 0.5 -extend_to_core_ring
add_pdn_connect -grid rails -layers {met1 met2}
pdngen

# --- the phase stripes as the ports' only pins -------------------------------------------
place_pins -hor_layers met3 -ver_layers met2
set met2 [[ord::get_db_tech] findLayer met2]
set stripes {}
for {set k 0} {$phase_stripes && $k < 4} {incr k} {
    set bterm [$db_block findBTerm PHI$k]
    if {$bterm == "NULL"} { error "no port PHI$k" }
    foreach bpin [$bterm getBPins] { odb::dbBPin_destroy $bpin }
    set xc [expr {$stripe_x0 + $k * $stripe_pitch}]
    set x0 [expr {round(($xc - $stripe_w / 2) * $dbu)}]
    set x1 [expr {round(($xc + $stripe_w / 2) * $dbu)}]
    set y1 [expr {round($die_h * $dbu)}]
    set bpin [odb::dbBPin_create $bterm]
    odb::dbBox_create $bpin $met2 $x0 0 $x1 $y1
    $bpin setPlacementStatus FIRM
    lappend stripes [list $k $x0 $x1 $y1]
}

# --- placement ----------------------------------------------------------------------------
# our cells abut anything as kit cells do (no metal within the edge margin): no padding
global_placement -density $env(YB_DENSITY) -skip_io
detailed_placement
check_placement -verbose
# placement density: the placed cells' area (taps included) over the core's
set placed 0.0
foreach inst [$db_block getInsts] {
    set m [$inst getMaster]
    set placed [expr {$placed + [$m getWidth] * [$m getHeight] / double($dbu * $dbu)}]
}
puts [format "YB_DENSITY cells %.2f core %.2f" $placed [expr {$core_w * $core_h}]]
# fillers before routing, so the routed DEF is the final placement
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement -verbose

# --- routing -------------------------------------------------------------------------------
# met1 up, as for sc_hd: every pin of our cells offers a via1 on a met2 track (yoboot.qa.pin_access),
# a clock bar at its via window.  met1-met5, as ORFS routes sky130hd (MIN/MAX_ROUTING_LAYER): on met1-met4
# the detailed router left two met3 islands under met3.6's minimum area (a met2-met4-met2 detour of a phase
# net, 0.19 um2 each, which it reported clean) once BN_BUF_1 grew to 26 sites (issue 18)
set_routing_layers -signal met1-met5
global_route -allow_congestion -verbose
write_db $out/$block.grt.odb
detailed_route -output_drc $out/drt_violations.rpt -verbose 1 -droute_end_iter $env(YB_DRT_ITERS) \
    -or_seed $env(YB_SEED)

# parasitics for timing, while the phase nets are still ordinary nets (extraction drops special
# wiring it finds on them)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/$block.spef

# --- stripes become special wiring of their phase nets; the port keeps a pin at the bottom --
foreach s $stripes {
    lassign $s k x0 x1 y1
    set net [$db_block findNet PHI$k]
    set bterm [$db_block findBTerm PHI$k]
    foreach bpin [$bterm getBPins] { odb::dbBPin_destroy $bpin }
    set sw [odb::dbSWire_create $net ROUTED]
    odb::dbSBox_create $sw $met2 $x0 0 $x1 $y1 STRIPE
    $net setSpecial
    set bpin [odb::dbBPin_create $bterm]
    odb::dbBox_create $bpin $met2 $x0 0 $x1 [expr {$x1 - $x0}]
    $bpin setPlacementStatus FIRM
}


write_def $out/$block.def
write_verilog -include_pwr_gnd $out/$block.v
# for timing: no power pins, no physical-only cells
write_verilog -remove_cells {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8} $out/$block.sta.v
write_db $out/$block.odb
puts "YB_PNR_DONE"
