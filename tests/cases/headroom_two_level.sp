* Two-level netlist for the headroom flattener

.subckt pair inp inn out tail vdd vss
xa mid inp tail vss sg13_lv_nmos w=2u l=1u ng=1
xb out inn tail vss sg13_lv_nmos
+ w=2u l=1u ng=1
* diode load
xc mid mid vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xd out mid vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xr out vss vss rhigh w=0.5u l=6u
.ends pair

.subckt top in ref out en vdd vss
xamp in ref out tail vdd vss pair
xtail tail bias vss vss sg13_lv_nmos w=3u l=3u ng=1
xbias bias bias vss vss sg13_lv_nmos w=3u l=3u ng=1
xoff bias en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; off when en is low
.ends top
