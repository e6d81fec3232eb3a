* Replica bias

* Servo amplifier: out follows inp - inn
.subckt lna_bias_servo inp inn out tail vdd vss
* input pair: narrow, so the tail sits low and the output device stays saturated with the MP1 gate at 0.33 V cold
xa1 mirror inp tail vss sg13_lv_nmos w=4u l=2u ng=1
xa2 out inn tail vss sg13_lv_nmos w=4u l=2u ng=1
* loads: long for gain, VSG near the output level so the pair balances with little offset
xl1 mirror mirror vdd vdd sg13_lv_pmos w=6u l=2u ng=1
xl2 out mirror vdd vdd sg13_lv_pmos w=6u l=2u ng=1
.ends lna_bias_servo

* Each servo loop is open between a replica drain (xn1, xp1, xp2) and its servo input
* (sense1 to sense3), and lna_top joins each pair.
.subckt lna_bias iref en g gp gt gf vbs xn1 sense1 xp1 sense2 xp2 sense3 vdd vss
* reference: 100 uA from iref through a cascode diode into the mirror diode
* cascode diode: wide, so iref sits at 0.72 to 0.89 V
xmrc iref iref nref vss sg13_lv_nmos w=96u l=0.5u ng=12
* mirror diode: long channel for matching
xmr nref nref vss vss sg13_lv_nmos w=30u l=3u ng=6

* NMOS sinks: PMOS mirror feed, MP1 and MP2 replicas, servo tails
* 33 uA; its drain sits at the supply less a PMOS VSG, so a cascode at the reference's density
* holds it near the mirror diode's VDS, which keeps the MN1 replica within 1% over the supply
xms1c pm iref ms1 vss sg13_lv_nmos w=32u l=0.5u ng=4
xms1 ms1 nref vss vss sg13_lv_nmos w=10u l=3u ng=2
* 393 uA; its drain sits near V(x), about 0.1 V above the mirror diode, which adds 1.7%
xms2 xp1 nref vss vss sg13_lv_nmos w=118u l=3u ng=24
* 62.5 uA, the MP2 replica's share
xms3 xp2 nref vss vss sg13_lv_nmos w=18.75u l=3u ng=4
* 10 uA each: a low pair gm, so that each compensation capacitor sets a single dominant pole
xms4 tail1 nref vss vss sg13_lv_nmos w=3u l=3u ng=1
xms5 tail2 nref vss vss sg13_lv_nmos w=3u l=3u ng=1
xms6 tail3 nref vss vss sg13_lv_nmos w=3u l=3u ng=1

* PMOS mirror: 33 uA diode, 62 uA to the x reference, 112 uA to the MN4 replica, 400 uA to the MN1 replica
xmp pm pm vdd vdd sg13_lv_pmos w=40u l=3u ng=8
xmp2 xref pm vdd vdd sg13_lv_pmos w=75u l=3u ng=15
xmp3 d4 pm vdd vdd sg13_lv_pmos w=135u l=3u ng=27
xmp4 xn1 pm vdd vdd sg13_lv_pmos w=490u l=3u ng=98

* x reference: MN2 density (25 uA/um) at 62 uA, the DC level of x
xmxr xref xref vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

* Replicas carry their share by KCL, and each servo holds its drain at the x reference.
* A diode replica sits at VGS rather than at V(x), and misses by up to 15% at the supply corners.
* Each stage-1 replica is drawn as separate single fingers. The kit draws the length mismatch
* once for each instance, so nine or ten instances average it where one instance would not.
* MN1 replica at 1/10 (2.5 um fingers as MN1), 400 uA from the long-channel PMOS mirror, so that only
* its own mismatch stands between iref and MN1
xmn1r1 xn1 gnr sn1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmn1r2 xn1 gnr sn1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmn1r3 xn1 gnr sn1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmn1r4 xn1 gnr sn1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmn1r5 xn1 gnr sn1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmn1r6 xn1 gnr sn1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmn1r7 xn1 gnr sn1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmn1r8 xn1 gnr sn1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmn1r9 xn1 gnr sn1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
* 53 ohm: the source drop of Lsn (5.3 ohm) at 1/10 current
xrs1 sn1 vss vss rppd w=3.75u l=0.5u
xsv1 sense1 xref gnr tail1 vdd vss lna_bias_servo
* 5.4 pF: above about 1 MHz the 20 kohm gate resistor loads the servo output, and this capacitor
* makes the dominant pole there, so each loop crosses unity at 11 to 30 MHz, under the replica drain pole
xcomp1 gnr vss cap_cmim w=60u l=60u

* MP1 replica at 1/10 (2.5 um fingers as MP1)
xmp1r1 xp1 gpr sp1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp1r2 xp1 gpr sp1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp1r3 xp1 gpr sp1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp1r4 xp1 gpr sp1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp1r5 xp1 gpr sp1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp1r6 xp1 gpr sp1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp1r7 xp1 gpr sp1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp1r8 xp1 gpr sp1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp1r9 xp1 gpr sp1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp1r10 xp1 gpr sp1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
* 53 ohm: the source drop of Lsp at 1/10 current
xrs2 vdd sp1 vss rppd w=3.75u l=0.5u
xsv2 sense2 xref gpr tail2 vdd vss lna_bias_servo
* 5.4 pF, as xcomp1
xcomp2 vdd gpr cap_cmim w=60u l=60u

* MP2 replica at 1/40 (2.5 um fingers as MP2), the least current that keeps V(x) within a few mV
xmp2r xp2 gtr vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=5
xsv3 sense3 xref gtr tail3 vdd vss lna_bias_servo
* 5.4 pF, as xcomp1
xcomp3 vdd gtr cap_cmim w=60u l=60u

* MN4 replica at 1/20
xmn4r d4 d4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* gate resistors, 20 kohm: corners with CC1 and CC2 below 20 MHz, settled within 1 us cold
xrg gnr g vss rhigh w=0.5u l=6u
xrgp gpr gp vss rhigh w=0.5u l=6u
xrgt gtr gt vss rhigh w=0.5u l=6u
xrgf vdd gf vss rhigh w=0.5u l=6u
xrbs d4 vbs vss rhigh w=0.5u l=6u
.ends lna_bias
