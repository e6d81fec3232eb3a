* Receive front end, amplifier and quadrature mixer

.subckt front_top rfin iref en b2 b1 b0 t3 t2 t1 t0 loi_p loi_n loq_p loq_n ifi_p ifi_n ifq_p ifq_n vdd vss
* amplifier
xlna rfin out iref en b2 b1 b0 vdd vss lna_top

* mixer bias and LO phases, on the amplifier's supply
xbias vcm vdd vss mix_bias
xlo loi_p loi_n loq_p loq_n lo0 lo90 lo180 lo270 vdd vss mix_lo

* switch quad
xsw out m ifi_p ifq_p ifi_n ifq_n lo0 lo90 lo180 lo270 vcm vss mix_switch

* I pair at mid code 8, so that both pairs carry the same bank
xtrimi ifi_p ifi_n vdd vss vss vss vss mix_trim

* Q pair, trimmed
xtrimq ifq_p ifq_n t3 t2 t1 t0 vss mix_trim
.ends front_top
