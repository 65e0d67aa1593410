current_design abc_calibration

set period 30517.578
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# pin drivers and loads as in the channel benches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports cmp]
set_load 0.01 [all_outputs]

# cmp settles within microseconds of the strobe and is read a clock later. rst_n is timed like
# cmp so that recovery and removal are checked, which holds only if its release is synchronous to clk.
set inputs [get_ports {rst_n cmp}]
set io_budget [expr {0.2 * $period}]
set_input_delay -clock clk -max $io_budget $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
