Device voltage case, a net that the raw file lacks
.include soa_wake_cells.sp
xdut xx gp sp g vdd 0 wake_core
vdd vdd 0 1.2
.end
