* Source follower

.subckt lna_follower y out gf vbs vdd vss

* gate coupling
* 2.0 pF, 24 times the follower input at fast, so the divider costs 4%
* bottom plate on gf, where its substrate capacitance adds to that divider; on y it would load the stage output
xcc3 y gf cap_cmim w=36.5u l=36.5u

* follower
* 2.5 mA at gm/ID 10, out 0.55 V at typical, 0.38 V at cold and 0.68 V at fast
xmn3 vdd gf out vss sg13_lv_nmos w=120u l=0.13u ng=48

* current sink
* 2.2 mA, kept narrow because its drain capacitance loads out
* 108 mV above saturation at cold
xmn4 out vbs vss vss sg13_lv_nmos w=24u l=0.13u ng=10

.ends lna_follower
