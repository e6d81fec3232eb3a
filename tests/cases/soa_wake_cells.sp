* Cells of the device voltage case

* gp coupled above the supply, with one PMOS whose drain sits at 0 V and one at 0.2 V
.subckt wake_core x gp sp g vdd vss
xmp1 x gp sp vdd sg13_lv_pmos w=2.5u l=0.13u
+ ng=1 pre_layout=0
xmpb xb gp sp vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn1 x g vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xcc1 g gp cap_cmim w=10u l=10u
rb xb vss 10k
.ends wake_core
