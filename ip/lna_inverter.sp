* Inverter stage

.subckt lna_inverter rf g gp x sn sp vdd vss
* input DC block: 5.0 pF, 13 ohm at 2.44 GHz; bottom plate on rf, off the gate node
xcb g rf cap_cmim w=57.7u l=57.7u
* PMOS gate coupling: 2.7 pF, 8 x Cgs of MP1
xcc1 g gp cap_cmim w=42.3u l=42.3u

* NMOS half: 4.0 mA at gm/ID 10.6, 42.5 mS
xmn1 x g sn vss sg13_lv_nmos w=220u l=0.13u ng=88
* PMOS half: 4.0 mA, narrower than gm/ID 10.6 gives: halves Cgd, the largest shunt at g
xmp1 x gp sp vdd sg13_lv_pmos w=250u l=0.13u ng=100

* wire loads, estimated
cwg g vss 15f
cwgp gp vss 10f
cwx x vss 20f
.ends lna_inverter
