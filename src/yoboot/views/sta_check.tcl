# OpenSTA check of a BN Liberty: two stages in a chain on a four-phase power clock.
# Invoked by yoboot.views.sta_check with: sta -exit -no_init -no_splash sta_check.tcl
# Variables from the environment: YB_LIB, YB_VERILOG, YB_SDC.
read_liberty $env(YB_LIB)
read_verilog $env(YB_VERILOG)
link_design bn_chain
read_sdc $env(YB_SDC)
report_checks -path_delay max -fields {slew cap input_pins} -digits 4 -through [get_pins s0/OUT]
report_checks -path_delay min -fields {slew cap input_pins} -digits 4 -through [get_pins s0/OUT]
report_checks -path_delay max -digits 4 -to [get_pins s1/IN]
