# OpenSTA on the routed block: Yoboot and sc_hd Liberty, routed netlist, OpenRCX parasitics, four-phase SDC.
# Invoked by yoboot.block.sta with: sta -exit -no_init -no_splash sta.tcl  (YB_* from the environment)
# capture cells (CAPT_*) are latches set by IN and cleared by INB: their preset/clear arcs are the data
# path from the last stage to their Q (OpenSTA does not follow these arcs by default)
set sta_preset_clear_arcs_enabled 1
foreach lib $env(YB_LIBS) { read_liberty $lib }
read_verilog $env(YB_VERILOG)
link_design $env(YB_BLOCK)
read_spef $env(YB_SPEF)
read_sdc $env(YB_SDC)
puts "YB_CHECK_SETUP"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -group_path_count 100 -format end
report_checks -path_delay min -group_path_count 100 -format end
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
puts "YB_WNS [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "YB_WHS [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "YB_TNS [sta::format_time [sta::total_negative_slack_cmd max] 4]"
