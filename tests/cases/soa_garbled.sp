Device voltage case, a transistor line with a stray word
.include soa_wake_cells.sp
xdut x gp sp g vdd 0 wake_core
xmn2 x g 0 0 sg13_lv_nmos w=1u l 0.13u
vdd vdd 0 1.2
.end
