* Inverter stage

.subckt lna_inverter rf g gp x sn sp vdd vss
* input DC block: 5.0 pF, 13 ohm at 2.44 GHz; bottom plate on rf, off the gate node
xcb g rf cap_cmim w=57.7u l=57.7u
* PMOS gate coupling: 2.7 pF, 13.7 x Cgs of MP1 (8 x or more)
* bottom plate on gp, where its substrate capacitance only divides the PMOS drive; on g it would add to the input shunt
xcc1 g gp cap_cmim w=42.3u l=42.3u

* NMOS half: 4.0 mA at gm/ID 10.7, 42.5 mS; lowest gm/ID that gives 85 mS at equal halves
xmn1 x g sn vss sg13_lv_nmos w=220u l=0.13u ng=88
* PMOS half: 4.0 mA at gm/ID 8.4, 33.6 mS; the widest whose Miller-scaled Cgd stays under the bank at mid code
xmp1 x gp sp vdd sg13_lv_pmos w=250u l=0.13u ng=100

.ends lna_inverter
