* LO phase generator

* One 25% phase: NAND2 of its start and end clocks, then three inverters to the switch gate.
* The start clock drives the NMOS next to the output in all four phases, so that the stack adds
* the same delay to every leading edge and the I/Q timing stays free of a systematic error.
.subckt mix_lo_phase start end out vdd vss
* NAND2: 5.5 um PMOS against the 3 um stack, so that the trailing edge runs ahead of the leading one
* and each pulse ends before the next phase's begins
xmps nand start vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=3
xmpe nand end vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=3
xmns nand start stack vss sg13_lv_nmos w=3u l=0.13u ng=2
xmne stack end vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* first inverter: NMOS strong for a fast trailing edge
xmp1 n1 nand vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
xmn1 n1 nand vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2

* second inverter, fanout about 2 from the first
xmp2 n2 n1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4
xmn2 n2 n1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3

* switch gate driver: edges under 30 ps at typ and hot within the 2 mW budget, PMOS-heavy because
* the switch's gate capacitance rises as it turns on
xmp3 out n2 vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=7
xmn3 out n2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* LO line to the switch gate, about 50 um, estimated
cwire out vss 8f
.ends mix_lo_phase

.subckt mix_lo loi_p loi_n loq_p loq_n lo0 lo90 lo180 lo270 vdd vss
x0 loi_p loq_n lo0 vdd vss mix_lo_phase
x90 loq_p loi_p lo90 vdd vss mix_lo_phase
x180 loi_n loq_p lo180 vdd vss mix_lo_phase
x270 loq_n loi_n lo270 vdd vss mix_lo_phase
.ends mix_lo
