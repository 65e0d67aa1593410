source [file join [file dirname [info script]] load.tcl]

# after DONE: inputs static, clk still running, the gate closed
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
if {[llength $gates] != 1} {
  puts stderr "expected one sky130_fd_sc_hd__dlclkp cell, found [llength $gates]"
  exit 1
}
set_power_activity -input -activity 0
set_power_activity -pins [get_pins -of_objects $gates -filter "name == GCLK"] -activity 0 -duty 0

report_power -digits 6
report_power -instances $gates -digits 6
