# Final timing at each corner

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Print worst slacks under fixed names
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts "corner $corner setup_slack_ns [format %.4f $setup] hold_slack_ns [format %.4f $hold]"
}

# Report the serial port's checks at the slow corner
puts "serial port: sdata to sclk"
report_checks -corner slow -path_delay min_max -from [get_ports sdata] -format end
puts "serial port: reset release"
report_checks -corner slow -path_delay min_max -from [get_ports rst_n] -format end
puts "serial port: last sclk edge to sload"
report_checks -corner slow -path_delay min_max -from [all_registers -clock sclk] -to [all_registers -clock sload] -format end
puts "serial port: pulse widths"
report_check_types -min_pulse_width -corner slow -verbose
