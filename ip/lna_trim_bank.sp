* Input trim bank

* The unit nodes n0 to n2d are ports, so that the core names them as its own nets and a bench can
* watch their discharge on the schematic and on the extracted core alike.
.subckt lna_trim_bank g b2 b1 b0 n0 n1a n1b n2a n2b n2c n2d vss
* bit 0: one 60 fF unit, effective LSB 8.5% of the code-4 resonating capacitance; switch Q above 20 at 2.44 GHz
* every unit has its bottom plate on its switch node, where an on switch shorts the plate's substrate capacitance
* and an off one leaves it in series with the unit; on g it would load the gate node at every code
xc0 g n0 cap_cmim w=6.26u l=6.26u
xs0 n0 b0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
* off-state bottom plate discharge, 50 kohm
xr0 n0 vss vss rhigh w=0.5u l=15u

* bit 1: two units
xc1a g n1a cap_cmim w=6.26u l=6.26u
xs1a n1a b1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xr1a n1a vss vss rhigh w=0.5u l=15u
xc1b g n1b cap_cmim w=6.26u l=6.26u
xs1b n1b b1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xr1b n1b vss vss rhigh w=0.5u l=15u

* bit 2: four units
xc2a g n2a cap_cmim w=6.26u l=6.26u
xs2a n2a b2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xr2a n2a vss vss rhigh w=0.5u l=15u
xc2b g n2b cap_cmim w=6.26u l=6.26u
xs2b n2b b2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xr2b n2b vss vss rhigh w=0.5u l=15u
xc2c g n2c cap_cmim w=6.26u l=6.26u
xs2c n2c b2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xr2c n2c vss vss rhigh w=0.5u l=15u
xc2d g n2d cap_cmim w=6.26u l=6.26u
xs2d n2d b2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xr2d n2d vss vss rhigh w=0.5u l=15u

.ends lna_trim_bank
