* Transresistance stage

.subckt lna_tia x fb y gt vdd vss

* input pair, about 2.5 mA through MP2
* 25 uA/um at 2.5 mA: its VGS sets V(x), which stays at 0.5 V or more with fast transistors hot at 1.08 V
xmn2 y x vss vss sg13_lv_nmos w=100u l=0.13u ng=40
* gm/ID 13 at 2.5 mA, so the pair gives 66 mS; Zx is 24 ohm at typical with stage 1 attached
xmp2 y gt vdd vdd sg13_lv_pmos w=500u l=0.13u ng=200

* MP2 gate coupling
* 13.5 pF, 12 times the load that MP2 puts on gt at typical and 9.7 times at fast
* two equal units, because one 95 um plate exceeds the kit's largest MIM (5625 um2)
* bottom plate on gt, where its substrate capacitance only divides the MP2 drive; on x it would load the stage input
xcc2a x gt cap_cmim w=67.18u l=67.18u
* second unit of the 13.5 pF, for the same reasons
xcc2b x gt cap_cmim w=67.18u l=67.18u

* feedback resistor
* 241 ohm at typical (221 ohm with fast passives hot), so ff transistors at 1.08 V and 85 C keep 13 dB extracted
* The loop keeps its phase margin with the follower and load, so no Cf is placed across it.
xrf y fb vss rppd w=2.2u l=1.78u b=0

.ends lna_tia
