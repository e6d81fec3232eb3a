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

.subckt lna_bias iref g gp gt gf vbs vdd vss
* reference diode: 100 uA from iref, long channel for matching
xmr iref iref vss vss sg13_lv_nmos w=30u l=3u ng=6

* NMOS sinks: PMOS mirror feed, MP1 and MP2 replicas, servo tails
xms1 pm iref vss vss sg13_lv_nmos w=30u l=3u ng=6
xms2 xp1 iref vss vss sg13_lv_nmos w=120u l=3u ng=24
xms3 xp2 iref vss vss sg13_lv_nmos w=37.5u l=3u ng=8
xms4 tail1 iref vss vss sg13_lv_nmos w=6u l=3u ng=3
xms5 tail2 iref vss vss sg13_lv_nmos w=6u l=3u ng=3
xms6 tail3 iref vss vss sg13_lv_nmos w=6u l=3u ng=3

* PMOS mirror: 100 uA diode, 125 uA to the x reference, 112 uA to the MN4 replica
xmp pm pm vdd vdd sg13_lv_pmos w=120u l=3u ng=24
xmp2 xref pm vdd vdd sg13_lv_pmos w=150u l=3u ng=30
xmp3 d4 pm vdd vdd sg13_lv_pmos w=135u l=3u ng=27

* x reference: MN2 at 1/19.2 and 125 uA, the DC level of x
xmxr xref xref vss vss sg13_lv_nmos w=12.5u l=0.13u ng=5

* Replicas carry their share by KCL, and each servo holds its drain at the x reference.
* A diode replica sits at VGS rather than at V(x), and misses by up to 15% at the supply corners.
* MN1 replica at 1/10 (2.5 um fingers as MN1), fed by a copy of the MP1 replica at the same drain voltage, so 400 uA exactly
* 53 ohm: the source drop of Lsn (5.3 ohm) at 1/10 current
xmp1c xn1 gpr spc vdd sg13_lv_pmos w=25u l=0.13u ng=10
xrs3 vdd spc vss rppd w=3.75u l=0.5u
xmn1r xn1 gnr sn1 vss sg13_lv_nmos w=22.5u l=0.13u ng=9
xrs1 sn1 vss vss rppd w=3.75u l=0.5u
xsv1 xn1 xref gnr tail1 vdd vss lna_bias_servo
xcomp1 gnr vss cap_cmim w=20u l=20u

* MP1 replica at 1/10, 53 ohm: the source drop of Lsp at 1/10 current
xmp1r xp1 gpr sp1 vdd sg13_lv_pmos w=25u l=0.13u ng=10
xrs2 vdd sp1 vss rppd w=3.75u l=0.5u
xsv2 xp1 xref gpr tail2 vdd vss lna_bias_servo
xcomp2 vdd gpr cap_cmim w=20u l=20u

* MP2 replica at 1/20
xmp2r xp2 gtr vdd vdd sg13_lv_pmos w=25u l=0.13u ng=10
xsv3 xp2 xref gtr tail3 vdd vss lna_bias_servo
xcomp3 vdd gtr cap_cmim w=20u l=20u

* MN4 replica at 1/20
xmn4r d4 d4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* gate resistors, 20 kohm: corners with CC1 and CC2 below 20 MHz, settled within 1 us cold
xrg gnr g vss rhigh w=0.5u l=6u
xrgp gpr gp vss rhigh w=0.5u l=6u
xrgt gtr gt vss rhigh w=0.5u l=6u
xrgf vdd gf vss rhigh w=0.5u l=6u
xrbs d4 vbs vss rhigh w=0.5u l=6u
.ends lna_bias
