Device voltage case, a wake that lifts gp above the supply
.include soa_wake_cells.sp
xdut x gp sp g vdd 0 wake_core
* a cell that the deck does not define, from the library
xinv inv g vdd 0 sg13g2_inv_1
vdd vdd 0 1.2
cload x 0 1p
.control
tran 1n 3n
write soa_wake.raw
.endc
.end
