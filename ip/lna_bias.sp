* Replica bias

* Servo amplifier: out follows inp - inn
.subckt lna_bias_servo inp inn out tail vdd vss
* input pair: its VGS sets the tail, which leaves the tail sink and the output device each 60 mV or more
xa1 mirror inp tail vss sg13_lv_nmos w=6u l=2u ng=1
xa2 out inn tail vss sg13_lv_nmos w=6u l=2u ng=1
* loads: wide for a low VSG, which keeps the input device saturated at 1.08 V; short, so that the
* mirror pole stays near 100 MHz
xl1 mirror mirror vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xl2 out mirror vdd vdd sg13_lv_pmos w=12u l=1u ng=2
.ends lna_bias_servo

* Each servo loop is open between a replica drain (xn1, xp1, xp2) and its servo input
* (sense1 to sense3), and the clamp loop between the MN3 replica's source (fr) and the
* comparator's gate (sense4); lna_top joins each pair.
.subckt lna_bias iref en g gp gt gf vbs xn1 sense1 xp1 sense2 xp2 sense3 fr sense4 vdd vss
* enable, inverted; minimum size, since it drives gates only
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference: 100 uA from iref through a cascode diode into the mirror diode
* cascode diode: wide, so iref sits at 0.72 to 0.89 V
xmrc iref iref nref vss sg13_lv_nmos w=96u l=0.5u ng=12
* mirror diode: long for matching; wide, so that the servo tails keep their VDSAT near 0.2 V hot
xmr nref nref vss vss sg13_lv_nmos w=90u l=3u ng=18

* NMOS sinks: PMOS mirror feed, MP1 and MP2 replicas, servo tails
* 33 uA; a cascode at the reference's density holds its drain at the mirror diode's VDS
xms1c pm iref ms1 vss sg13_lv_nmos w=32u l=0.5u ng=4
xms1 ms1 nref vss vss sg13_lv_nmos w=30u l=3u ng=6
* 393 uA; its drain sits near V(x), about 0.28 V above the mirror diode, which adds 7%
xms2 xp1 nref vss vss sg13_lv_nmos w=330u l=3u ng=66
* 62.5 uA, the MP2 replica's share, trimmed as xms2
xms3 xp2 nref vss vss sg13_lv_nmos w=52u l=3u ng=10
* 10 uA each: a low pair gm, so that each compensation capacitor sets a single dominant pole
xms4 tail1 nref vss vss sg13_lv_nmos w=9u l=3u ng=2
xms5 tail2 nref vss vss sg13_lv_nmos w=9u l=3u ng=2
xms6 tail3 nref vss vss sg13_lv_nmos w=9u l=3u ng=2
xms7 tail4 nref vss vss sg13_lv_nmos w=18u l=3u ng=4

* PMOS mirror: 33 uA diode, 62 uA to the x reference, 112 uA to the MN4 replica, 400 uA to the MN1 replica
* 0.55 uA/um at l = 1 um, so that xmp3 keeps its VDSAT under the MN4 replica's VGS at slow
xmp pm pm vdd vdd sg13_lv_pmos w=60u l=1u ng=12
xmp2 xref pm vdd vdd sg13_lv_pmos w=112.5u l=1u ng=22
xmp3 d4 pm vdd vdd sg13_lv_pmos w=202.5u l=1u ng=40
xmp4 xn1 pm vdd vdd sg13_lv_pmos w=725u l=1u ng=145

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
* makes the dominant pole there, so each loop crosses unity at 4 to 24 MHz, under the replica drain pole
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
* The MP1 gate sits near 0.3 V at cold, below any servo output in saturation. The servo drives a
* PMOS whose current is mirrored into a diode-connected MP1 finger, so the gate takes the diode's VSG.
xsv2 sense2 xref gpc tail2 vdd vss lna_bias_servo
* 13.8 pF at the PMOS gate, the loop's dominant pole, in two units (the largest MIM is 8.4 pF)
xcomp2 vdd gpc cap_cmim w=75u l=75u
xcomp2b vdd gpc cap_cmim w=60u l=60u
* 5 uA, wide so that its VSG stays low and the servo output sits well above its tail at 1.08 V
xmp1c gpn gpc spc vdd sg13_lv_pmos w=20u l=1u ng=2
* 10 kohm: halves the stage's transconductance, so that the loop keeps 60 degrees at fast; more
* would cost the servo output its headroom at cold
xrpc vdd spc vss rhigh w=0.5u l=3u
* 1:8 mirror into a 40 uA sink at 4 uA per square, so that its VDSAT stays well under 0.3 V
xmp1n gpn gpn vss vss sg13_lv_nmos w=1.25u l=1u ng=1
xmp1s gpr gpn vss vss sg13_lv_nmos w=10u l=1u ng=2
* diode: one MP1 finger
xmp1d gpr gpr vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1

* MP2 replica at 1/40 (2.5 um fingers as MP2), the least current that keeps V(x) within a few mV
xmp2r xp2 gtr vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=5
* The MP2 gate sits near 0.45 V at cold, so the servo drives a sink into a diode-connected MP2 finger
xsv3 xref sense3 gts tail3 vdd vss lna_bias_servo
* 5.4 pF at the sink gate, the loop's dominant pole
xcomp3 gts vss cap_cmim w=60u l=60u
* sink: about 12.5 uA, long, so that its gate sits well above the servo tail
xmp2s gtr gts vss vss sg13_lv_nmos w=1u l=2u ng=1
* diode: one MP2 finger
xmp2d gtr gtr vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
* 0.2 pF: shunts the blocker ripple that CC2 couples back onto the diode; small beside xcomp3, so the
* servo keeps its margin
xcgt gtr vss cap_cmim w=11.5u l=11.5u

* MN4 replica at 1/20
xmn4r d4 d4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* Follower clamp: the MN3 gate stays at the supply until a replica of the follower output reaches
* the x reference, and is then pulled down.
* MN3 replica at 1/48 (one 2.5 um finger), at MN3's density from a half-width MN4 replica copy
xmn3r vdd gfr fr vss sg13_lv_nmos w=2.5u l=0.13u ng=1
* Its sink takes MN4's own gate, behind rbs and xcbs, so that the copy of out also rises while MN4 is
* still short of current after start-up; from d4 it missed that, and out reached 0.733 V at ff,
* 1.32 V, -20 C with wcs passives
xmn3s fr vbs vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* comparator pair on a 20 uA tail; the pull-up takes half of it, so the clamp level is the x
* reference, and its 10 uA charges the follower gate within 0.3 us of a wake-up
xca gfr sense4 tail4 vss sg13_lv_nmos w=16u l=1u ng=2
xcb vdd xref tail4 vss sg13_lv_nmos w=16u l=1u ng=2
xclu gfr pm vdd vdd sg13_lv_pmos w=18u l=1u ng=4
* 0.5 pF: holds the clamp output against the ripple that CC3 couples back through rgf
xcgf gfr vss cap_cmim w=18u l=18u

* power-down: the mirrors and the reference into vss, and each stage gate to a level where its
* coupling capacitor stays near its operating voltage, so that no edge of en lifts a gate past a rail
* minimum length; each discharges its node within 0.2 us, and 2 um on the mirror gates, which are larger
xoffr nref enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xoffm pm en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* MN1 gate to vdd, beside gp, so that CC1 keeps about its operating voltage. With g at vss, CC1
* stood 1.2 V off its operating charge and lifted gp above the supply on every wake.
* Weak and long: on sleep gp reaches vdd first, and g rises slowly enough that xoffp absorbs
* what CC1 couples onto gp
xoffg gnr en vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xoffs gpn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffc gpc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffp gpr en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xofft gtr en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffu gts enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* MN3 gate straight to vss, past rgf: MN3 turns off within nanoseconds, ahead of MN4, so out
* falls on sleep, and gf stays at vss while CC3 couples the swing of y as stage 1 turns off
xofff gf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* MN4 follows through rbs and xcbs about 100 ns later
xoffb d4 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* replica drains low, so that the leakage of the PMOS mirror turns no servo input on
xoffn xn1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffq xp1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffw xp2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* gate resistors, 20 kohm: corners with CC1 and CC2 below 20 MHz
xrg gnr g vss rhigh w=0.5u l=6u
xrgp gpr gp vss rhigh w=0.5u l=6u
* 10 kohm on MP2: CC2 swings about 1 V between standby and bias, and x follows gt, which doubles
* its charge, so at 20 kohm gt took 5 us to settle at cold after a wake-up
xrgt gtr gt vss rhigh w=0.5u l=3u
xrgf gfr gf vss rhigh w=0.5u l=6u
xrbs d4 vbs vss rhigh w=0.5u l=6u
* 5.0 pF: shunts the noise of rbs above 1.6 MHz, and holds MN4 on for about 100 ns after a sleep
xcbs vbs vss cap_cmim w=57.7u l=57.7u
.ends lna_bias
