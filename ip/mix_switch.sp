* Mixer switch quad

.subckt mix_switch rf m if0 if90 if180 if270 lo0 lo90 lo180 lo270 vcm vss
* input DC block: 8 pF, 8 ohm at 2.44 GHz in series with the on switch and the IF node
* bottom plate on rf, where the amplifier's low output impedance swamps its substrate capacitance
xcm m rf cap_cmim w=73u l=73u
* common mode of m and, through the on switch, of the IF nodes; 20 kohm, 30 times the switches' input resistance
xrm m vcm vss rhigh w=0.5u l=6.08u
* wiring from CM to the four switches, estimated
cwire m vss 10f

* switches: 13 um, the load that the generator's driver is sized for; 81 ohm at typ and 126 ohm at slow with
* vcm at 0.25 V (signoff sim signoff/sickle.toml mixer, schematic); even fingers put the smaller, shared
* drain junction on m
xs0 m lo0 if0 vss sg13_lv_nmos w=13u l=0.13u ng=4
xs90 m lo90 if90 vss sg13_lv_nmos w=13u l=0.13u ng=4
xs180 m lo180 if180 vss sg13_lv_nmos w=13u l=0.13u ng=4
xs270 m lo270 if270 vss sg13_lv_nmos w=13u l=0.13u ng=4

* IF hold capacitors: 2 pF, so that each node's own time constant, about 250 ps against the source and
* switch, stays long against the 100 ps pulse at every trim code, as the time-averaged model assumes
xcl0 if0 vss cap_cmim w=36.5u l=36.5u
xcl90 if90 vss cap_cmim w=36.5u l=36.5u
xcl180 if180 vss cap_cmim w=36.5u l=36.5u
xcl270 if270 vss cap_cmim w=36.5u l=36.5u
.ends mix_switch
