# Trim register constraints

current_design lna_trim_reg

# Serial clock, 50 MHz
set clk_period 20.0
create_clock -name sclk -period $clk_period [get_ports sclk]

# Load strobe, timed as a clock that rises half an sclk period after sclk does.
# This turns "last sclk edge to sload" and "sload to next sclk edge" into setup and hold checks of 10 ns each.
create_clock -name sload -period $clk_period -waveform [list [expr $clk_period / 2] [expr $clk_period * 3 / 4]] [get_ports sload]
set_clock_uncertainty 0.1 [all_clocks]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {sclk sdata sload rst_n}]
# Each output drives the gates of up to four 12 um bank switches, about 0.1 pF with the wire to the core
set_load 0.15 [all_outputs]

# Serial data changes after the falling edge of sclk
set_input_delay -clock sclk -clock_fall -max 2.0 [get_ports sdata]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports sdata]

# Reset is released between sclk edges
set_input_delay -clock sclk -max 2.0 [get_ports rst_n]
set_input_delay -clock sclk -min 0.0 [get_ports rst_n]

# Code outputs set static switches in the trim bank, so they carry no timing

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
