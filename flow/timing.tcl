source [file join [file dirname [info script]] load.tcl]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "check_setup_clean [check_setup -verbose]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min -digits 4
