* Mixer common-mode bias

.subckt mix_bias vcm vdd vss
* divider: about a fifth of vdd, 0.25 V at 1.2 V, for 5 uA
xrt vdd vcm vss rhigh w=0.5u l=58.58u
xrb vcm vss vss rhigh w=0.5u l=15.34u
* bypass: holds vcm against the switches' charge at the LO
xcb vcm vss cap_cmim w=51.6u l=51.6u
.ends mix_bias
