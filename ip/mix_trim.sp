* Mixer I/Q trim bank

* Each bit is 2^n units of 0.4 pF on each node, switched at its bottom plate by an NMOS of 2 um a unit,
* which keeps each bit's time constant near 100 ps, short against the LO pulse.
* There is no pull-down on the bottom plates: the off switch's leakage sets their DC level, where a
* resistor near 1/(wC) at the IF would leave an off unit partly on.
.subckt mix_trim ifp ifn t3 t2 t1 t0 vss

* bit 0: 1 unit a node
xcp0_0 ifp bp0 cap_cmim w=16.3u l=16.3u
xsp0 bp0 t0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcn0_0 ifn bn0 cap_cmim w=16.3u l=16.3u
xsn0 bn0 t0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* bit 1: 2 units a node
xcp1_0 ifp bp1 cap_cmim w=16.3u l=16.3u
xcp1_1 ifp bp1 cap_cmim w=16.3u l=16.3u
xsp1 bp1 t1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcn1_0 ifn bn1 cap_cmim w=16.3u l=16.3u
xcn1_1 ifn bn1 cap_cmim w=16.3u l=16.3u
xsn1 bn1 t1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* bit 2: 4 units a node
xcp2_0 ifp bp2 cap_cmim w=16.3u l=16.3u
xcp2_1 ifp bp2 cap_cmim w=16.3u l=16.3u
xcp2_2 ifp bp2 cap_cmim w=16.3u l=16.3u
xcp2_3 ifp bp2 cap_cmim w=16.3u l=16.3u
xsp2 bp2 t2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xcn2_0 ifn bn2 cap_cmim w=16.3u l=16.3u
xcn2_1 ifn bn2 cap_cmim w=16.3u l=16.3u
xcn2_2 ifn bn2 cap_cmim w=16.3u l=16.3u
xcn2_3 ifn bn2 cap_cmim w=16.3u l=16.3u
xsn2 bn2 t2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* bit 3: 8 units a node
xcp3_0 ifp bp3 cap_cmim w=16.3u l=16.3u
xcp3_1 ifp bp3 cap_cmim w=16.3u l=16.3u
xcp3_2 ifp bp3 cap_cmim w=16.3u l=16.3u
xcp3_3 ifp bp3 cap_cmim w=16.3u l=16.3u
xcp3_4 ifp bp3 cap_cmim w=16.3u l=16.3u
xcp3_5 ifp bp3 cap_cmim w=16.3u l=16.3u
xcp3_6 ifp bp3 cap_cmim w=16.3u l=16.3u
xcp3_7 ifp bp3 cap_cmim w=16.3u l=16.3u
xsp3 bp3 t3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xcn3_0 ifn bn3 cap_cmim w=16.3u l=16.3u
xcn3_1 ifn bn3 cap_cmim w=16.3u l=16.3u
xcn3_2 ifn bn3 cap_cmim w=16.3u l=16.3u
xcn3_3 ifn bn3 cap_cmim w=16.3u l=16.3u
xcn3_4 ifn bn3 cap_cmim w=16.3u l=16.3u
xcn3_5 ifn bn3 cap_cmim w=16.3u l=16.3u
xcn3_6 ifn bn3 cap_cmim w=16.3u l=16.3u
xcn3_7 ifn bn3 cap_cmim w=16.3u l=16.3u
xsn3 bn3 t3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
.ends mix_trim
