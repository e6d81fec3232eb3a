Device voltage case, a subcircuit that no file defines
.include soa_wake_cells.sp
xdut x gp sp g vdd 0 wake_core
xbias g gp vdd 0 lna_nothing
vdd vdd 0 1.2
.end
