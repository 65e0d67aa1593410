read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design abc_calibration

set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)
